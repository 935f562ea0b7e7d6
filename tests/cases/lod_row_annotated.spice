* lod_row whose first device already has sa and sb
.subckt lod_row N0 N1 N2 N3 GA GB GC B
X1 N1 GA N0 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 sa=1 sb=1
X2 N1 GB N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X3 N3 GC N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends lod_row
