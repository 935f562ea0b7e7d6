* Stand-in cells with known capacitance and resistance for the bench tests
.subckt mim_array_x TOP C0 C1 C2 VSS
Ca TOP C0 102f
Cb TOP C1 100f
Cc TOP C2 198f
Cs TOP VSS 50f
.ends mim_array_x
.subckt switch_rising A B EN ENB VDD VSS
Bres A B I = (V(A) - V(B)) / (1000 + 1000 * (V(A) - 0.25))
.ends switch_rising
.subckt switch_falling A B EN ENB VDD VSS
Bres A B I = (V(A) - V(B)) / (2000 - 1000 * (V(A) - 0.25))
.ends switch_falling
.subckt switch_flat A B EN ENB VDD VSS
Rres A B 1500
.ends switch_flat
