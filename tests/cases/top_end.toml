# pfb_ota with a current pushed into the DAC node T, which takes it from the base and moves the
# crossing up, read by trim_sweep at tt. The two currents put the crossing just inside and just
# past 4 codes from the top end of the range; they were found by trim_sweep runs on this netlist.
netlist = "build/netlist/pfb_ota.spice"
bench = "benches/trim_sweep.sp"
corner = "tt"
node = "t"
inside_ua = 16.38
past_ua = 16.50
beyond_ua = 17.50
