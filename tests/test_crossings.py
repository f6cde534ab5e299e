"""The corner-crossings runner: its points, decks, reading, judging and report, on runs written here."""

import csv
import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
loader = importlib.util.spec_from_file_location("runs_crossings", ROOT / "runs" / "crossings.py")
crossings = importlib.util.module_from_spec(loader)
loader.loader.exec_module(crossings)

POINTS = crossings.points()
NAMES = [corner.name for corner in POINTS]
LSB, BASE = 0.25, 1

GOOD = {"loop_gain": {"trim_code": 20, "gain_db": 100.0, "gain_min_db": 92.0, "ugf_mhz": 170.0,
                      "pm_deg": 68.0, "cm_pm_deg": 70.0, "idd_ua": 370.0,
                      "candidate_codes": 4, "search_valid": 1, "crossed": "none"},
        "trim_search": {"crossing_code": 20.5, "margin_codes": 20.5, "reads": 9,
                        "search_valid": 1},
        "unity_step": {"crossing_code": 20.5, "overshoot_pct": 1.5, "settled": 1,
                       "settled_rhp": 1, "search_valid": 1},
        "loop_gain_fc": {"gain_db": 64.0, "gain_min_db": 63.0, "ugf_mhz": 180.0, "pm_deg": 72.0,
                         "cm_pm_deg": 64.0, "idd_ua": 370.0, "search_valid": 1}}


def found_of(change=None, dies=False):
    """Every nominal run at its good figures, with dies also loop_gain on every seed at every
    point; change(found) may edit them."""
    found = {}
    for bench, name, seed in crossings.nominal_jobs(POINTS):
        found[(bench, name, seed)] = dict(GOOD[bench], error="")
    if dies:
        for name in NAMES:
            for seed in crossings.SEEDS:
                found[("loop_gain", name, seed)] = dict(GOOD["loop_gain"], error="")
    if change:
        change(found)
    return found


def write_csv(path, found):
    rows = []
    for (bench, name, seed), entry in found.items():
        row = dict.fromkeys(crossings.FIELDS, "")
        row.update(bench=bench, corner=name, seed=seed, error=entry.get("error", ""))
        row.update({key: value for key, value in entry.items() if key != "error"})
        rows.append(row)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, crossings.FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def row(name):
    return next(item for item in crossings.all_limits()
                if item.config == "ota" and item.name == name)


# the points and their decks

def test_crossings_leave_out_the_specification_corners():
    spec = crossings.spec_corners()
    names = [corner.name for corner in crossings.crossings(spec)]
    # 5 processes x 2 supplies x 2 temperatures x 3 passive corners, less the four end corners
    # of the specification, and tt at 1.80 V with low and high passives at both ends
    assert len(names) == 60 - 4 + 4
    assert len(set(names)) == len(names)
    assert "ss_1v62_m40_rchigh" not in names and "ff_1v98_125_rclow" not in names
    for name in ("ss_1v98_m40_rchigh", "ff_1v62_125_rclow", "ss_1v62_m40_rclow",
                 "ff_1v98_125_rchigh", "tt_1v80_m40_rclow", "tt_1v80_125_rchigh",
                 "sf_1v62_m40_rcnom", "fs_1v98_125_rcnom"):
        assert name in names


def test_a_crossing_deck_loads_its_own_models(tmp_path):
    by_name = {corner.name: corner for corner in POINTS}
    _, stem, text = crossings.place(("trim_search", "ss_1v98_m40_rclow", 0), by_name)
    assert stem == "trim_search"
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "rescap/res_low__cap_low.spice" in text and "parameters_res_low.spice" in text
    assert ".temp -40" in text and "vdd=1.98" in text
    assert ".option seed" not in text


def test_a_sample_deck_fixes_its_seed():
    by_name = {corner.name: corner for corner in POINTS}
    folder, _, text = crossings.place(("trim_search", "ff_1v62_125_rcnom", 107), by_name)
    assert ".option seed=107" in text and "MC_MM_SWITCH=1" in text
    assert "rescap/res_typical__cap_typical.spice" in text and ".temp 125" in text
    assert folder.name == "seed_107"


# reading

def test_rows_read_back(tmp_path):
    path = write_csv(tmp_path / "runs.csv", found_of())
    found = crossings.read_rows(path, NAMES)
    assert found[("loop_gain", "tt", 0)]["gain_min_db"] == 92.0
    assert found[("trim_search", "fs_1v98_125_rcnom", 0)]["margin_codes"] == 20.5


def test_missing_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="no runs"):
        crossings.read_rows(tmp_path / "runs.csv", NAMES)


def test_missing_nominal_run_fails(tmp_path):
    path = write_csv(tmp_path / "runs.csv",
                     found_of(lambda found: found.pop(("unity_step", "sf_1v62_m40_rclow", 0))))
    with pytest.raises(crossings.CrossingsError, match="lacks 1 nominal runs"):
        crossings.read_rows(path, NAMES)


@pytest.mark.parametrize("value", ["9O.5", "", "nan"])
def test_garbled_figure_fails(tmp_path, value):
    def garble(found):
        found[("loop_gain", "ss_hot", 0)]["ugf_mhz"] = value
    path = write_csv(tmp_path / "runs.csv", found_of(garble))
    with pytest.raises(crossings.CrossingsError, match="ugf_mhz"):
        crossings.read_rows(path, NAMES)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text("bench,corner,seed\nloop_gain,tt,0\n")
    with pytest.raises(crossings.CrossingsError, match="columns"):
        crossings.read_rows(path, NAMES)


def test_unknown_crossing_fails(tmp_path):
    def extra(found):
        found[("loop_gain", "nokit_corner", 0)] = dict(GOOD["loop_gain"], error="")
    path = write_csv(tmp_path / "runs.csv", found_of(extra))
    with pytest.raises(crossings.CrossingsError, match="unknown crossing"):
        crossings.read_rows(path, NAMES)


def test_a_failed_run_keeps_its_error(tmp_path):
    def fail(found):
        found[("loop_gain", "tt", 0)] = {"error": "ngspice failed: timestep too small"}
    found = crossings.read_rows(write_csv(tmp_path / "runs.csv", found_of(fail)), NAMES)
    assert found[("loop_gain", "tt", 0)] == {"error": "ngspice failed: timestep too small"}


def test_a_run_without_a_figure_is_a_failure():
    entry = crossings.row_of(("trim_search", "tt", 0), {"crossing_code": 20.0, "reads": 9,
                                                        "search_valid": 1})
    assert entry["error"] == "printed no margin_codes"


# judging

def verdict(found, name):
    rows = [row(name)]
    return crossings.judge(found, rows, NAMES)[0]


@pytest.mark.parametrize("value, met", [(69.99, False), (70.0, True)])
def test_gain_just_past_its_limit(value, met):
    def set_gain(found):
        found[("loop_gain", "sf_1v98_125_rcnom", 0)]["gain_min_db"] = value
    result = verdict(found_of(set_gain), "gain_over_swing")
    assert (result["missed"] == []) is met
    assert result["worst"] == "sf_1v98_125_rcnom"


@pytest.mark.parametrize("value, met", [(1000.01, False), (1000.0, True)])
def test_current_just_past_its_limit(value, met):
    def set_current(found):
        found[("loop_gain", "ff_1v98_m40_rchigh", 0)]["idd_ua"] = value
    result = verdict(found_of(set_current), "supply_current")
    assert (result["missed"] == []) is met
    assert result["worst"] == "ff_1v98_m40_rchigh"


@pytest.mark.parametrize("value, met", [(3.99, False), (4.0, True)])
def test_trim_margin_just_past_its_limit(value, met):
    def set_margin(found):
        found[("trim_search", "ss_1v98_m40_rchigh", 0)]["margin_codes"] = value
    assert (verdict(found_of(set_margin), "trim_range")["missed"] == []) is met


@pytest.mark.parametrize("first, second", [("ss_1v62_m40_rclow", "ff_1v62_125_rclow"),
                                           ("ff_1v62_125_rclow", "ss_1v62_m40_rclow")])
def test_worst_is_the_least_in_either_order(first, second):
    def set_margins(found):
        found[("loop_gain", first, 0)]["pm_deg"] = 61.0
        found[("loop_gain", second, 0)]["pm_deg"] = 62.0
    assert verdict(found_of(set_margins), "phase_margin")["worst"] == first


@pytest.mark.parametrize("first, second", [("ff_1v98_125_rchigh", "tt_1v80_125_rclow"),
                                           ("tt_1v80_125_rclow", "ff_1v98_125_rchigh")])
def test_worst_current_is_the_greatest_in_either_order(first, second):
    def set_currents(found):
        found[("loop_gain", first, 0)]["idd_ua"] = 390.0
        found[("loop_gain", second, 0)]["idd_ua"] = 380.0
    assert verdict(found_of(set_currents), "supply_current")["worst"] == first


def test_a_failed_run_misses_its_rows():
    def fail(found):
        found[("unity_step", "fs_1v62_m40_rchigh", 0)] = {"error": "ngspice failed"}
    result = verdict(found_of(fail), "unity_settles")
    assert result["missed"] == ["fs_1v62_m40_rchigh"]
    assert result["failed"] == ["fs_1v62_m40_rchigh"]


# mismatch samples

def with_samples(margins):
    """Nominal runs and seeds of trim_search at ss_cold with the given margins by seed."""
    def add(found):
        for seed in crossings.SEEDS:
            margin = margins.get(seed, 12.0)
            found[("trim_search", "ss_cold", seed)] = {
                "error": "", "crossing_code": margin, "margin_codes": margin, "reads": 9,
                "search_valid": 1}
    return found_of(add)


@pytest.mark.parametrize("low, high", [(101, 130), (130, 101)])
def test_least_sample_in_either_order(low, high):
    spreads = crossings.sampled(with_samples({low: 5.0, high: 6.0}), LSB)
    assert spreads["ss_cold"]["least_seed"] == low
    assert spreads["ss_cold"]["least_margin"] == 5.0


def test_sample_spread_matches_a_hand_count():
    # 28 samples at 12 codes and two at 9 and 15: the sample sigma is sqrt(18 / 29)
    spreads = crossings.sampled(with_samples({101: 9.0, 102: 15.0}), LSB)
    sigma = (18 / 29) ** 0.5
    assert spreads["ss_cold"]["mean_code"] == pytest.approx(12.0)
    assert spreads["ss_cold"]["three_sigma_code"] == pytest.approx(3 * sigma)
    assert spreads["ss_cold"]["three_sigma_ua"] == pytest.approx(3 * sigma * LSB)


def test_missing_sample_fails():
    found = with_samples({})
    del found[("trim_search", "ss_cold", 117)]
    with pytest.raises(crossings.CrossingsError, match="seed 117"):
        crossings.sampled(found, LSB)


def test_invalid_sample_is_left_out_and_named():
    found = with_samples({103: 1.0})
    found[("trim_search", "ss_cold", 103)]["search_valid"] = 0
    spreads = crossings.sampled(found, LSB)
    assert spreads["ss_cold"]["invalid"] == [103]
    assert spreads["ss_cold"]["valid"] == 29
    assert spreads["ss_cold"]["least_margin"] == 12.0


ENDS = {"low": ("ss_cold", 3.0, 1.0), "high": ("ff_hot", 9.0, 4.0)}


@pytest.mark.parametrize("low, high", [("ss_1v98_m40_rchigh", "ff_1v62_125_rclow"),
                                       ("ff_1v62_125_rclow", "ss_1v98_m40_rchigh")])
def test_trim_extremes_in_either_order(low, high):
    def set_codes(found):
        found[("trim_search", low, 0)]["crossing_code"] = 10.0
        found[("trim_search", high, 0)]["crossing_code"] = 60.0
    reach = crossings.trim_extremes(found_of(set_codes), NAMES, {}, LSB, BASE)
    assert reach["low"][0] == low and reach["high"][0] == high
    assert reach["low"][1] == pytest.approx(LSB * (BASE + 10.0))
    assert reach["high"][1] == pytest.approx(LSB * (BASE + 60.0))


def test_a_wide_spread_sets_the_low_reach():
    def set_codes(found):
        found[("trim_search", "ss_cold", 0)]["crossing_code"] = 14.0
        found[("trim_search", "ss_1v98_m40_rchigh", 0)]["crossing_code"] = 13.0
    spreads = {"ss_cold": {"three_sigma_ua": 1.0}}
    reach = crossings.trim_extremes(found_of(set_codes), NAMES, spreads, LSB, BASE)
    assert reach["low"][0] == "ss_cold"


# against sign-off

def test_signoff_values_missing_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="no sign-off values"):
        crossings.against_signoff(found_of(), tmp_path / "values.csv")


NETLIST = "* pfb_ota\n.subckt pfb_ota a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n.ends\n"


def netlists(tmp_path, simulated=NETLIST):
    """Our netlist and the one that sign-off simulated."""
    ours, used = tmp_path / "pfb_ota.spice", tmp_path / "pfb_ota.schematic.spice"
    ours.write_text(NETLIST)
    used.write_text(simulated)
    return {"used": used, "netlist": ours}


def test_signoff_values_compared(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nugf,tt,171.5,MHz,schematic\n"
                    "ugf,tt,150.0,MHz,extracted\ntrim_range,tt,20.5,codes,schematic\n")
    compared = crossings.against_signoff(found_of(), path, **netlists(tmp_path))
    assert compared == [("ugf", "tt", 170.0, 171.5)]


def test_signoff_values_of_another_netlist_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nugf,tt,170.0,MHz,schematic\n")
    with pytest.raises(crossings.CrossingsError, match="of another netlist"):
        crossings.against_signoff(found_of(), path,
                                  **netlists(tmp_path, NETLIST.replace("w=2", "w=4")))
    with pytest.raises(crossings.CrossingsError, match="of another netlist"):
        crossings.against_signoff(found_of(), path, used=tmp_path / "none.spice",
                                  netlist=netlists(tmp_path)["netlist"])


def test_signoff_value_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nugf,tt,17l.5,MHz,schematic\n")
    with pytest.raises(crossings.CrossingsError, match="ugf"):
        crossings.against_signoff(found_of(), path, **netlists(tmp_path))


@pytest.mark.parametrize("theirs, parts", [(170.0, False), (170.169, False), (170.171, True),
                                           (169.831, False), (169.829, True)])
def test_figure_parting_from_signoff(theirs, parts):
    gaps = crossings.signoff_gaps([("ugf", "tt", 170.0, theirs)])
    assert bool(gaps) is parts


# exit status of sampled rows

def test_sample_under_the_margin_or_invalid_misses_the_row():
    row_ = next(item for item in crossings.all_limits() if item.name == "mc_trim_margin")
    assert row_.low == 4
    met = {"least_margin": 4.0, "invalid": []}
    assert crossings.sampled_misses({"ss_cold": met}, [row_]) == []
    assert crossings.sampled_misses({"ss_cold": dict(met, least_margin=3.99)}, [row_]) == [row_]
    assert crossings.sampled_misses({"ss_cold": dict(met, invalid=[108])}, [row_]) == [row_]
    # no sample judged at all
    assert crossings.sampled_misses({}, [row_]) == [row_]


def test_resume_runs_a_failed_log_again(tmp_path, monkeypatch):
    by_name = {corner.name: corner for corner in POINTS}
    job = ("trim_search", "tt", 0)
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    folder, stem, text = crossings.place(job, by_name)
    folder.mkdir(parents=True)
    (folder / f"{stem}.sp").write_text(text)
    (folder / f"{stem}.log").write_text("Error: no such vector t_dm\ncrossing_code = 21.5\n")
    assert crossings.finished(folder, stem, text) is None
    (folder / f"{stem}.log").write_text("crossing_code = 21.5\n")
    assert crossings.finished(folder, stem, text) == "crossing_code = 21.5\n"


# the report

def test_report_names_misses_and_worst_points():
    def change(found):
        found[("loop_gain", "ff_1v62_125_rclow", 0)]["cm_pm_deg"] = 44.0
        found[("trim_search", "ss_1v98_m40_rchigh", 0)]["crossing_code"] = 11.0
        found[("trim_search", "ss_1v98_m40_rchigh", 0)]["margin_codes"] = 11.0
        found[("unity_step", "tt", 0)] = {"error": "ngspice failed: no convergence"}
    found = found_of(change, dies=True)
    text = crossings.report(found, "commit 0000000", LSB, BASE, "second", ends=ENDS)
    assert "commit 0000000" in text and "60 crossings" in text
    assert "# Corner crossings on the schematic of commit 0000000" in text
    assert "## Trimmed gain over mismatch at the trim's end points" in text
    assert "| ota:cm_phase_margin | loop_gain | min 45 deg | ff_1v62_125_rclow | 44.00 | -1.00 " \
           "| ff_1v62_125_rclow |" in text
    assert "- unity_step at tt failed: ngspice failed: no convergence" in text
    assert "| ota:unity_settles | unity_step | min 1 |" in text
    assert "lowest reach is 3.000 uA less 0.000 uA at ss_1v98_m40_rchigh" in text


def test_report_gives_an_end_past_the_design_spec():
    # the ends of ENDS reach 3.0 - 1.0 = 2.0 uA and 9.0 + 4.0 = 13.0 uA
    def change(found):
        found[("trim_search", "sf_1v98_m40_rchigh", 0)]["crossing_code"] = 3.0
        found[("trim_search", "ss_1v62_125_rclow", 0)]["crossing_code"] = 60.0
    text = crossings.report(found_of(change, dies=True), "commit 0000000", LSB, BASE, "second", ends=ENDS)
    assert 'low_corner = "sf_1v98_m40_rchigh"' in text and "low_crossing_ua = 1.000" in text
    assert 'high_corner = "ss_1v62_125_rclow"' in text and "high_crossing_ua = 15.250" in text
    assert "The low reach lies 1.000 uA under" in text
    assert "high reach 2.250 uA over" in text


def test_report_gives_no_end_inside_the_design_spec():
    text = crossings.report(found_of(dies=True), "commit 0000000", LSB, BASE, "second", ends=ENDS)
    assert "low_corner" not in text and "high_corner" not in text
    assert "inside the spec's low end" in text
    assert not re.search(r"lies -|reach -", text)


@pytest.mark.parametrize("first, second", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_report_names_the_largest_difference_from_signoff(first, second):
    compared = [("ugf", first, 170.0, 170.5), ("ugf", second, 150.0, 150.1)]
    text = crossings.report(found_of(dies=True), "commit 0000000", LSB, BASE, "second", compared=compared,
                            ends=ENDS)
    assert f"| ugf | 2 | 0.5 | {first} |" in text


def test_report_counts_a_long_list_of_misses():
    def lower(found):
        for name in NAMES[:7]:
            found[("loop_gain", name, 0)]["gain_min_db"] = 85.0
    text = crossings.report(found_of(lower, dies=True), "commit 0000000", LSB, BASE, "second", ends=ENDS)
    assert "| 7 of 67 |" in text


def test_every_point_gets_its_samples():
    jobs = crossings.sampled_jobs(NAMES)
    assert len(jobs) == len(NAMES) * 30
    assert ("trim_search", "sf_1v98_m40_rchigh", 101) in jobs
    assert ("trim_search", "tt", 130) in jobs
    assert {bench for bench, _, _ in jobs} == {"trim_search"}


# loop_gain samples at the trim's end points

def read_line(code, level, t_dm):
    return f"read code = {code} level = {level} t_dm = {t_dm} t_cm = 50 icm_off = 0.001"


def loop_log(reads, bisection, printed=None, codes=None):
    lines = [read_line(*read) for read in reads]
    codes = (len(reads) - bisection) // 5 if codes is None else codes
    lines += [f"bisection_reads = {bisection}", f"candidate_codes = {codes}",
              f"reads = {printed or len(reads)}"]
    return "\n".join(lines) + "\n"


LEVELS = (-0.5, -0.25, 0, 0.25, 0.5)


def candidate_reads(code, crossing_levels=()):
    return [(code, level, -3.0 if level in crossing_levels else 40.0) for level in LEVELS]


def test_crossed_levels_count_codes_per_level_after_the_bisection():
    # a bisection read past the crossing is not counted
    reads = [(0, 0, 500.0), (127, 0, -20.0), (60, 0, 900.0)]
    reads += candidate_reads(60, (0.5, -0.5)) + candidate_reads(59, (0.5,))
    reads += candidate_reads(58)
    log = loop_log(reads, 3)
    figures = crossings.spice.figures(log)
    assert crossings.crossed_levels(log, figures) == "-0.5 V at 1 code, +0.5 V at 2 codes"


def test_crossed_levels_none():
    log = loop_log([(0, 0, 500.0)] + candidate_reads(60), 1)
    assert crossings.crossed_levels(log, crossings.spice.figures(log)) == "none"


@pytest.mark.parametrize("log, message", [
    (loop_log([(0, 0, 500.0)], 1) + "read code = 5 level = 0 t_dm = 1e3\n", "garbled read line"),
    (loop_log([(0, 0, 500.0)], 1, printed=6), "reads = 6 and 1 read lines"),
    (read_line(0, 0, 500.0) + "\ncandidate_codes = 0\nreads = 1\n",
     "printed no bisection_reads"),
    (read_line(0, 0, "1.O") + "\nbisection_reads = 1\ncandidate_codes = 0\nreads = 1\n",
     "not a number"),
    # the bisection's count past the reads would read every candidate as none
    (loop_log(candidate_reads(60, (0.5,)), 9, codes=0), "bisection_reads = 9"),
    (loop_log([(0, 0, 500.0)] + candidate_reads(60, (0.5,)), 1, codes=2),
     "candidate_codes = 2")])
def test_garbled_or_short_loop_gain_log_fails(log, message):
    with pytest.raises(crossings.CrossingsError, match=message):
        crossings.crossed_levels(log, crossings.spice.figures(log))


def test_a_garbled_log_makes_a_failed_run():
    log = "read code = 5 level = 0\nbisection_reads = 1\ncandidate_codes = 0\nreads = 1\n"
    row = crossings.row_of_log(("loop_gain", "tt", 101), log)
    assert "garbled read line" in row["error"]


def test_loop_gain_row_without_crossed_levels_fails(tmp_path):
    def blank(found):
        found[("loop_gain", "tt", 0)]["crossed"] = ""
    path = write_csv(tmp_path / "runs.csv", found_of(blank))
    with pytest.raises(crossings.CrossingsError, match="crossed levels"):
        crossings.read_rows(path, NAMES)


REACH = {"low": ("sf_1v98_m40_rchigh", 3.0, 1.0), "high": ("fs_1v62_m40_rclow", 20.0, 2.0)}
# both ends at one point, where with_dies puts the samples
ONE_END = {"low": REACH["high"], "high": REACH["high"]}


def test_end_jobs_sample_loop_gain_at_both_ends_once_each():
    jobs = crossings.end_jobs(REACH)
    assert len(jobs) == 60 and {bench for bench, _, _ in jobs} == {"loop_gain"}
    assert ("loop_gain", "sf_1v98_m40_rchigh", 101) in jobs
    assert ("loop_gain", "fs_1v62_m40_rclow", 130) in jobs
    same = {"low": REACH["low"], "high": REACH["low"]}
    assert len(crossings.end_jobs(same)) == 30


def with_dies(gains, name="fs_1v62_m40_rclow", change=None):
    """Nominal runs and loop_gain on every seed at name, with the given least gains by seed."""
    def add(found):
        for seed in crossings.SEEDS:
            found[("loop_gain", name, seed)] = dict(GOOD["loop_gain"], error="",
                                                    gain_min_db=gains.get(seed, 80.0))
        if change:
            change(found)
    return found_of(add)


@pytest.mark.parametrize("low, high", [(101, 130), (130, 101)])
def test_least_die_in_either_order(low, high):
    ends = crossings.end_dies(with_dies({low: 71.0, high: 72.0}), ONE_END)
    end = ends["fs_1v62_m40_rclow"]
    assert end["least_seed"] == low and end["least_gain"] == 71.0
    assert end["sides"] == ["low", "high"]


def test_two_end_points_each_need_their_dies():
    with pytest.raises(crossings.CrossingsError, match="sf_1v98_m40_rchigh lacks seeds 101"):
        crossings.end_dies(with_dies({}), REACH)


def test_die_without_a_code_and_failed_die_are_named():
    def change(found):
        found[("loop_gain", "fs_1v62_m40_rclow", 105)].update(trim_code=-1, gain_min_db=0.0,
                                                             gain_db=0.0)
        found[("loop_gain", "fs_1v62_m40_rclow", 106)] = {"error": "ngspice failed"}
    ends = crossings.end_dies(with_dies({}, change=change), ONE_END)
    end = ends["fs_1v62_m40_rclow"]
    assert end["no_code"] == [105] and end["failed"] == [106]
    assert end["least_seed"] == 105


def test_missing_die_fails():
    def drop(found):
        del found[("loop_gain", "fs_1v62_m40_rclow", 117)]
    with pytest.raises(crossings.CrossingsError, match="seed 117 of loop_gain"):
        crossings.end_dies(with_dies({}, change=drop), ONE_END)


@pytest.mark.parametrize("value, text", [
    (69.99, "against the row `mc_trimmed_gain` (min 70 dB) 1 of 30 dies miss it (seed 112)"),
    (70.0, "against the row `mc_trimmed_gain` (min 70 dB) every die meets it")])
def test_die_just_past_the_sampled_gain_row(value, text):
    found = with_dies({112: value})
    ends = crossings.end_dies(found, ONE_END)
    lines = "\n".join(crossings.end_die_lines(ends, crossings.all_limits()))
    assert text in lines
    missed = [row_.name for row_ in crossings.gain_misses(ends, crossings.all_limits())]
    assert missed == (["mc_trimmed_gain"] if value < 70 else [])
    assert f"| fs_1v62_m40_rclow | 112 | 20 | 4 | {value:.2f} | 100.00 | none |" in lines


# the runner's exit status

def fake_runs(change=None):
    """run_jobs as the runner calls it, from good figures; change(job, row) may edit a row."""
    def run_jobs(jobs, by_name, workers, resume, stage=""):
        rows = []
        for job in jobs:
            bench, _, seed = job
            figures = dict(GOOD[bench])
            if bench == "trim_search" and seed:
                figures["margin_codes"] = 12.0
            row = crossings.row_of(job, {k: v for k, v in figures.items() if k != "crossed"},
                                   crossed=figures.get("crossed", ""))
            if change:
                change(job, row)
            rows.append(row)
        return rows, 0
    return run_jobs


@pytest.fixture
def runner(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "CSV_OUT", tmp_path / "crossings.csv")
    monkeypatch.setattr(crossings, "MD_OUT", tmp_path / "crossings.md")
    monkeypatch.setattr(crossings.trim_ends, "commit", lambda: "commit 0000000")
    monkeypatch.setattr(crossings.trim_ends, "dac", lambda: (LSB, BASE, "second"))
    monkeypatch.setattr(crossings, "against_signoff", lambda found: [])
    monkeypatch.setattr(crossings, "design_ends", lambda: ENDS)

    def start(change=None):
        monkeypatch.setattr(crossings, "run_jobs", fake_runs(change))
        return crossings.main([])
    return start


def test_runner_passes_on_good_runs(runner):
    assert runner() == 0


def test_runner_fails_on_a_sample_under_the_margin(runner, capsys):
    def change(job, row):
        if job == ("trim_search", "ss_cold", 107):
            row["margin_codes"] = 3.99
    assert runner(change) == 1
    assert "1 rows are missed" in capsys.readouterr().err


def test_runner_fails_on_a_die_under_the_trimmed_gain(runner, capsys):
    def change(job, row):
        if job[0] == "loop_gain" and job[2] == 112:
            row["gain_min_db"] = 69.99
    assert runner(change) == 1
    assert "1 rows are missed" in capsys.readouterr().err
