.subckt pga_bias A B
XNR2 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.33
XNR A B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.33
.ends pga_bias
.subckt pga_core A
XNR2 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.33
.ends pga_core
