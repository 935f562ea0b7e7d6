* lod_column: two pfet gates across a strip along y
.subckt lod_column P0 P1 P2 GD GE B
X1 P0 GD P1 B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.4
X2 P2 GE P1 B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.4
.ends lod_column
