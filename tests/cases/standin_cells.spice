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
* nfet pair with 1.2 mV of offset, its tail split by the source voltage
.subckt pair_x DA DB GA GB S B
Ba DA S I = 20u + 25u * (V(GA) - V(GB) - 1.2m) / 1m + (V(S) - 0.3) * 50u
Bb DB S I = 20u - 25u * (V(GA) - V(GB) - 1.2m) / 1m + (V(S) - 0.3) * 50u
.ends pair_x
* pfet pair with -0.7 mV of offset
.subckt pair_y DA DB GA GB S B
Ba S DA I = 20u - 25u * (V(GA) - V(GB) + 0.7m) / 1m + (V(S) - 1.0) * 50u
Bb S DB I = 20u + 25u * (V(GA) - V(GB) + 0.7m) / 1m + (V(S) - 1.0) * 50u
.ends pair_y
* mirror of 2:1:4 whose outputs are 0.4% high and 0.3% low
.subckt mirror_x D0 D1 D2 G S B
Rref D0 S 10k
Bone D1 S I = V(G) / 10k * 0.5 * 1.004
Bfour D2 S I = V(G) / 10k * 2 * 0.997
.ends mirror_x
