import math
from pathlib import Path

import pytest

from suction_gain import benches
from suction_gain.checks import loops

ROOT = Path(__file__).resolve().parents[1]
FLOOR = loops.OVERSHOOT_FLOOR_PCT

# the tt sense step of the current design, for the factor-of-2 cases
TT_STEP = dict(loop_gain=5737.42, step_mv=10.0, out_step_mv=9.9983, out_peak_mv=11.3342,
               out_tail_mv=1.4e-6)
TT_MARGIN = 69.30


def step(margin_deg, overshoot_pct=None, **changes):
    values = dict(TT_STEP, **changes)
    if overshoot_pct is not None:
        values["out_peak_mv"] = values["out_step_mv"] * (1 + overshoot_pct / 100)
    return loops.compare_overshoot(values["loop_gain"], margin_deg, values["step_mv"],
                                   values["out_step_mv"], values["out_peak_mv"],
                                   values["out_tail_mv"])


# 1 Hz gains

@pytest.mark.parametrize("sign", [1, -1], ids=["tian_higher", "servo_higher"])
def test_gains_just_inside_the_limit_pass(sign):
    servo = 9380.0
    tian = servo * 10 ** (sign * 0.999 * loops.GAIN_LIMIT_DB / 20)
    gap, failures = loops.compare_gains(tian, servo)
    assert failures == []
    assert gap == pytest.approx(sign * 0.999 * loops.GAIN_LIMIT_DB)


@pytest.mark.parametrize("sign", [1, -1], ids=["tian_higher", "servo_higher"])
def test_gains_just_past_the_limit_fail(sign):
    servo = 9380.0
    tian = servo * 10 ** (sign * 1.001 * loops.GAIN_LIMIT_DB / 20)
    _, failures = loops.compare_gains(tian, servo)
    assert len(failures) == 1 and "dB from the servo gain" in failures[0]


@pytest.mark.parametrize("tian, servo", [(18760.0, 9380.0), (9380.0, 18760.0)])
def test_gain_off_by_two_fails(tian, servo):
    _, failures = loops.compare_gains(tian, servo)
    assert failures


@pytest.mark.parametrize("tian, servo", [(-9380.0, 9380.0), (9380.0, -9380.0)])
def test_swapped_sense_fails_on_sign(tian, servo):
    _, failures = loops.compare_gains(tian, servo)
    assert len(failures) == 1 and "differ in sign" in failures[0]


def test_past_the_crossing_both_negative_pass():
    assert loops.compare_gains(-92527.8, -92527.8)[1] == []


def test_zero_gain_fails():
    assert loops.compare_gains(0.0, 9380.0)[1]


# two-pole relation

def test_two_pole_relation_at_known_points():
    assert loops.damping(65.5302) == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert loops.overshoot_pct(65.5302) == pytest.approx(4.321, abs=0.01)
    assert loops.damping(76.3454) == pytest.approx(1.0, rel=1e-4)
    assert loops.overshoot_pct(76.4) == 0.0
    assert loops.overshoot_pct(120.0) == 0.0


@pytest.mark.parametrize("margin", [0.0, -105.8, 180.0, 254.2])
def test_margin_outside_zero_to_180_gives_no_settling(margin):
    assert loops.overshoot_pct(margin) is None


def test_tt_step_passes():
    result, failures = step(TT_MARGIN)
    assert failures == []
    assert result["cm_overshoot_pct"] == pytest.approx(13.36, abs=0.01)


@pytest.mark.parametrize("margin", [TT_MARGIN / 2, TT_MARGIN * 2], ids=["half", "double"])
def test_margin_off_by_two_fails(margin):
    _, failures = step(margin)
    assert len(failures) == 1 and "outside the" in failures[0]


@pytest.mark.parametrize("loop_gain, margin", [(-5737.42, 249.3), (-5737.42, -110.7),
                                               (5737.42, -110.7)])
def test_swapped_loop_sign_fails(loop_gain, margin):
    _, failures = step(margin, loop_gain=loop_gain)
    assert any("gives no settling" in failure for failure in failures)


# band edges, at a margin whose band starts above zero
EDGE_MARGIN = 45.0


@pytest.mark.parametrize("edge, inside", [("high", True), ("high", False),
                                          ("low", True), ("low", False)])
def test_overshoot_band_edges(edge, inside):
    low, high = loops.overshoot_band(EDGE_MARGIN)
    assert 0 < low < high
    offset = FLOOR - 0.01 if inside else FLOOR + 0.01
    measured = high + offset if edge == "high" else low - offset
    _, failures = step(EDGE_MARGIN, measured)
    assert (failures == []) == inside


def test_band_is_the_margin_within_the_ratio():
    low, high = loops.overshoot_band(EDGE_MARGIN)
    assert low == pytest.approx(loops.overshoot_pct(EDGE_MARGIN * loops.MARGIN_RATIO))
    assert high == pytest.approx(loops.overshoot_pct(EDGE_MARGIN / loops.MARGIN_RATIO))


# settling

@pytest.mark.parametrize("fraction, settles", [(0.99, True), (1.01, False)])
def test_tail_against_the_settling_bound(fraction, settles):
    tail = fraction * loops.SETTLE_FRACTION * TT_STEP["step_mv"]
    _, failures = step(TT_MARGIN, out_tail_mv=tail)
    assert (failures == []) == settles


@pytest.mark.parametrize("fraction, settles", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_output_step_against_the_follow_bound(fraction, settles, side):
    injected = TT_STEP["step_mv"]
    out = injected * (1 + side * fraction * loops.FOLLOW_FRACTION)
    _, failures = step(TT_MARGIN, 13.4, out_step_mv=out)
    assert (not any("does not settle" in failure for failure in failures)) == settles


def test_latched_output_fails():
    result, failures = step(TT_MARGIN, out_step_mv=0.0, out_peak_mv=0.0)
    assert result["cm_overshoot_pct"] is None
    assert any("does not settle" in failure for failure in failures)


def test_falling_step_is_refused():
    with pytest.raises(loops.LoopError, match="not a rising step"):
        step(TT_MARGIN, step_mv=0.0)


@pytest.mark.parametrize("out_step_mv, out_tail_mv, settles", [
    (9.9999, 0.099, True), (9.9999, 0.101, False), (5.01, 0.0, True), (4.99, 0.0, False)])
def test_vcm_step_settling_bounds(out_step_mv, out_tail_mv, settles):
    assert (loops.settling("VCM", 10.0, out_step_mv, out_tail_mv) is None) == settles


# figures from a run

def test_missing_figure_fails():
    with pytest.raises(loops.LoopError, match="printed no servo_gain"):
        loops.figure({"tian_gain": 1.0}, "servo_gain", "loops_servo.sp")


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.2.3", None])
def test_garbled_figure_fails(value):
    with pytest.raises(loops.LoopError, match="not a finite number"):
        loops.figure({"cm_pm_deg": value}, "cm_pm_deg", "cm_step.sp")


def fake_runs(servo, step_figures):
    def fake(deck, netlists, corner_name, folder, params=None):
        return (servo if deck == loops.SERVO_DECK else step_figures), ""
    return fake


GOOD_SERVO = {"tian_gain": 9380.77, "servo_gain": 9380.77}
GOOD_STEP = {"cm_gain_1hz": 5737.42, "cm_pm_deg": TT_MARGIN, "cm_ugf_mhz": 31.0,
             "sense_step_mv": 10.0, "sense_out_mv": 9.9983, "sense_peak_mv": 11.3342,
             "sense_tail_mv": 1.4e-6, "vcm_step_mv": 10.0, "vcm_out_mv": 9.9999,
             "vcm_peak_mv": 12.1415, "vcm_tail_mv": 3.9e-5}


def test_run_with_good_figures_passes(monkeypatch, capsys):
    monkeypatch.setattr(benches, "run", fake_runs(GOOD_SERVO, GOOD_STEP))
    assert loops.main(["netlist.spice", "folder"]) == 0
    out = capsys.readouterr().out
    assert "cm_overshoot_pct = 13.3613" in out and "vcm_overshoot_pct = 21.4" in out
    assert "loop cross-check" not in out


@pytest.mark.parametrize("servo, step_figures, message", [
    ({"tian_gain": 9380.77}, GOOD_STEP, "printed no servo_gain"),
    (GOOD_SERVO, {k: v for k, v in GOOD_STEP.items() if k != "sense_peak_mv"},
     "printed no sense_peak_mv"),
    (GOOD_SERVO, dict(GOOD_STEP, cm_pm_deg=math.nan), "not a finite number")])
def test_run_with_a_missing_or_garbled_figure_fails(monkeypatch, capsys, servo, step_figures,
                                                    message):
    monkeypatch.setattr(benches, "run", fake_runs(servo, step_figures))
    assert loops.main(["netlist.spice", "folder"]) == 1
    out = capsys.readouterr().out
    assert "loop cross-check: " in out and message in out


@pytest.mark.parametrize("gain, status", [(-92527.8, 1), (-0.5, 1), (0.5, 0)])
def test_code_past_the_crossing_fails(monkeypatch, capsys, gain, status):
    # the gap limit is not in play: both methods read the same gain
    servo = {"tian_gain": gain, "servo_gain": gain}
    monkeypatch.setattr(benches, "run", fake_runs(servo, GOOD_STEP))
    assert loops.main(["netlist.spice", "folder"]) == status
    assert ("lies past the crossing at tt" in capsys.readouterr().out) == bool(status)


def test_latched_vcm_step_fails(monkeypatch, capsys):
    latched = dict(GOOD_STEP, vcm_out_mv=0.02, vcm_peak_mv=0.03)
    monkeypatch.setattr(benches, "run", fake_runs(GOOD_SERVO, latched))
    assert loops.main(["netlist.spice", "folder"]) == 1
    assert "does not settle after the 10 mV VCM step" in capsys.readouterr().out


def test_failed_comparison_prints_the_reason(monkeypatch, capsys):
    monkeypatch.setattr(benches, "run", fake_runs(dict(GOOD_SERVO, servo_gain=4690.0), GOOD_STEP))
    assert loops.main(["netlist.spice", "folder"]) == 1
    assert "loop cross-check: the Tian gain is +6.02 dB" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert loops.main([str(tmp_path / "none.spice"), str(tmp_path / "run")]) == 1
    assert "loop cross-check: no netlist at" in capsys.readouterr().out


# the real check

def test_real_check_passes_at_tt(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    status = loops.main([loops.NETLIST, str(tmp_path / "loops")])
    out = capsys.readouterr().out
    assert status == 0, out
    assert "loop cross-check" not in out
