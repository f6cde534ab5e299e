# pfb_ota with a current pushed into the DAC node T, which takes it from the base and moves the
# crossing up, read by trim_sweep and trim_search at tt. The first two currents put the crossing
# just inside and just past 4 codes from the top end of the range, and the third past the end;
# they were found by trim_search runs on the netlist of the second pass of the sizing, which counts
# the drawn core's wiring (commit cded438, VCM 0.965 V), at 4.61, 3.47 and -2.55 codes.
netlist = "build/netlist/pfb_ota.spice"
bench = "benches/trim_sweep.sp"
corner = "tt"
node = "t"
inside_ua = 18.80
past_ua = 19.00
beyond_ua = 20.55
