# Stand-ins for pfb_ota (candidate_stub.spice) read by loop_gain, one for each case of the
# candidate rule. crossings holds the crossing code at each output level from -0.5 V to +0.5 V,
# and factor multiplies the loop gain at the codes it names (1 elsewhere). The 1 Hz loop gain at a
# code is factor / (slope * (crossing - code)). kept and candidate_codes are worked out by hand
# for a bench that reads at most reach codes, and top, where given, is the bisection's top where it
# is not the code under the 0 V crossing; the test works out the gains at the kept code from the
# same formula.
slope = 1e-5
reach = 20

[[case]]
name = "top_four_qualify"
crossings = [60.6, 60.7, 60.5, 60.8, 60.9]
kept = 60
candidate_codes = 4

[[case]]
name = "top_five_cross_at_plus_half"
crossings = [60.5, 60.5, 60.5, 60.5, 55.5]
kept = 55
candidate_codes = 9

[[case]]
name = "top_five_cross_at_minus_half"
crossings = [55.5, 60.5, 60.5, 60.5, 60.5]
kept = 55
candidate_codes = 9

[[case]]
name = "two_qualify_at_the_reach"
crossings = [60.5, 60.5, 60.5, 60.5, 42.5]
kept = 42
candidate_codes = 20

[[case]]
name = "none_within_the_reach"
crossings = [60.5, 60.5, 60.5, 60.5, 40.5]
kept = -1
candidate_codes = 20

[[case]]
name = "lower_code_gains_more"
crossings = [60.6, 60.7, 60.5, 60.8, 60.9]
factor = {58 = 6.0}
kept = 58
candidate_codes = 4

[[case]]
name = "top_code_gains_more"
crossings = [60.6, 60.7, 60.5, 60.8, 60.9]
factor = {59 = 1.5, 57 = 2.0}
kept = 60
candidate_codes = 4

# A sign that turns back under the crossing, as a carry in the DAC could make it: code 56 (or 55)
# has its pole in the right half-plane while the codes on both sides do not. Where the bisection
# never reads the turned code, the top is 57 and code 56 fails every level.
[[case]]
name = "turn_back_under_the_top"
crossings = [57.5, 57.5, 57.5, 57.5, 57.5]
factor = {56 = -1.0}
kept = 57
candidate_codes = 5

# Where the bisection reads it (63, 31, 47, 55, then 51, 53, 54), the top is 54.
[[case]]
name = "turn_back_read_by_the_bisection"
crossings = [57.5, 57.5, 57.5, 57.5, 57.5]
factor = {55 = -1.0}
top = 54
kept = 54
candidate_codes = 4
