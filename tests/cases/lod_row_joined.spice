* lod_row with a wire resistor between two ports
.subckt lod_row N0 N1 N2 N3 GA GB GC B
X1 N1 GA N0 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X2 N1 GB N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X3 N3 GC N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
Rw0 N0 N3 10
.ends lod_row
