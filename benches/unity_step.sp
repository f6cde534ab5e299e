* unity_step: 100 mV differential step of pfb_ota in unity feedback after a supply ramp, below and past its own crossing

.param vcm=0.965 ibias=10u

xdut vdd 0 inp inn outp outn sensep sensen vcm ibias tr6 tr5 tr4 tr3 tr2 tr1 tr0 pfb_ota
vdd vdd 0 dc {vdd}
vvcm vcm 0 {vcm}
cla outp 0 {cload}
clb outn 0 {cload}

* IBIAS from VDD
* The source gives its 10 uA only while the pin sits below VDD, as a mirror from VDD would. An ideal
* source sends the pin to 13 kV at the first time point of the ramp, where the reference cascode is
* still off, and the bias never recovers. At 0.5 V under VDD it is within 1e-4 of the ideal source.
bref vdd ibias i = {ibias} * (1 - exp(-max(v(vdd, ibias), 0) / 50m))

* differential probes and the two step sources, one in each feedback path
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

* time points after the step, on a spare node
vtick tick 0 dc 0

vtr0 tr0 0 dc 0
vtr1 tr1 0 dc 0
vtr2 tr2 0 dc 0
vtr3 tr3 0 dc 0
vtr4 tr4 0 dc 0
vtr5 tr5 0 dc 0
vtr6 tr6 0 dc 0

* skip the direct Newton start, which fails from zero and costs a fifth of each run
.options noopiter klu

.control
set noaskquit
op
setplot const
let vsup = op1.v(vdd)
let vref = op1.v(vcm)
destroy all

* transient timing in s, and the step in V
let ramp = 1e-6
let step_at = 5e-6
let window = 1e-6
let stop_at = 7e-6
let step_size = 0.1

* search state
let code = 0
let phase = 1
let reads = 0
let bisection_reads = 0
let low = 0
let high = 127
let inv_low = 0
let inv_high = 0
let found = 0
let lhp_zero = 0
let ok = 1
let t_dm = 0
let inv_dm = 0
let t_cm = 0
let icm_off = 0
let code_below = 0
let code_above = 0
let sign_above = 1
let crossing_code = -1

* step state, index 0 below the crossing and 1 past it
let index = 0
let transients = 0
let bit = 0
let half_step = step_size / 2
let time_end = 0
let ramp_cm = 0
let start_dm = 0
let peak_dm = 0
let final_dm = 0
let final_cm = 0
let high_dm = 0
let low_dm = 0
let ran = 0
let arrived = 0
let settled_here = 0
let overshoot = 0
let cm_ramp_mv = 0
let cm_step_mv = 0
let cm_ok = 1
let failed = 0
let overshoot_pct = 1000
let overshoot_rhp_pct = 1000
let settled = 0
let settled_rhp = 0
let cm_after_ramp_below_mv = 1000
let cm_after_step_below_mv = 1000
let cm_after_ramp_above_mv = 1000
let cm_after_step_above_mv = 1000

while phase lt 3
  alter vtr0 dc = vsup * (code % 2)
  alter vtr1 dc = vsup * (floor(code / 2) % 2)
  alter vtr2 dc = vsup * (floor(code / 4) % 2)
  alter vtr3 dc = vsup * (floor(code / 8) % 2)
  alter vtr4 dc = vsup * (floor(code / 16) % 2)
  alter vtr5 dc = vsup * (floor(code / 32) % 2)
  alter vtr6 dc = vsup * (floor(code / 64) % 2)

  op
  let icm_off = abs((v(inp) + v(inn)) / 2 - vref)

  * differential loop: voltage then current injection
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
  let inv_dm = real(1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2) - 1)

  * common-mode loop at the sense pins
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

  * a read from another circuit never steers the search
  if icm_off gt 0.01
    let ok = 0
  end
  if t_cm lt 10
    let ok = 0
  end
  echo "read code = $&code level = 0 t_dm = $&t_dm t_cm = $&t_cm icm_off = $&icm_off"

  if phase eq 1
    * bisection on the sign of t_dm, with 1/T kept at both ends for the crossing
    let bisection_reads = bisection_reads + 1
    if ok eq 0
      let phase = 2
    else
      if bisection_reads eq 1
        if t_dm gt 0
          let lhp_zero = 1
          let inv_low = inv_dm
          let code = 127
        else
          let phase = 2
        end
      else
        if bisection_reads eq 2
          if t_dm gt 0
            let low = 127
            let phase = 2
          else
            let inv_high = inv_dm
            let found = 1
          end
        else
          if t_dm gt 0
            let low = code
            let inv_low = inv_dm
          else
            let high = code
            let inv_high = inv_dm
          end
        end
        if found eq 1
          if high - low le 1
            let phase = 2
          else
            let code = floor((low + high) / 2)
          end
        end
      end
    end

    * the two codes to step, both held inside 0 to 127
    if phase eq 2
      let code_below = low
      let code_above = low + 4
      if code_above gt 127
        let code_above = 127
      end
      if found eq 1
        let crossing_code = low + inv_low / (inv_low - inv_high)
      end
      let code = code_above
    end
  else
    * sign of the loop gain past the crossing
    if t_dm gt 0
      let sign_above = 1
    else
      let sign_above = -1
    end
    let phase = 3
  end
end

* supply ramp, then the step, at each code
* The operating point of a transient takes the dc value of a source, not its value at time 0, so
* VDD and the trim pins are set to 0 V dc here and ramp together by pwl.
alter vdd dc = 0
alter @vdd[pwl] = [ 0 0 $&ramp $&vsup ]
alter @vlp[pulse] = [ 0 $&half_step $&step_at 1e-10 1e-10 1 2 ]
alter @vln[pulse] = [ 0 -$&half_step $&step_at 1e-10 1e-10 1 2 ]

* The edges of this idle pulse train are breakpoints and hold the time step at 100 ps for 30 ns
* from the step. With the 5 ns step of the rest of the run alone, tt overshoots 4.2 % where the
* converged figure is 1.5 %, and a 100 ps step over the whole run costs minutes per code.
alter @vtick[pulse] = [ 0 0 $&step_at 1e-10 1e-10 1e-10 4e-10 75 ]
alter vtr0 dc = 0
alter vtr1 dc = 0
alter vtr2 dc = 0
alter vtr3 dc = 0
alter vtr4 dc = 0
alter vtr5 dc = 0
alter vtr6 dc = 0

while index lt 2
  let code = code_below
  if index eq 1
    let code = code_above
  end
  let bit = vsup * (code % 2)
  alter @vtr0[pwl] = [ 0 0 $&ramp $&bit ]
  let bit = vsup * (floor(code / 2) % 2)
  alter @vtr1[pwl] = [ 0 0 $&ramp $&bit ]
  let bit = vsup * (floor(code / 4) % 2)
  alter @vtr2[pwl] = [ 0 0 $&ramp $&bit ]
  let bit = vsup * (floor(code / 8) % 2)
  alter @vtr3[pwl] = [ 0 0 $&ramp $&bit ]
  let bit = vsup * (floor(code / 16) % 2)
  alter @vtr4[pwl] = [ 0 0 $&ramp $&bit ]
  let bit = vsup * (floor(code / 32) % 2)
  alter @vtr5[pwl] = [ 0 0 $&ramp $&bit ]
  let bit = vsup * (floor(code / 64) % 2)
  alter @vtr6[pwl] = [ 0 0 $&ramp $&bit ]
  let time_end = 0

  tran 5n $&stop_at
  let transients = transients + 1
  let dm = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  let last = time[length(time) - 1]
  let before_from = step_at - 200e-9
  let before_to = step_at - 10e-9
  let window_end = step_at + window
  let final_from = stop_at - 100e-9
  meas tran cm_before avg cm from = $&before_from to = $&before_to
  meas tran dm_before avg dm from = $&before_from to = $&before_to
  meas tran dm_peak max dm from = $&step_at to = $&stop_at
  meas tran dm_final avg dm from = $&final_from to = $&stop_at
  meas tran cm_final avg cm from = $&final_from to = $&stop_at
  meas tran dm_high max dm from = $&window_end to = $&stop_at
  meas tran dm_low min dm from = $&window_end to = $&stop_at
  set run_t = $curplot
  setplot const
  let time_end = {$run_t}.last
  let ramp_cm = {$run_t}.cm_before
  let start_dm = {$run_t}.dm_before
  let peak_dm = {$run_t}.dm_peak
  let final_dm = {$run_t}.dm_final
  let final_cm = {$run_t}.cm_final
  let high_dm = {$run_t}.dm_high
  let low_dm = {$run_t}.dm_low
  destroy all

  * overshoot over the 100 mV step, and the 0.1 % band after the window
  let cm_ramp_mv = 1000 * (ramp_cm - vref)
  let cm_step_mv = 1000 * (final_cm - vref)
  let overshoot = 100 * (peak_dm - final_dm) / step_size
  let arrived = 0
  if abs(final_dm - start_dm - step_size) le 0.01 * step_size
    let arrived = 1
  end
  let settled_here = 0
  if high_dm - final_dm le 0.001 * step_size
    if final_dm - low_dm le 0.001 * step_size
      let settled_here = arrived
    end
  end

  * a run cut short, or an output that never reached the step, fails
  let ran = 0
  if time_end ge stop_at * 0.999
    let ran = 1
  end
  if ran eq 0
    let arrived = 0
    let settled_here = 0
    let cm_ramp_mv = 1000
    let cm_step_mv = 1000
  end
  if arrived eq 0
    let overshoot = 1000
  end
  if abs(cm_ramp_mv) gt 10
    let cm_ok = 0
  end
  if abs(cm_step_mv) gt 10
    let cm_ok = 0
  end
  echo "step code = $&code overshoot = $&overshoot settled = $&settled_here cm_ramp_mv = $&cm_ramp_mv cm_step_mv = $&cm_step_mv"

  if index eq 0
    let overshoot_pct = overshoot
    let settled = settled_here
    let cm_after_ramp_below_mv = cm_ramp_mv
    let cm_after_step_below_mv = cm_step_mv
  else
    let overshoot_rhp_pct = overshoot
    let settled_rhp = settled_here
    let cm_after_ramp_above_mv = cm_ramp_mv
    let cm_after_step_above_mv = cm_step_mv
  end
  let index = index + 1
end

* rules
if sign_above gt 0
  let settled_rhp = 0
end
if cm_ok eq 0
  let settled = 0
  let settled_rhp = 0
end
if lhp_zero eq 0
  let failed = 1
end
if ok eq 0
  let failed = 1
end
if failed eq 1
  let overshoot_pct = 1000
  let overshoot_rhp_pct = 1000
  let settled = 0
  let settled_rhp = 0
  let crossing_code = -1
end

echo "crossing_code = $&crossing_code"
echo "code_below = $&code_below"
echo "code_above = $&code_above"
echo "sign_above = $&sign_above"
echo "overshoot_pct = $&overshoot_pct"
echo "overshoot_rhp_pct = $&overshoot_rhp_pct"
echo "settled = $&settled"
echo "settled_rhp = $&settled_rhp"
echo "cm_after_ramp_below_mv = $&cm_after_ramp_below_mv"
echo "cm_after_step_below_mv = $&cm_after_step_below_mv"
echo "cm_after_ramp_above_mv = $&cm_after_ramp_above_mv"
echo "cm_after_step_above_mv = $&cm_after_step_above_mv"
echo "bisection_reads = $&bisection_reads"
echo "reads = $&reads"
echo "transients = $&transients"
echo "search_valid = $&ok"
.endc
.end
