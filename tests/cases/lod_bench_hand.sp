* lod second simulation: the lod test bench on lod_row with hand-typed sa and sb
Vg g 0 0.8
Vd n1 0 {vdd}
Vhand0 hand0 0 0
Vhand3 hand3 0 {vdd}
Xhand hand0 n1 0 hand3 g g g 0 lod_row_hand
Vswapped0 swapped0 0 0
Vswapped3 swapped3 0 {vdd}
Xswapped swapped0 n1 0 swapped3 g g g 0 lod_row_swapped
Vdoubled0 doubled0 0 0
Vdoubled3 doubled3 0 {vdd}
Xdoubled doubled0 n1 0 doubled3 g g g 0 lod_row_doubled
Voff0 off0 0 0
Voff3 off3 0 {vdd}
Xoff off0 n1 0 off3 g g g 0 lod_row_off

.control
op
let first_hand = abs(i(vhand0)) * 1e6
let last_hand = abs(i(vhand3)) * 1e6
echo "hand first_ua $&first_hand last_ua $&last_hand"
let first_swapped = abs(i(vswapped0)) * 1e6
let last_swapped = abs(i(vswapped3)) * 1e6
echo "swapped first_ua $&first_swapped last_ua $&last_swapped"
let first_doubled = abs(i(vdoubled0)) * 1e6
let last_doubled = abs(i(vdoubled3)) * 1e6
echo "doubled first_ua $&first_doubled last_ua $&last_doubled"
let first_off = abs(i(voff0)) * 1e6
let last_off = abs(i(voff3)) * 1e6
echo "off first_ua $&first_off last_ua $&last_off"
.endc
.end
