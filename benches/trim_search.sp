* trim_search: the right-half-plane crossing of pfb_ota by bisection over TRIM, at most 9 reads, and its margin to the ends

.param vcm=0.965 ibias=10u
* differential output level; sign-off reads the crossing at 0 V, and the characterisation also at
* the ends of the swing
.param level=0

xdut vdd 0 inp inn outp outn sensep sensen vcm ibias tr6 tr5 tr4 tr3 tr2 tr1 tr0 pfb_ota
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iref vdd ibias {ibias}
cla outp 0 {cload}
clb outn 0 {cload}

* differential probes and the two level sources, one in each feedback path
vdp outp fp dc 0 ac 0
idp 0 outp dc 0 ac 0
vlp fp inn dc {level / 2}
vdn outn fn dc 0 ac 0
idn 0 outn dc 0 ac 0
vln fn inp dc {-level / 2}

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

* Reads: code 0, code 127, then halvings of the bracket, 9 at most. When codes 0 and 127 read the
* same sign, one more read beside that end gives the slope of 1/T there, as in trim_sweep.
let code = 0
let reads = 0
let searching = 1
let low = 0
let high = 127
let inv_low = 0
let inv_high = 0
let inv_end = 0
let end_code = 0
let found = 0
let beside = 0
let ok = 1
let t_dm = 0
let inv_dm = 0
let t_cm = 0
let icm_off = 0
let crossing_code = -1
let margin_codes = -128

while searching eq 1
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
  * the real part of 1/T is 1/T at DC for a single pole, whatever the pole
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
  echo "search code = $&code t_dm = $&t_dm inv_dm = $&inv_dm t_cm = $&t_cm icm_off = $&icm_off"

  * a read from another circuit never steers the search: under 20 dB of CM loop gain, or the
  * inputs more than 10 mV off VCM
  if icm_off gt 0.01
    let ok = 0
  end
  if t_cm lt 10
    let ok = 0
  end

  if ok eq 0
    let searching = 0
  else
    if beside eq 1
      * the read beside an end with no change of sign: extrapolate 1/T to zero
      let searching = 0
      if end_code eq 0
        let slope = inv_dm - inv_end
      else
        let slope = inv_end - inv_dm
      end
      if slope eq 0
        let margin_codes = -128
      else
        let beyond = inv_end / slope
        if end_code eq 0
          let crossing_code = 0 - beyond
          let margin_codes = -beyond
        else
          let crossing_code = 127 - beyond
          let margin_codes = beyond
        end
        * a slope that puts the crossing inside the range contradicts the reads
        if margin_codes gt 0
          let margin_codes = -128
        end
      end
    else
      if reads eq 1
        let inv_low = inv_dm
        let code = 127
        if t_dm le 0
          * the right half-plane already at code 0
          let inv_end = inv_dm
          let end_code = 0
          let beside = 1
          let code = 1
        end
      else
        if reads eq 2
          if t_dm gt 0
            * the left half-plane still at code 127
            let inv_end = inv_dm
            let end_code = 127
            let beside = 1
            let code = 126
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
            let searching = 0
            let crossing_code = low + inv_low / (inv_low - inv_high)
            let margin_codes = crossing_code
            if 127 - crossing_code lt margin_codes
              let margin_codes = 127 - crossing_code
            end
          else
            let code = floor((low + high) / 2)
          end
        end
      end
    end
  end
  if reads ge 9
    let searching = 0
  end
end

* a search cut off before its bracket closed, or steered by a read from another circuit, fails
if ok eq 0
  let margin_codes = -128
end
if found eq 1
  if high - low gt 1
    let ok = 0
    let margin_codes = -128
  end
end

echo "crossing_code = $&crossing_code"
echo "margin_codes = $&margin_codes"
echo "reads = $&reads"
echo "search_valid = $&ok"
.endc
.end
