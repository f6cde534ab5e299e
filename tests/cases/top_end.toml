# pfb_ota with a current pushed into the DAC node T, which takes it from the base and moves the
# crossing up, read by trim_sweep and trim_search at tt. The first two currents put the crossing
# just inside and just past 4 codes from the top end of the range, and the third past the end;
# they were found by trim_search runs on the netlist of the trim ends from the crossings
# (LSB IBIAS / 36, commit 9eff941).
netlist = "build/netlist/pfb_ota.spice"
bench = "benches/trim_sweep.sp"
corner = "tt"
node = "t"
inside_ua = 24.25
past_ua = 24.40
beyond_ua = 26.0
