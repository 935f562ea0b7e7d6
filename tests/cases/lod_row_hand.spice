* lod_row with sa and sb typed from the hand values, swapped, doubled and left out
.subckt lod_row_hand N0 N1 N2 N3 GA GB GC B
X1 N1 GA N0 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 sa=0.5 sb=3.2
X2 N1 GB N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 sa=1.8 sb=1.9
X3 N3 GC N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 sa=3.0 sb=0.7
.ends lod_row_hand
.subckt lod_row_swapped N0 N1 N2 N3 GA GB GC B
X1 N1 GA N0 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 sa=3.2 sb=0.5
X2 N1 GB N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 sa=1.9 sb=1.8
X3 N3 GC N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 sa=0.7 sb=3.0
.ends lod_row_swapped
.subckt lod_row_doubled N0 N1 N2 N3 GA GB GC B
X1 N1 GA N0 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 sa=1.0 sb=6.4
X2 N1 GB N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 sa=3.6 sb=3.8
X3 N3 GC N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 sa=6.0 sb=1.4
.ends lod_row_doubled
.subckt lod_row_off N0 N1 N2 N3 GA GB GC B
X1 N1 GA N0 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X2 N1 GB N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X3 N3 GC N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends lod_row_off
