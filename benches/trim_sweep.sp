* trim_sweep: 1 Hz loop gain of pfb_ota at every trim code, the right-half-plane crossing and its margin to the ends

.param vcm=0.965 ibias=10u
* differential output level; sign-off sweeps at 0 V, and the characterisation also over the swing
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

let code = 0
let points = 0
let ok = 1
let icm_off = 0
let t_cm = 0
let gain = 0
let pole_hz = 0
let gains = vector(128)
let crossing_code = -1
let margin_codes = -128

while code lt 128
  alter vtr0 dc = vsup * (code % 2)
  alter vtr1 dc = vsup * (floor(code / 2) % 2)
  alter vtr2 dc = vsup * (floor(code / 4) % 2)
  alter vtr3 dc = vsup * (floor(code / 8) % 2)
  alter vtr4 dc = vsup * (floor(code / 16) % 2)
  alter vtr5 dc = vsup * (floor(code / 32) % 2)
  alter vtr6 dc = vsup * (floor(code / 64) % 2)

  op
  let icm_off = abs((v(inp) + v(inn)) / 2 - vref)

  * differential loop: voltage then current injection, in anti-phase. The common-mode loop gets
  * runs of its own: under mismatch the halves differ, and one run for both loops would fold the
  * common-mode loop into the differential figure.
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
  let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let gain = real(loop)
  * a single pole at 1 Hz: Im/Re = -f/fp, so fp < 0 is a pole in the right half-plane
  let pole_hz = -real(loop) / imag(loop)

  * common-mode loop at the sense pins, in phase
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

  * a code from another circuit fails the sweep
  if icm_off gt 0.01
    let ok = 0
  end
  if t_cm lt 10
    let ok = 0
  end
  let gains[code] = gain
  let icm_mv = 1000 * icm_off
  echo "point code = $&code gain = $&gain pole_hz = $&pole_hz t_cm = $&t_cm icm_off_mv = $&icm_mv"
  let points = points + 1
  let code = code + 1
end

* crossing where 1/T changes sign from the left to the right half-plane
let inverse = 1 / gains
let found = 0
let code = 0
while code lt 127
  if found eq 0
    if gains[code] gt 0
      if gains[code + 1] lt 0
        let crossing_code = code + inverse[code] / (inverse[code] - inverse[code + 1])
        let found = 1
      end
    end
  end
  let code = code + 1
end
if found eq 1
  let margin_codes = crossing_code
  if 127 - crossing_code lt margin_codes
    let margin_codes = 127 - crossing_code
  end
else
  * no change of sign: how far past an end, from the slope of 1/T at that end
  if gains[127] gt 0
    let slope = inverse[127] - inverse[126]
    let beyond = -inverse[127] / slope
    let crossing_code = 127 + beyond
    let margin_codes = -beyond
  else
    let slope = inverse[1] - inverse[0]
    let beyond = inverse[0] / slope
    let crossing_code = 0 - beyond
    let margin_codes = -beyond
  end
  if margin_codes gt 0
    let margin_codes = -128
  end
end
if ok eq 0
  let margin_codes = -128
end

echo "crossing_code = $&crossing_code"
echo "margin_codes = $&margin_codes"
echo "points = $&points"
echo "sweep_valid = $&ok"
.endc
.end
