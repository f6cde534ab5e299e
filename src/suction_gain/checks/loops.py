"""Loop figures of pfb_ota against a second method, at tt and a trim code under the crossing."""

import math
import sys
from pathlib import Path

from .. import benches, spice

NETLIST = "build/netlist/pfb_ota.spice"
FOLDER = "build/loops"
SERVO_DECK = "benches/loops_servo.sp"
STEP_DECK = "benches/cm_step.sp"
CORNER = "tt"
CODE = 20
LEVEL = 0.0

GAIN_LIMIT_DB = 1.0
# The CM loop is not exactly two-pole (the servo adds a doublet below crossover), so we accept
# the overshoot of any margin within a factor of sqrt(2), which is halfway on a log scale
# between agreement and a margin off by 2.
MARGIN_RATIO = math.sqrt(2)
OVERSHOOT_FLOOR_PCT = 0.5
SETTLE_FRACTION = 0.01
FOLLOW_FRACTION = 0.5
STEP_FIGURES = ("cm_gain_1hz", "cm_pm_deg", "cm_ugf_mhz", "sense_step_mv", "sense_out_mv",
                "sense_peak_mv", "sense_tail_mv", "vcm_step_mv", "vcm_out_mv", "vcm_peak_mv",
                "vcm_tail_mv")


class LoopError(RuntimeError):
    pass


def figure(found, name, deck):
    """One figure of a run; a missing or non-finite one is an error."""
    if name not in found:
        raise LoopError(f"{deck} printed no {name}")
    try:
        value = float(found[name])
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise LoopError(f"{deck} printed {name} = {found[name]}, not a finite number")
    return value


def gain_db(gain):
    return 20 * math.log10(abs(gain))


def compare_gains(tian, servo, limit_db=GAIN_LIMIT_DB):
    """The gap in dB between the two 1 Hz gains, and the failures."""
    if tian == 0 or servo == 0:
        return None, [f"a 1 Hz gain of zero (Tian {tian:g}, servo {servo:g})"]
    failures = []
    if (tian > 0) != (servo > 0):
        failures.append(f"the Tian gain {tian:.6g} and the servo gain {servo:.6g} "
                        "differ in sign")
    gap = gain_db(tian) - gain_db(servo)
    if abs(gap) > limit_db:
        failures.append(f"the Tian gain is {gap:+.2f} dB from the servo gain, "
                        f"more than {limit_db:g} dB")
    return gap, failures


def damping(margin_deg):
    """Damping ratio of a two-pole loop in unity feedback with this phase margin."""
    if margin_deg >= 90:
        return math.inf
    margin = math.radians(margin_deg)
    return math.sin(margin) / (2 * math.sqrt(math.cos(margin)))


def overshoot_pct(margin_deg):
    """Step overshoot of that loop; None when the margin gives no settling."""
    if not 0 < margin_deg < 180:
        return None
    zeta = damping(margin_deg)
    if zeta >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def overshoot_band(margin_deg, ratio=MARGIN_RATIO):
    """Least and most overshoot for margins within a factor of ratio."""
    low = 0.0 if margin_deg * ratio >= 90 else overshoot_pct(margin_deg * ratio)
    high = overshoot_pct(margin_deg / ratio)
    return low, high


def settling(name, step_mv, out_step_mv, out_tail_mv):
    """A failure when the output common mode does not follow a step and settle, else None."""
    if step_mv <= 0:
        raise LoopError(f"the {name} step is {step_mv:g} mV, not a rising step")
    follows = abs(out_step_mv - step_mv) <= FOLLOW_FRACTION * step_mv
    still = abs(out_tail_mv) <= SETTLE_FRACTION * step_mv
    if follows and still:
        return None
    return (f"the output common mode does not settle after the {step_mv:g} mV {name} step "
            f"(it moves {out_step_mv:g} mV and still spans {out_tail_mv:g} mV at the end)")


def overshoot(out_step_mv, out_peak_mv):
    return 100 * (out_peak_mv - out_step_mv) / out_step_mv


def compare_overshoot(loop_gain, margin_deg, step_mv, out_step_mv, out_peak_mv, out_tail_mv):
    """The sense step against the two-pole reading of the margin: figures and failures."""
    result = {"cm_damping": None, "cm_overshoot_pct": None, "cm_overshoot_predicted_pct": None,
              "cm_overshoot_low_pct": None, "cm_overshoot_high_pct": None}
    failures = []

    unsettled = settling("sense", step_mv, out_step_mv, out_tail_mv)
    if unsettled:
        failures.append(unsettled)
    else:
        result["cm_overshoot_pct"] = overshoot(out_step_mv, out_peak_mv)

    predicted = overshoot_pct(margin_deg) if loop_gain > 0 else None
    if predicted is None:
        failures.append(f"a 1 Hz loop gain of {loop_gain:g} with a {margin_deg:g} deg margin "
                        "gives no settling")
        return result, failures
    low, high = overshoot_band(margin_deg)
    result.update(cm_damping=damping(margin_deg), cm_overshoot_predicted_pct=predicted,
                  cm_overshoot_low_pct=low, cm_overshoot_high_pct=high)

    measured = result["cm_overshoot_pct"]
    if measured is not None and not (low - OVERSHOOT_FLOOR_PCT <= measured
                                     <= high + OVERSHOOT_FLOOR_PCT):
        failures.append(f"the sense step overshoots {measured:.2f} %, outside the {low:.2f} "
                        f"to {high:.2f} % of a two-pole loop with a {margin_deg:.1f} deg margin")
    return result, failures


def run(netlist=NETLIST, folder=FOLDER, corner=CORNER, code=CODE):
    folder = Path(folder)
    params = {"code": code, "lvl": LEVEL}

    found, _ = benches.run(SERVO_DECK, [netlist], corner, folder / "servo", params)
    tian = figure(found, "tian_gain", SERVO_DECK)
    servo = figure(found, "servo_gain", SERVO_DECK)
    gap, failures = compare_gains(tian, servo)
    # both methods agree past the crossing too, where the trimmed loop is not what is read
    if tian < 0:
        failures.append(f"the Tian gain {tian:.6g} is negative: code {code} lies past the "
                        f"crossing at {corner}")

    found, _ = benches.run(STEP_DECK, [netlist], corner, folder / "cm_step", params)
    step = {name: figure(found, name, STEP_DECK) for name in STEP_FIGURES}
    result, more = compare_overshoot(step["cm_gain_1hz"], step["cm_pm_deg"],
                                     step["sense_step_mv"], step["sense_out_mv"],
                                     step["sense_peak_mv"], step["sense_tail_mv"])
    failures += more

    # VCM also feeds the replicas of the tails, and the VCM-side drains of the pairs sit on
    # the fast fold, so a step on VCM is more than the loop's closed-loop step; it only has
    # to settle
    unsettled = settling("VCM", step["vcm_step_mv"], step["vcm_out_mv"], step["vcm_tail_mv"])
    if unsettled:
        failures.append(unsettled)
    else:
        result["vcm_overshoot_pct"] = overshoot(step["vcm_out_mv"], step["vcm_peak_mv"])

    figures = {"code": code, "tian_gain": tian, "servo_gain": servo, "gain_gap_db": gap}
    figures.update(step)
    figures.update(result)
    return figures, failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    netlist = argv[0] if argv else NETLIST
    folder = argv[1] if len(argv) > 1 else FOLDER
    try:
        figures, failures = run(netlist, folder)
    except (LoopError, benches.BenchError, spice.SpiceError) as error:
        print(f"loop cross-check: {error}")
        return 1
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"loop cross-check: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
