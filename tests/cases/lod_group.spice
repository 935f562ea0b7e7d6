* lod_group: two fingers of one device, each terminal a piece joined by wire resistors
.subckt lod_group D G S B
X1 D__t1 G__t1 S__t1 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X2 S__t2 G__t2 D__t2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
Rw1 D D__n1 10
Rw2 D__n1 D__t1 10
Rw3 D__n1 D__t2 10
Rw4 G G__t1 5
Rw5 G__t1 G__t2 5
Rw6 S S__t1 3
Rw7 S__t1 S__t2 1
Rsubstrate untied_substrate 0 1m
C1 D 0 1f
.ends lod_group
