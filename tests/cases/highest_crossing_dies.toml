# Mismatch samples of pfb_ota at the crossing where the trim crosses highest (fs, 1.62 V, -40 C, low
# resistors and capacitors), read by loop_gain with the kit's mismatch models and .option seed. A
# review's draw on the schematic of commit b879f86 kept no code on seeds 1051, 1063, 1064 and 1065
# (trim_code -1, both gains 0), because the crossing at an end of the swing lay further under the
# 0 V crossing than the four candidate codes reached. Seed 1052 kept code 30 with 78.7 dB.
# Each case wants a kept code and the specification's 70 dB over the swing.
netlist = "build/netlist/pfb_ota.spice"
bench = "benches/loop_gain.sp"
process = "fs"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
least_gain_db = 70

[[die]]
seed = 1051

[[die]]
seed = 1052

[[die]]
seed = 1063

[[die]]
seed = 1064

[[die]]
seed = 1065
