* lod_missing: a cell with no layout
.subckt lod_missing D G S B
X1 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends lod_missing
