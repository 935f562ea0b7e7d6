* lod_row with the third drain on a node that no wire joins to a port
.subckt lod_row N0 N1 N2 N3 GA GB GC B
X1 N1 GA N0 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X2 N1 GB N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X3 inner GC N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends lod_row
