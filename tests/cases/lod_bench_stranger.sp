* lod test bench of a cell that the netlist lacks
Vg g 0 0.8
Vd p0 0 {vdd}
Xcolumn p0 p1 0 g g 0 lod_column

.control
op
let drain = abs(i(vd)) * 1e6
echo "current_ua = $&drain"
.endc
.end
