* stand-in for pfb_ota in the candidate-rule cases of loop_gain
* Its 1 Hz differential loop gain in unity feedback is factor(code) / (slope * (crossing(level) -
* code)), so each output level has its own crossing. The crossing is held flat within 0.1 V of
* each level, so that the small-signal conductance is the one named.
.subckt pfb_ota vdd vss inp inn outp outn sensep sensen vcm ibias tr6 tr5 tr4 tr3 tr2 tr1 tr0
rdd vdd vss 10k
rbias ibias vss 10k
xcore vss stub_core

bcode code vss v = (v(tr0) + 2 * v(tr1) + 4 * v(tr2) + 8 * v(tr3) + 16 * v(tr4) + 32 * v(tr5) + 64 * v(tr6)) / v(vdd)
bcross cross vss v = pwl(v(outp) - v(outn), -10, {x0}, -0.4, {x0}, -0.35, {x1}, -0.15, {x1}, -0.1, {x2}, 0.1, {x2}, 0.15, {x3}, 0.35, {x3}, 0.4, {x4}, 10, {x4})
bfactor factor vss v = pwl(v(code), {factor_points})

* differential output conductance 2 gm / T
bgo go vss v = 2 * {gm} * {slope} * (v(cross) - v(code)) / v(factor)

* each output: the input pair, the output conductance, and the CM loop through the sense pins
bp outp vss i = -{gm} * (v(inp) - v(inn)) + 0.5 * v(go) * (v(outp) - v(outn)) + {gcm} * ((v(sensep) + v(sensen)) / 2 - v(vcm)) + {gco} * ((v(outp) + v(outn)) / 2 - v(vcm))
bn outn vss i = {gm} * (v(inp) - v(inn)) - 0.5 * v(go) * (v(outp) - v(outn)) + {gcm} * ((v(sensep) + v(sensen)) / 2 - v(vcm)) + {gco} * ((v(outp) + v(outn)) / 2 - v(vcm))
.ends pfb_ota

* the bench reads the tail node of the core
.subckt stub_core vss
rtail tail vss 1k
.ends stub_core
