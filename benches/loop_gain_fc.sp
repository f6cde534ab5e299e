* loop_gain_fc: differential and common-mode loop gain of fc_ota in unity feedback

.param vcm=0.965 ibias=10u

xdut vdd 0 inp inn outp outn sensep sensen vcm ibias fc_ota
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iref vdd ibias {ibias}
cla outp 0 {cload}
clb outn 0 {cload}

* differential probes and the two level sources, one in each feedback path
vdp outp fp dc 0 ac 0
idp 0 outp dc 0 ac 0
vlp fp inn dc 0
vdn outn fn dc 0 ac 0
idn 0 outn dc 0 ac 0
vln fn inp dc 0

* common-mode probes between each output and its sense pin
vcp outp sensep dc 0 ac 0
icp 0 outp dc 0 ac 0
vcn outn sensen dc 0 ac 0
icn 0 outn dc 0 ac 0

* skip the direct Newton start, which fails from zero and costs a fifth of each run
.options noopiter klu

.control
set noaskquit
op
setplot const
let vref = op1.v(vcm)
destroy all

let ok = 1
let reads = 0
let icm_mv = 0
let tail_mv = 0
let t_dm = 0
let t_cm = 0
let idd = 0
let least = 1e30
let zero = 0
let lhp_all = 1
let levels = vector(5)
let levels[0] = -0.5
let levels[1] = -0.25
let levels[2] = 0
let levels[3] = 0.25
let levels[4] = 0.5

* 1 Hz reads at every output level
let level_index = 0
while level_index lt 5
  alter vlp dc = levels[level_index] / 2
  alter vln dc = -levels[level_index] / 2
  op
  let icm_mv = 1000 * ((v(inp) + v(inn)) / 2 - vref)
  let tail_mv = 1000 * v(xdut.xcore.tail)

  alter vdp ac = 1
  alter vdn ac = -1
  ac lin 1 1 1
  set run_v = $curplot
  alter vdp ac = 0
  alter vdn ac = 0
  alter idp ac = 1
  alter idn ac = -1
  ac lin 1 1 1
  set run_i = $curplot
  alter idp ac = 0
  alter idn ac = 0
  let v1 = ({$run_v}.v(outp) - {$run_v}.v(outn)) / 2
  let i1 = ({$run_v}.i(vdp) - {$run_v}.i(vdn)) / 2
  let v2 = ({$run_i}.v(outp) - {$run_i}.v(outn)) / 2
  let i2 = ({$run_i}.i(vdp) - {$run_i}.i(vdn)) / 2
  let t_dm = real(-1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2)))

  alter vcp ac = 1
  alter vcn ac = 1
  ac lin 1 1 1
  set run_v = $curplot
  alter vcp ac = 0
  alter vcn ac = 0
  alter icp ac = 1
  alter icn ac = 1
  ac lin 1 1 1
  set run_i = $curplot
  alter icp ac = 0
  alter icn ac = 0
  let v1 = ({$run_v}.v(outp) + {$run_v}.v(outn)) / 2
  let i1 = ({$run_v}.i(vcp) + {$run_v}.i(vcn)) / 2
  let v2 = ({$run_i}.v(outp) + {$run_i}.v(outn)) / 2
  let i2 = ({$run_i}.i(vcp) + {$run_i}.i(vcn)) / 2
  let t_cm = real(-1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2)))
  destroy all
  let reads = reads + 1

  * a read from another circuit fails every figure
  if abs(icm_mv) gt 10
    let ok = 0
  end
  if t_cm lt 10
    let ok = 0
  end
  if t_dm le 0
    let lhp_all = 0
  else
    if t_dm lt least
      let least = t_dm
    end
  end
  if level_index eq 2
    let zero = t_dm
  end
  echo "input_cm_off_mv_$&level_index = $&icm_mv"
  echo "tail_vds_mv_$&level_index = $&tail_mv"
  let level_index = level_index + 1
end

* full sweep at 0 V
alter vlp dc = 0
alter vln dc = 0
op
let idd = -i(vdd)
destroy all

alter vdp ac = 1
alter vdn ac = -1
ac dec 20 1 10g
set run_v = $curplot
alter vdp ac = 0
alter vdn ac = 0
alter idp ac = 1
alter idn ac = -1
ac dec 20 1 10g
set run_i = $curplot
alter idp ac = 0
alter idn ac = 0
let v1 = ({$run_v}.v(outp) - {$run_v}.v(outn)) / 2
let i1 = ({$run_v}.i(vdp) - {$run_v}.i(vdn)) / 2
let v2 = ({$run_i}.v(outp) - {$run_i}.v(outn)) / 2
let i2 = ({$run_i}.i(vdp) - {$run_i}.i(vdn)) / 2
let loop_dm = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let dm_db = db(loop_dm)
let dm_phase = 180 / pi * cph(loop_dm)
meas ac dm_ugf when dm_db = 0 fall = 1
meas ac dm_phase_ugf find dm_phase at = dm_ugf
wrdata loop_dm.txt dm_db dm_phase
setplot const
let ugf = {$run_i}.dm_ugf
let pm = 180 + {$run_i}.dm_phase_ugf
destroy all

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
let cm_gain_db = {$run_i}.cm_db[0]
let cm_pm = 180 + {$run_i}.cm_phase_ugf
let cm_ugf = {$run_i}.cm_ugf
destroy all

* figures; a pole in the right half-plane fails the gains, another circuit fails every figure
let gain_db = 0
let gain_min_db = 0
if lhp_all eq 1
  let gain_db = 20 * log10(zero)
  let gain_min_db = 20 * log10(least)
end
let ugf_mhz = ugf / 1e6
let pm_deg = pm
let cm_pm_deg = cm_pm
if ok eq 0
  let gain_db = 0
  let gain_min_db = 0
  let ugf_mhz = 0
  let pm_deg = 0
  let cm_pm_deg = 0
end
let idd_ua = idd * 1e6
let fom = ugf_mhz * @cla[capacitance] * 1e12 / (idd * 1e3)
let cm_ugf_mhz = cm_ugf / 1e6
echo "gain_db = $&gain_db"
echo "gain_min_db = $&gain_min_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_gain_db = $&cm_gain_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "idd_ua = $&idd_ua"
echo "fom = $&fom"
echo "levels = 5"
echo "reads = $&reads"
echo "search_valid = $&ok"
.endc
.end
