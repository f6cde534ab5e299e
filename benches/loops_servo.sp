* loops_servo: 1 Hz differential gain of pfb_ota by Tian probes in unity feedback and by a DC servo

.param vcm=0.965 ibias=10u
.param code=20 lvl=0

* trim bits of code, TRIM[0] first
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)} bit5={floor(code/32) - 2*floor(code/64)}
.param bit6={floor(code/64) - 2*floor(code/128)}

vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vtr0 tr0 0 {vdd*bit0}
vtr1 tr1 0 {vdd*bit1}
vtr2 tr2 0 {vdd*bit2}
vtr3 tr3 0 {vdd*bit3}
vtr4 tr4 0 {vdd*bit4}
vtr5 tr5 0 {vdd*bit5}
vtr6 tr6 0 {vdd*bit6}

* unity feedback with the differential probes of loop_gain
xtian vdd 0 inp inn outp outn outp outn vcm ibias tr6 tr5 tr4 tr3 tr2 tr1 tr0 pfb_ota
iref vdd ibias {ibias}
cla outp 0 {cload}
clb outn 0 {cload}
vdp outp fp dc 0 ac 0
idp 0 outp dc 0 ac 0
vlp fp inn dc {lvl/2}
vdn outn fn dc 0 ac 0
idn 0 outn dc 0 ac 0
vln fn inp dc {-lvl/2}

* DC servo: the same unity feedback through 1 TH, driven through 1 F, so 1 Hz is open loop
xservo vdd 0 sinp sinn soutp soutn soutp soutn vcm sbias tr6 tr5 tr4 tr3 tr2 tr1 tr0 pfb_ota
isref vdd sbias {ibias}
csa soutp 0 {cload}
csb soutn 0 {cload}
lsp soutp sfp 1e12
vslp sfp sinn dc {lvl/2}
lsn soutn sfn 1e12
vsln sfn sinp dc {-lvl/2}
cdp sinp dp 1
vdrp dp 0 dc 0 ac 0.5
cdn sinn dn 1
vdrn dn 0 dc 0 ac -0.5

.control
set noaskquit

* Tian, voltage then current injection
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
let v1 = ({$run_v}.v(outp) - {$run_v}.v(outn)) / 2
let i1 = ({$run_v}.i(vdp) - {$run_v}.i(vdn)) / 2
let v2 = ({$run_i}.v(outp) - {$run_i}.v(outn)) / 2
let i2 = ({$run_i}.i(vdp) - {$run_i}.i(vdn)) / 2
let tian_gain = real(-1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2)))

* servo, differential output over differential input
let servo_gain = real(({$run_v}.v(soutp) - {$run_v}.v(soutn)) / ({$run_v}.v(sinp) - {$run_v}.v(sinn)))

echo "tian_gain = $&tian_gain"
echo "servo_gain = $&servo_gain"
.endc
.end
