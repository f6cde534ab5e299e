* cm_step: common-mode loop of pfb_ota by Tian probes, by a step at the sense pins and by a step on VCM

.param vcm=0.965 ibias=10u
.param code=20 lvl=0
.param step=10m

* trim bits of code, TRIM[0] first
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)} bit5={floor(code/32) - 2*floor(code/64)}
.param bit6={floor(code/64) - 2*floor(code/128)}

vdd vdd 0 {vdd}
vtr0 tr0 0 {vdd*bit0}
vtr1 tr1 0 {vdd*bit1}
vtr2 tr2 0 {vdd*bit2}
vtr3 tr3 0 {vdd*bit3}
vtr4 tr4 0 {vdd*bit4}
vtr5 tr5 0 {vdd*bit5}
vtr6 tr6 0 {vdd*bit6}

* unity feedback with the common-mode probes of loop_gain, which also carry the sense step
xdut vdd 0 inp inn outp outn sensep sensen vcm ibias tr6 tr5 tr4 tr3 tr2 tr1 tr0 pfb_ota
vvcm vcm 0 {vcm}
iref vdd ibias {ibias}
cla outp 0 {cload}
clb outn 0 {cload}
vlp outp inn dc {lvl/2}
vln outn inp dc {-lvl/2}
vcp outp sensep dc 0 ac 0 pulse(0 {step} 100n 100p 100p 1 2)
icp 0 outp dc 0 ac 0
vcn outn sensen dc 0 ac 0 pulse(0 {step} 100n 100p 100p 1 2)
icn 0 outn dc 0 ac 0

* the same feedback, sense pins on the outputs, with the step on VCM
* VCM also drives the replica bias of the tail and of the CMFB tails. Holding those at DC
* changes the overshoot by about 1 % of the step, so we step the whole pin.
xpin vdd 0 pinp pinn poutp poutn poutp poutn pvcm pbias tr6 tr5 tr4 tr3 tr2 tr1 tr0 pfb_ota
vpvcm pvcm 0 dc {vcm} pulse({vcm} {vcm + step} 100n 100p 100p 1 2)
ipref vdd pbias {ibias}
cpa poutp 0 {cload}
cpb poutn 0 {cload}
vplp poutp pinn dc {lvl/2}
vpln poutn pinp dc {-lvl/2}

.control
set noaskquit

* Tian at the sense pins, voltage then current injection
alter vcp ac = 1
alter vcn ac = 1
ac dec 20 1 10g
set run_v = $curplot
alter vcp ac = 0
alter vcn ac = 0
alter icp ac = 1
alter icn ac = 1
ac dec 20 1 10g
set run_i = $curplot
alter icp ac = 0
alter icn ac = 0
let v1 = ({$run_v}.v(outp) + {$run_v}.v(outn)) / 2
let i1 = ({$run_v}.i(vcp) + {$run_v}.i(vcn)) / 2
let v2 = ({$run_i}.v(outp) + {$run_i}.v(outn)) / 2
let i2 = ({$run_i}.i(vcp) + {$run_i}.i(vcn)) / 2
let loop_cm = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let cm_db = db(loop_cm)
let cm_phase = 180 / pi * cph(loop_cm)
meas ac cm_ugf when cm_db = 0 fall = 1
meas ac cm_phase_ugf find cm_phase at = cm_ugf
setplot const
let cm_gain_1hz = real({$run_i}.loop_cm[0])
let cm_pm_deg = 180 + {$run_i}.cm_phase_ugf
let cm_ugf_mhz = {$run_i}.cm_ugf / 1e6
echo "cm_gain_1hz = $&cm_gain_1hz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
destroy all

* both steps
tran 100p 1u
let loop_cm = (v(outp) + v(outn)) / 2
let loop_in = (v(outp) - v(sensep) + v(outn) - v(sensen)) / 2
meas tran loop_start avg loop_cm from = 50n to = 100n
meas tran loop_peak max loop_cm from = 100n to = 1u
meas tran loop_final avg loop_cm from = 900n to = 1u
meas tran loop_tail pp loop_cm from = 750n to = 1u
meas tran loop_in_final avg loop_in from = 900n to = 1u
let pin_cm = (v(poutp) + v(poutn)) / 2
meas tran pin_start avg pin_cm from = 50n to = 100n
meas tran pin_peak max pin_cm from = 100n to = 1u
meas tran pin_final avg pin_cm from = 900n to = 1u
meas tran pin_tail pp pin_cm from = 750n to = 1u
meas tran vcm_start avg v(pvcm) from = 50n to = 100n
meas tran vcm_final avg v(pvcm) from = 900n to = 1u

let sense_step_mv = 1000 * loop_in_final
let sense_out_mv = 1000 * (loop_final - loop_start)
let sense_peak_mv = 1000 * (loop_peak - loop_start)
let sense_tail_mv = 1000 * loop_tail
let vcm_step_mv = 1000 * (vcm_final - vcm_start)
let vcm_out_mv = 1000 * (pin_final - pin_start)
let vcm_peak_mv = 1000 * (pin_peak - pin_start)
let vcm_tail_mv = 1000 * pin_tail
echo "sense_step_mv = $&sense_step_mv"
echo "sense_out_mv = $&sense_out_mv"
echo "sense_peak_mv = $&sense_peak_mv"
echo "sense_tail_mv = $&sense_tail_mv"
echo "vcm_step_mv = $&vcm_step_mv"
echo "vcm_out_mv = $&vcm_out_mv"
echo "vcm_peak_mv = $&vcm_peak_mv"
echo "vcm_tail_mv = $&vcm_tail_mv"
.endc
.end
