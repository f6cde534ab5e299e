# pfb_ota with a current pushed into the DAC node T, which takes it from the base and moves the
# crossing up, read by trim_sweep and trim_search at tt. The first two currents put the crossing
# just inside and just past 4 codes from the top end of the range, and the third past the end;
# they were found by trim_search runs on the netlist of the second pass of the sizing, which counts
# the drawn core's wiring, with the trim ends measured again (LSB IBIAS / 24, VCM 0.965 V), at 4.42,
# 3.71 and -2.59 codes.
netlist = "build/netlist/pfb_ota.spice"
bench = "benches/trim_sweep.sp"
corner = "tt"
node = "t"
inside_ua = 33.40
past_ua = 33.58
beyond_ua = 35.9
