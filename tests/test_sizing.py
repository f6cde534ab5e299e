import json
import re
import shutil
from pathlib import Path

import pytest

from suction_gain import cli, sizing
from suction_gain.checks import equation
from suction_gain.sizing import SizingError

SPEC = Path("specs/pfb_ota.toml")
BUILT = Path("build/sizing")
TABLES = Path("build/tables")


@pytest.fixture(scope="module")
def pfb():
    return json.loads((BUILT / "pfb_ota.json").read_text())


@pytest.fixture(scope="module")
def fc():
    return json.loads((BUILT / "fc_ota.json").read_text())


# widths

def test_widths_are_whole_fingers_of_the_tables_width():
    assert sizing.fingers(13.0) == (2.0, 6)
    assert sizing.fingers(13.1) == (2.0, 7)
    assert sizing.fingers(0.3) == (2.0, 1)


@pytest.mark.parametrize("width", [0.0, -2.0, float("nan")])
def test_impossible_width_fails(width):
    with pytest.raises(SizingError, match="cannot be drawn"):
        sizing.fingers(width)


# trim range

CROSSINGS = {"tt": 45.0, "ss_hot": 60.0, "ff_cold": 40.0}


def test_trim_just_inside_fits():
    ends = sizing.trim_ends(CROSSINGS, 35.0, 35.0, 7, 0.75, 10)
    assert ends["fits"] and not ends["problems"]
    assert ends["room_low_codes"] * ends["lsb_ua"] >= 35.0
    assert ends["room_high_codes"] * ends["lsb_ua"] >= 35.0


def test_trim_just_past_says_so_and_goes_on():
    ends = sizing.trim_ends(CROSSINGS, 35.02, 35.02, 7, 0.75, 10)
    assert not ends["fits"]
    assert "allowance of 35.02 uA" in " ".join(ends["problems"])
    assert ends["lsb_ua"] <= 0.75 and ends["base_units"] >= 1


def test_trim_span_too_wide_for_the_largest_lsb():
    ends = sizing.trim_ends(CROSSINGS, 60.0, 60.0, 7, 0.75, 10)
    assert not ends["fits"]
    assert "coarser than the largest" in ends["problems"][0]
    assert ends["lsb_ua"] == pytest.approx(10 / 14)


def test_trim_low_end_below_one_unit():
    ends = sizing.trim_ends({"cold": 4.0, "hot": 11.0}, 12.0, 12.0, 7, 0.75, 10)
    assert not ends["fits"] and ends["base_units"] == 1
    assert "low end leaves" in ends["problems"][0]
    assert ends["iadj_max_ua"] >= 23.0


@pytest.mark.parametrize("order", [("ff_cold", "tt", "ss_hot"), ("ss_hot", "tt", "ff_cold")])
def test_trim_ends_take_the_least_and_greatest_crossing_in_any_order(order):
    ends = sizing.trim_ends({name: CROSSINGS[name] for name in order}, 12.0, 12.0, 7, 0.75, 10)
    assert (40.0 / ends["lsb_ua"] - ends["base_units"]) == pytest.approx(ends["room_low_codes"])
    assert ends["base_units"] + 127 - 60.0 / ends["lsb_ua"] == pytest.approx(
        ends["room_high_codes"])


@pytest.mark.parametrize("low, high", [(12.0, 20.0), (20.0, 12.0)])
def test_each_end_keeps_its_own_allowance(low, high):
    ends = sizing.trim_ends(CROSSINGS, low, high, 7, 0.75, 10)
    assert ends["fits"]
    assert ends["room_low_codes"] * ends["lsb_ua"] >= low
    assert ends["room_high_codes"] * ends["lsb_ua"] >= high


@pytest.mark.parametrize("crossings", [{}, {"tt": float("nan")}, {"tt": -3.0}])
def test_trim_with_garbled_crossings_fails(crossings):
    with pytest.raises(SizingError):
        sizing.trim_ends(crossings, 12.0, 12.0, 7, 0.75, 10)


# second pass of the trim ends, from measured crossings

MEASURED = {"run": "a test case", "low_corner": "ss_cold", "low_crossing_ua": 40.0,
            "low_allowance_ua": 30.0, "high_corner": "ff_hot", "high_crossing_ua": 60.0,
            "high_allowance_ua": 34.9, "level_spread_ua": 1.0}


def spec_with_measured(folder, **changes):
    """The default spec with a [trim.measured] of our own; None drops a key."""
    text = SPEC.read_text()
    if "[trim.measured]" in text:
        head, tail = text.split("[trim.measured]", 1)
        rest = tail.split("\n[", 1)
        text = head + ("[" + rest[1] if len(rest) > 1 else "")
    values = dict(MEASURED, **changes)
    lines = ["", "[trim.measured]"]
    for key, value in values.items():
        if value is not None:
            lines.append(f"{key} = " + (f'"{value}"' if isinstance(value, str) else f"{value!r}"))
    return write_spec(folder, text + "\n".join(lines) + "\n")


def second_pass(folder, **changes):
    spec = sizing.load_spec(spec_with_measured(folder, **changes))
    ends = sizing.place_trim(spec, {"tt": 5e-6})
    return spec, ends, "\n".join(sizing.trim_lines(spec, ends))


def test_second_pass_just_inside_fits(tmp_path):
    # LSB 10/14 uA: the base may lie at 10 units at most, and 60 + 34.9 uA needs 9.9 and 4 codes
    spec, ends, text = second_pass(tmp_path)
    assert ends["pass"] == "second" and ends["fits"], ends["problems"]
    assert ends["lsb_ua"] == pytest.approx(10 / 14) and ends["base_units"] == 10
    assert "second pass, from the crossings measured at ss_cold (40 uA) and ff_hot (60 uA)" in text
    assert "Measured by a test case" in text and "fit in the 128 codes" in text
    assert "do NOT fit" not in text


def test_second_pass_just_too_wide_says_so_and_goes_on(tmp_path):
    spec, ends, text = second_pass(tmp_path, high_allowance_ua=35.1)
    assert not ends["fits"]
    assert "do NOT fit in the 128 codes" in text
    assert "against an allowance of 35.1 uA and 4 codes" in text
    assert ends["lsb_ua"] <= 0.75 and ends["base_units"] >= 1


@pytest.mark.parametrize("low, high", [(2.0, 6.0), (6.0, 2.0)])
def test_second_pass_gives_each_end_its_own_allowance(tmp_path, low, high):
    spec, ends, _ = second_pass(tmp_path, low_crossing_ua=8.0, high_crossing_ua=12.0,
                                low_allowance_ua=low, high_allowance_ua=high,
                                level_spread_ua=0.4)
    lsb = ends["lsb_ua"]
    assert ends["fits"], ends["problems"]
    assert ends["room_low_codes"] >= low / lsb + 4 - 1e-9
    assert ends["room_high_codes"] >= high / lsb + 4 - 1e-9
    # the end with the wider spread keeps the more room
    assert (ends["room_low_codes"] > ends["room_high_codes"]) == (low > high)


@pytest.mark.parametrize("low, high", [(2.0, 6.0), (6.0, 2.0)])
def test_spare_codes_are_shared_between_the_ends(low, high):
    # a coarse least LSB leaves far more range than the ends need
    ends = sizing.trim_ends({"cold": 20.0, "hot": 30.0}, low, high, 7, 0.75, 10, lsb_min=0.3,
                            margin_codes=4)
    lsb = ends["lsb_ua"]
    spare_low = ends["room_low_codes"] - low / lsb - 4
    spare_high = ends["room_high_codes"] - high / lsb - 4
    assert ends["fits"] and spare_low > 0 and spare_high > 0
    assert abs(spare_low - spare_high) <= 1.5


def test_base_stays_at_one_unit_when_the_low_end_is_nearest():
    ends = sizing.trim_ends({"cold": 4.0, "hot": 9.0}, 1.0, 4.0, 7, 0.75, 10, lsb_min=0.2,
                            margin_codes=4)
    assert ends["fits"] and ends["base_units"] == 1
    assert ends["room_high_codes"] > ends["room_low_codes"]


def test_second_pass_lsb_spans_the_spread_over_the_swing(tmp_path):
    spec, ends, text = second_pass(tmp_path, low_crossing_ua=8.0, high_crossing_ua=12.0,
                                   low_allowance_ua=2.0, high_allowance_ua=2.0,
                                   level_spread_ua=2.0)
    # the highest candidate lies up to a code under the crossing, so 4 candidates span 3 codes
    assert ends["fits"] and ends["lsb_ua"] >= 2.0 / 3
    assert "at least 2 uA / 3, so that at that spread" in text
    assert "first 4 candidate codes qualify" in text
    assert "down to 20 codes under the crossing" in text
    _, finer, _ = second_pass(tmp_path, low_crossing_ua=8.0, high_crossing_ua=12.0,
                              low_allowance_ua=2.0, high_allowance_ua=2.0, level_spread_ua=0.2)
    assert finer["lsb_ua"] < ends["lsb_ua"]


@pytest.mark.parametrize("change, message", [
    ({"low_allowance_ua": None}, "low_allowance_ua must be a number, not None"),
    ({"high_crossing_ua": "sixty"}, "high_crossing_ua must be a number, not 'sixty'"),
    ({"level_spread_ua": 0.0}, "level_spread_ua must be positive"),
    ({"low_allowance_ua": -1.0}, "low_allowance_ua must not be negative"),
    ({"low_crossing_ua": 70.0}, "the low crossing, 70 uA, lies above the high one"),
    ({"run": ""}, "run must be a name"),
    ({"high_corner": None}, "high_corner must be a name, not None"),
    ({"spread_ua": 1.0}, "unknown key spread_ua"),
])
def test_missing_or_garbled_measured_figure_fails(tmp_path, change, message):
    with pytest.raises(SizingError, match=r"\[trim.measured\]: " + message.replace("(", r"\(")):
        sizing.load_spec(spec_with_measured(tmp_path, **change))


def test_spec_without_measured_ends_takes_the_first_pass(tmp_path):
    text = SPEC.read_text()
    if "[trim.measured]" in text:
        head, tail = text.split("[trim.measured]", 1)
        rest = tail.split("\n[", 1)
        text = head + ("[" + rest[1] if len(rest) > 1 else "")
    spec = sizing.load_spec(write_spec(tmp_path, text))
    ends = sizing.place_trim(spec, {"ss_cold": 40e-6, "ss_hot": 60e-6})
    assert spec["measured"] is None and ends["pass"] == "first"
    assert "first pass, from the predicted crossings" in "\n".join(sizing.trim_lines(spec, ends))


# wiring of the drawn core, measured per finger

WIRING = {"run": "a test case", "x_ff_per_finger": 0.8, "x_coupling_ff_per_finger": 0.05,
          "out_ff_per_finger": 0.7, "y_ff_per_finger": 1.1}


def spec_with_wiring(folder, **changes):
    """The default spec with a [wiring] of our own; None drops a key."""
    text = SPEC.read_text()
    if "\n[wiring]" in text:
        head, tail = text.split("\n[wiring]", 1)
        rest = tail.split("\n[", 1)
        text = head + ("\n[" + rest[1] if len(rest) > 1 else "")
    lines = ["", "[wiring]"]
    for key, value in dict(WIRING, **changes).items():
        if value is not None:
            lines.append(f"{key} = " + (f'"{value}"' if isinstance(value, str) else f"{value!r}"))
    return write_spec(folder, text + "\n".join(lines) + "\n")


def small_design(cross=True):
    devices = {"m1": sizing.Device("m1", "nfet_01v8", 0.5, 2.0, 15),
               "m2": sizing.Device("m2", "pfet_01v8", 0.5, 2.0, 62),
               "m3": sizing.Device("m3", "pfet_01v8", 0.35, 2.0, 20),
               "m4": sizing.Device("m4", "nfet_01v8", 1.0, 2.0, 10),
               "m5": sizing.Device("m5", "nfet_01v8", 2.0, 2.0, 15),
               "m6": sizing.Device("m6", "nfet_01v8", 1.0, 2.0, 1),
               "copy": sizing.Device("copy", "pfet_01v8", 0.5, 2.0, 1)}
    return {"cross": cross, "devices": devices, "copy_width": 62.0,
            "core_wiring": dict(WIRING)}


def test_wiring_counts_the_fingers_on_each_node():
    # X: 15 + 62 + 20, M6's drain and the other M6's gate, 31 copy fingers
    assert sizing.fingers_on(small_design()) == {"x": 130, "out": 30, "y": 25}
    assert sizing.fingers_on(small_design(cross=False))["x"] == 97


def test_wiring_counts_the_coupling_twice():
    found = sizing.wiring(small_design())
    assert found["x"] == pytest.approx(130 * 0.8e-15)
    assert found["x_coupling"] == pytest.approx(2 * 130 * 0.05e-15)
    assert found["out"] == pytest.approx(30 * 0.7e-15)
    assert found["y"] == pytest.approx(25 * 1.1e-15)


def test_no_measured_wiring_counts_none():
    design = small_design()
    design["core_wiring"] = None
    assert set(sizing.wiring(design).values()) == {0.0}


def test_measured_wiring_is_read(tmp_path):
    spec = sizing.load_spec(spec_with_wiring(tmp_path))
    assert spec["core_wiring"] == WIRING


@pytest.mark.parametrize("change, message", [
    ({"x_ff_per_finger": None}, "x_ff_per_finger must be a number, not None"),
    ({"y_ff_per_finger": "one"}, "y_ff_per_finger must be a number, not 'one'"),
    ({"out_ff_per_finger": -0.1}, "out_ff_per_finger must not be negative"),
    ({"run": ""}, "run must name the run"),
    ({"z_ff_per_finger": 1.0}, "unknown key z_ff_per_finger"),
])
def test_missing_or_garbled_wiring_fails(tmp_path, change, message):
    with pytest.raises(SizingError, match=r"\[wiring\]: " + message):
        sizing.load_spec(spec_with_wiring(tmp_path, **change))


# VCM window and headroom

def test_vcm_window_picks_the_most_headroom():
    rows = {0.95: {"tail": 0.02, "m3": 0.12}, 0.97: {"tail": 0.06, "m3": 0.08},
            1.00: {"tail": 0.10, "m3": 0.03}}
    assert sizing.vcm_window(rows, 0.95, 1.10)[0] == 0.97
    reversed_rows = dict(reversed(list(rows.items())))
    assert sizing.vcm_window(reversed_rows, 0.95, 1.10)[0] == 0.97


def test_vcm_window_breaks_ties_on_the_next_row():
    rows = {0.95: {"m2": 0.05, "tail": 0.06, "m3": 0.12},
            0.97: {"m2": 0.05, "tail": 0.08, "m3": 0.09}}
    assert sizing.vcm_window(rows, 0.95, 1.10)[0] == 0.97


def test_vcm_window_just_past_is_refused():
    rows = {0.95: {"tail": -0.001, "m3": 0.12}, 1.10: {"tail": 0.10, "m3": -0.001}}
    with pytest.raises(SizingError, match="no VCM between 0.95 and 1.1 V.*1 mV short"):
        sizing.vcm_window(rows, 0.95, 1.10)
    rows[1.0] = {"tail": 0.001, "m3": 0.001}
    assert sizing.vcm_window(rows, 0.95, 1.10)[0] == 1.0


def test_vcm_outside_the_window_is_not_chosen():
    rows = {0.90: {"tail": 0.2}, 1.0: {"tail": 0.1}}
    assert sizing.vcm_window(rows, 0.95, 1.10)[0] == 1.0
    with pytest.raises(SizingError, match="no VCM was evaluated"):
        sizing.vcm_window({0.90: {"tail": 0.2}}, 0.95, 1.10)


def test_sense_tail_just_below_vdsat_is_refused():
    sizing.check_sense_tails({"sense tail, output at 0.750 V (ss_cold)": 0.0005})
    with pytest.raises(SizingError, match="sense tail below its VDSAT.*0.750 V.*refused"):
        sizing.check_sense_tails({"sense tail, output at 0.750 V (ss_cold)": -0.0005,
                                  "sense tail, output at 1.250 V (ss_cold)": 0.3})


def test_device_just_below_vdsat_is_refused():
    sizing.check_headroom({"M3 at the top output (ss_hot)": 0.0})
    with pytest.raises(SizingError, match="M3 at the top output .* below its VDSAT"):
        sizing.check_headroom({"M3 at the top output (ss_hot)": -0.001, "M2 (ss_hot)": 0.05})


# current budget and the worst corner

@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_budget_picks_the_greatest_corner_in_either_order(order):
    currents = {"tt": 299.0, "ss_hot": 305.0}
    assert sizing.check_budget({name: currents[name] for name in order}, 305.0) == "ss_hot"
    with pytest.raises(SizingError, match="305.0 uA at ss_hot exceeds the budget of 304.9"):
        sizing.check_budget({name: currents[name] for name in order}, 304.9)


@pytest.mark.parametrize("largest, expected", [(True, "b"), (False, "a")])
def test_worst_in_either_order(largest, expected):
    assert sizing.worst({"a": 1.0, "b": 2.0}, largest)[0] == expected
    assert sizing.worst({"b": 2.0, "a": 1.0}, largest)[0] == expected


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": None}])
def test_worst_without_finite_values_fails(values):
    with pytest.raises(SizingError):
        sizing.worst(values, True)


@pytest.mark.parametrize("code, expected", [
    (30.5, [30, 29, 28, 27]), (30.0, [29, 28, 27, 26]), (1.2, [1, 0]), (0.0, []),
    (-3.0, []), (140.0, [127, 126, 125, 124])])
def test_candidate_codes_never_wrap(code, expected):
    assert sizing.candidate_codes(code, 4, 127) == expected


def test_spec_and_bench_read_the_same_codes():
    # the sizing predicts the code that loop_gain keeps, so both take the same count and reach
    spec = sizing.load_spec(SPEC)
    deck = (Path(__file__).resolve().parents[1] / "benches" / "loop_gain.sp").read_text()
    assert re.search(r"^let reach = (\d+)$", deck, re.M).group(1) == str(spec["candidate_reach"])
    assert re.search(r"^\s*if qualified ge (\d+)$", deck, re.M).group(1) == str(
        spec["candidate_codes"])


def test_candidate_codes_reach_down_the_count():
    assert sizing.candidate_codes(60.5, 20, 127) == list(range(60, 40, -1))


def crossing_gains(crossings, factor=None):
    """Loop gains per level of a stand-in die: negative under each level's crossing code."""
    factor = factor or {}

    def gains_at(code):
        return {level: -factor.get(code, 1.0) / (1e-5 * (cross - code)) if code < cross
                else 1.0 for level, cross in crossings.items()}
    return gains_at


def test_top_four_qualify_and_no_more_are_read():
    best, tried = sizing.keep_code(range(60, 40, -1), crossing_gains({0: 60.6, 0.5: 60.9}), 4)
    assert list(tried) == [60, 59, 58, 57]
    assert best[0] == 60


def test_top_five_fail_at_one_level_and_the_next_four_qualify():
    best, tried = sizing.keep_code(range(60, 40, -1), crossing_gains({0: 60.5, 0.5: 55.5}), 4)
    assert list(tried) == list(range(60, 51, -1))
    assert best[0] == 55


def test_no_code_qualifies_within_the_reach():
    best, tried = sizing.keep_code(range(60, 40, -1), crossing_gains({0: 60.5, 0.5: 40.5}), 4)
    assert best is None and len(tried) == 20


@pytest.mark.parametrize("factor, kept", [({58: 6.0}, 58), ({59: 1.5, 57: 2.0}, 60)])
def test_the_greatest_least_gain_is_kept_in_either_order(factor, kept):
    best, _ = sizing.keep_code(range(60, 40, -1),
                               crossing_gains({0: 60.5, 0.5: 60.5}, factor), 4)
    assert best[0] == kept


@pytest.mark.parametrize("line, message", [
    ("candidate_reach = 3", "candidate_reach must be at least candidate_codes"),
    ("candidate_reach = 4", None),
    ("", "candidate_reach must be a number"),
    ('candidate_reach = "deep"', "candidate_reach must be a number")])
def test_reach_under_the_kept_count_or_missing_is_refused(tmp_path, line, message):
    path = spec_with_measured(tmp_path)
    path.write_text(path.read_text().replace("candidate_reach = 20", line))
    if message is None:
        assert sizing.load_spec(path)["candidate_reach"] == 4
        return
    with pytest.raises(SizingError, match=message):
        sizing.load_spec(path)


# design spec

def write_spec(folder, text):
    path = folder / "spec.toml"
    path.write_text(text)
    return path


def test_missing_spec_fails(tmp_path):
    with pytest.raises(SizingError, match="no design spec at"):
        sizing.load_spec(tmp_path / "none.toml")


def test_garbled_spec_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot be read as TOML"):
        sizing.load_spec(write_spec(tmp_path, "cell = \n[load\n"))


def test_spec_without_a_section_fails(tmp_path):
    text = SPEC.read_text().replace("[cmfb]", "[cmfb_old]")
    with pytest.raises(SizingError, match="missing cmfb"):
        sizing.load_spec(write_spec(tmp_path, text))


def test_spec_with_a_word_for_a_number_fails(tmp_path):
    text = SPEC.read_text().replace("cload_pf = 0.5", 'cload_pf = "half"')
    with pytest.raises(SizingError, match="cload_pf must be a number"):
        sizing.load_spec(write_spec(tmp_path, text))


def test_spec_with_an_unknown_device_fails(tmp_path):
    text = SPEC.read_text().replace('device = "nfet_01v8_lvt"', 'device = "nokit_nfet"')
    with pytest.raises(SizingError, match="unknown device 'nokit_nfet'"):
        sizing.load_spec(write_spec(tmp_path, text))


@pytest.mark.parametrize("value, message", [
    ("0.99", "cascode_diode_density must be 1 or more"),
    ('"five"', "cascode_diode_density must be a number"),
    (None, "cascode_diode_density"),
])
def test_spec_with_a_bad_cascode_diode_density_fails(tmp_path, value, message):
    line = "cascode_diode_density = 5\n"
    text = SPEC.read_text()
    assert line in text
    text = text.replace(line, "" if value is None else f"cascode_diode_density = {value}\n")
    with pytest.raises(SizingError, match=message):
        sizing.load_spec(write_spec(tmp_path, text))


def test_default_spec_reads():
    spec = sizing.load_spec(SPEC)
    assert spec["bits"] == 7 and spec["cload"] == pytest.approx(0.5e-12)
    assert spec["allowance_low_ua"] == 12 and spec["allowance_high_ua"] == 12
    assert spec["roles"]["m3"].lengths == (0.35, 0.5)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(SizingError, match="no table manifest"):
        sizing.run(SPEC, tmp_path / "tables", tmp_path / "out")


def test_missing_table_fails(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    shutil.copy(TABLES / "manifest.json", folder)
    for path in TABLES.glob("*.npz"):
        if path.name != "pfet_01v8_tt_27.npz":
            (folder / path.name).symlink_to(path.resolve())
    with pytest.raises(SizingError, match="pfet_01v8_tt_27.npz is missing"):
        sizing.run(SPEC, folder, tmp_path / "out")


def test_other_kit_fails(tmp_path):
    with pytest.raises(SizingError, match="not nokit"):
        sizing.run(SPEC, TABLES, tmp_path / "out", pdk="nokit")


def test_command_line_refusal_is_one_line(tmp_path, capsys):
    assert cli.main(["size", str(tmp_path / "none.toml")]) == 1
    assert capsys.readouterr().err.strip() == f"suction-gain size: no design spec at " \
                                               f"{tmp_path / 'none.toml'}"


# the default sizing, as `make size` wrote it

def test_both_amplifiers_draw_the_same_current(pfb, fc):
    ours = pfb["predictions"]["tt"]["current_ua"]
    theirs = fc["predictions"]["tt"]["current_ua"]
    assert abs(theirs / ours - 1) <= 0.02


def test_vcm_is_inside_its_window(pfb):
    assert 0.95 <= pfb["design"]["vcm"] <= 1.10


def test_every_device_is_whole_fingers(pfb, fc):
    for data in (pfb, fc):
        for device in data["design"]["devices"].values():
            assert device["finger_width"] == 2.0
            assert device["w"] == pytest.approx(device["nf"] * 2.0)


def test_sense_tails_keep_their_vdsat(pfb):
    rows = pfb["sense_tails_mv"]
    assert any("0.750 V (ss_cold)" in label for label in rows)
    assert any("1.250 V (ss_hot)" in label for label in rows)
    assert min(rows.values()) >= 0


def test_headroom_at_the_swing_ends_by_hand(pfb):
    # M3 at the top output: VX - (VCM + 0.25) - VDSAT, with VX = VDD - VSD2
    design = pfb["design"]
    for name, result in pfb["predictions"].items():
        top = result["headroom_mv"]["M3 at the top output"] / 1000
        vx = result["vdd"] - design["vsd2"]
        assert vx == pytest.approx(result["vx"], abs=1e-9)
        assert 0 < top < vx - design["vcm"] - 0.25


def test_trim_codes_stay_inside_the_range(pfb):
    for result in pfb["predictions"].values():
        assert 0 <= result["trim_code"] <= 127
        assert result["trim_code"] < result["crossing_code"]


def test_report_names_both_amplifiers_and_the_trim_fit():
    text = (BUILT / "report.txt").read_text()
    assert "pfb_ota" in text and "fc_ota" in text
    assert "fit in the 128 codes" in text


# the equation test against ngspice

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return equation.run(BUILT / "pfb_ota.json", tmp_path_factory.mktemp("equation"))


def test_core_agrees_with_simulation(simulated):
    assert abs(simulated["error_db"]) <= equation.LIMIT_DB


def test_flipped_gm6_would_move_the_gain(simulated):
    assert simulated["gap_db"] >= equation.GAP_DB


def test_predicted_crossing_against_simulation_in_codes(simulated):
    assert simulated["crossing_simulated"] is not None
    assert abs(simulated["crossing_predicted"] - simulated["crossing_simulated"]) \
        <= equation.CROSSING_CODES


def equation_result(simulated, predicted):
    return {"code": 20, "simulated_db": 90.0, "core_db": 90.5, "error_db": 0.5,
            "flipped_db": 70.0, "gap_db": 20.0, "crossing_simulated": simulated,
            "crossing_predicted": predicted, "gains": {}}


@pytest.mark.parametrize("simulated, predicted, status", [
    (30.0, 18.0, 1), (30.0, 27.99, 1), (30.0, 28.01, 0), (30.0, 31.99, 0), (30.0, 32.01, 1),
    (None, 30.0, 1)])
def test_equation_check_judges_the_crossing(monkeypatch, capsys, simulated, predicted, status):
    monkeypatch.setattr(equation, "run",
                        lambda *args: equation_result(simulated, predicted))
    assert equation.main(["sizing.json", "folder"]) == status
    if status and simulated is not None:
        assert "codes from the simulated one, more than 2" in capsys.readouterr().out


def test_equation_test_on_a_garbled_sizing_fails(tmp_path):
    path = tmp_path / "pfb_ota.json"
    path.write_text('{"design": {}}')
    with pytest.raises(equation.EquationError, match="not a pfb_ota sizing"):
        equation.run(path, tmp_path / "run")
    with pytest.raises(equation.EquationError, match="no sizing at"):
        equation.run(tmp_path / "none.json", tmp_path / "run")


# predicted rows against the specification

ROWS = [{"name": "ugf", "figure": "loop_gain.ugf_mhz", "min": 100},
        {"name": "supply_current", "figure": "loop_gain.idd_ua", "max": 1000},
        {"name": "trim_range", "figure": "trim_sweep.margin_codes", "min": 4},
        {"name": "mc", "figure": "loop_gain.gain_min_db", "min": 70, "samples": 30},
        {"name": "overshoot", "figure": "unity_step.overshoot_pct", "max": 10}]


def predictions(order):
    values = {"tt": {"ugf_mhz": 150.0, "current_ua": 1000.0, "crossing_code": 30.0},
              "ss_hot": {"ugf_mhz": 99.9, "current_ua": 1000.1, "crossing_code": 123.5}}
    return {name: values[name] for name in order}


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_predicted_rows_take_the_worst_corner_in_either_order(order):
    found = {row[0]: row[1:5] for row in sizing.predicted_rows(ROWS, predictions(order))}
    assert found["ugf"] == (100.0, "ss_hot", 99.9, False)
    assert found["supply_current"] == (1000.0, "ss_hot", 1000.1, False)
    assert found["trim_range"] == (4.0, "ss_hot", 3.5, False)
    assert set(found) == {"ugf", "supply_current", "trim_range"}


def test_predicted_rows_just_inside_are_met():
    values = {"tt": {"ugf_mhz": 100.0, "current_ua": 1000.0, "crossing_code": 4.0}}
    assert all(row[4] for row in sizing.predicted_rows(ROWS, values))


def test_predicted_row_without_a_code_is_missed():
    rows = [{"name": "dc_gain", "figure": "loop_gain.gain_db", "min": 70}]
    found = sizing.predicted_rows(rows, {"tt": {"gain_db": 95.0}, "ss_hot": {"gain_db": None}})
    assert found[0][2:5] == ("ss_hot", None, False)


def test_limits_without_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("kind = 'analog'\n")
    with pytest.raises(SizingError, match="no specification rows read"):
        sizing.limit_rows(path, "pfb_ota")
