* loop_gain: differential and common-mode loop gain of pfb_ota in unity feedback, with its trim search

.param vcm=0.965 ibias=10u
.param lvl=0

xdut vdd 0 inp inn outp outn sensep sensen vcm ibias tr6 tr5 tr4 tr3 tr2 tr1 tr0 pfb_ota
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

* search state
let code = 0
let level = 0
let phase = 1
let reads = 0
let bisection_reads = 0
let low = 0
let high = 127
let ok = 1
let t_dm = 0
let t_cm = 0
let icm_off = 0
let vds_tail = 0
let idd = 0
let candidate = 0
let candidates = 0
let qualified = 0
let level_index = 0
let least = 0
let best = -1
let best_least = 0
let best_zero = 0
let zero = 0
let lhp_all = 1
let levels = vector(5)
let levels[0] = -0.5
let levels[1] = -0.25
let levels[2] = 0
let levels[3] = 0.25
let levels[4] = 0.5
let top = 0
* Codes read under the top until four qualify. At the highest crossing of the trim the crossing at
* an end of the swing lay up to 10.3 codes under the one at 0 V, so four qualifying codes can lie
* 15 codes down.
let reach = 20

while phase lt 3
  * trim pins and output level of this read
  alter vtr0 dc = vsup * (code % 2)
  alter vtr1 dc = vsup * (floor(code / 2) % 2)
  alter vtr2 dc = vsup * (floor(code / 4) % 2)
  alter vtr3 dc = vsup * (floor(code / 8) % 2)
  alter vtr4 dc = vsup * (floor(code / 16) % 2)
  alter vtr5 dc = vsup * (floor(code / 32) % 2)
  alter vtr6 dc = vsup * (floor(code / 64) % 2)
  alter vlp dc = level / 2
  alter vln dc = -level / 2

  op
  let icm_off = abs((v(inp) + v(inn)) / 2 - vref)
  let vds_tail = v(xdut.xcore.tail)
  let idd = -i(vdd)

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
  echo "read code = $&code level = $&level t_dm = $&t_dm t_cm = $&t_cm icm_off = $&icm_off"

  if phase eq 1
    let bisection_reads = bisection_reads + 1
    if ok eq 0
      let phase = 3
    else
      if bisection_reads eq 1
        * code 0
        if t_dm le 0
          let phase = 3
        else
          let code = 127
        end
      else
        if bisection_reads eq 2
          if t_dm gt 0
            let top = 127
            let phase = 2
          else
            let code = floor((low + high) / 2)
          end
        else
          if t_dm gt 0
            let low = code
          else
            let high = code
          end
          if high - low le 1
            let top = low
            let phase = 2
          else
            let code = floor((low + high) / 2)
          end
        end
      end
    end
    if phase eq 2
      let candidate = 0
      let level_index = 0
      let code = top
      let level = levels[0]
      let lhp_all = 1
      let least = 1e30
    end
  else
    * candidates from the top of the bisection down, five levels each
    let candidates = candidate + 1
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
    if ok eq 0
      let phase = 3
    end
    let level_index = level_index + 1
    if level_index lt 5
      let level = levels[level_index]
    else
      if lhp_all eq 1
        let qualified = qualified + 1
        if least gt best_least
          let best_least = least
          let best_zero = zero
          let best = code
        end
      end
      let candidate = candidate + 1
      let level_index = 0
      let level = levels[0]
      let lhp_all = 1
      let least = 1e30
      let code = top - candidate
      if qualified ge 4
        let phase = 3
      end
      if candidate ge reach
        let phase = 3
      end
      if code lt 0
        let phase = 3
      end
    end
  end
end

* full sweep at the kept code, 0 V, or at code 0 when no code was kept
let code = best
if best lt 0
  let code = 0
end
alter vtr0 dc = vsup * (code % 2)
alter vtr1 dc = vsup * (floor(code / 2) % 2)
alter vtr2 dc = vsup * (floor(code / 4) % 2)
alter vtr3 dc = vsup * (floor(code / 8) % 2)
alter vtr4 dc = vsup * (floor(code / 16) % 2)
alter vtr5 dc = vsup * (floor(code / 32) % 2)
alter vtr6 dc = vsup * (floor(code / 64) % 2)
alter vlp dc = 0
alter vln dc = 0

* input common mode and tail at every level
let level_index = 0
while level_index lt 5
  alter vlp dc = levels[level_index] / 2
  alter vln dc = -levels[level_index] / 2
  op
  let icm_mv = 1000 * ((v(inp) + v(inn)) / 2 - vref)
  let tail_mv = 1000 * v(xdut.xcore.tail)
  if abs(icm_mv) gt 10
    let ok = 0
  end
  echo "input_cm_off_mv_$&level_index = $&icm_mv"
  echo "tail_vds_mv_$&level_index = $&tail_mv"
  destroy all
  let level_index = level_index + 1
end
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

* figures; no kept code fails the gains, and a read of another circuit fails every figure
let trim_code = best
let gain_db = 0
let gain_min_db = 0
if best ge 0
  let gain_db = 20 * log10(best_zero)
  let gain_min_db = 20 * log10(best_least)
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
echo "trim_code = $&trim_code"
echo "gain_db = $&gain_db"
echo "gain_min_db = $&gain_min_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_gain_db = $&cm_gain_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "idd_ua = $&idd_ua"
echo "fom = $&fom"
echo "bisection_reads = $&bisection_reads"
echo "candidate_codes = $&candidates"
echo "qualified_codes = $&qualified"
echo "levels = 5"
echo "reads = $&reads"
echo "search_valid = $&ok"
.endc
.end
