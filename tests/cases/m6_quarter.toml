# pfb_ota with both M6 devices at a quarter of their width, read by the loop-gain bench at tt.
# M6 is a single finger of 2 um, which cannot be split, so L is made four times longer instead.
# At the same bias that gives a quarter of the current, as a quarter of the width would.
netlist = "build/netlist/pfb_ota.spice"
bench = "benches/loop_gain.sp"
corner = "tt"
devices = ["Xm6a", "Xm6b"]
width_scale = 0.25
