* finger_count: current per finger of one pfet_01v8 at L = 0.5 um drawn with 66, 8 and 1 fingers

vg g 0 0.8
vd d 0 1.6
vsup vdd 0 {vdd}
v66 d d66 0
x66 d66 g vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=0.5 nf=66
v8 d d8 0
x8 d8 g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8
v1 d d1 0
x1 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1

.control
op
let per_finger_66 = i(v66) / 66
let per_finger_8 = i(v8) / 8
let per_finger_1 = i(v1)
let gain_66_over_8_pct = 100 * (per_finger_66 / per_finger_8 - 1)
let gain_66_over_1_pct = 100 * (per_finger_66 / per_finger_1 - 1)
echo "gain_66_over_8_pct = $&gain_66_over_8_pct"
echo "gain_66_over_1_pct = $&gain_66_over_1_pct"
.endc
.end
