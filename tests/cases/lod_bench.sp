* lod test bench: drain currents of the outer gates of lod_row
Vg g 0 0.8
Vs0 n0 0 0
Vs2 n2 0 0
Vd1 n1 0 {vdd}
Vd3 n3 0 {vdd}
Xrow n0 n1 n2 n3 g g g 0 lod_row

.control
op
let first = abs(i(vs0)) * 1e6
let last = abs(i(vd3)) * 1e6
echo "lod_row X1"
echo "current_ua = $&first"
echo "lod_row X3"
echo "current_ua = $&last"
.endc
.end
