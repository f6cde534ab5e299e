# One mismatch sample of pfb_ota at tt (the kit's mismatch models, .option seed), read by
# trim_sweep and trim_search. nominal_code is the crossing of the same netlist without mismatch,
# from a trim_search run of it (LSB IBIAS / 24, VCM 0.965 V); the sample's crossing, 28.30 in that
# run, lies more than a code from it.
netlist = "build/netlist/pfb_ota.spice"
corner = "tt"
seed = 14
nominal_code = 24.52
