import importlib.util
import math
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "runs" / "schematic.py"
loader = importlib.util.spec_from_file_location("runs_schematic", SOURCE)
schematic = importlib.util.module_from_spec(loader)
loader.loader.exec_module(schematic)

LOG = """Note: Compatibility modes selected: hs a
read code = 26 level = -0.5 t_dm = 53051.7 t_cm = 25.1465 icm_off = 0.00286732
dm_ugf              =  1.814593e+08
trim_code = 26
gain_db = 104.279
search_valid = 1
"""


def write(folder, text, name="run.log"):
    path = folder / name
    path.write_text(text)
    return path


def test_log_figures_and_reads(tmp_path):
    figures, reads = schematic.read_log(write(tmp_path, LOG))
    assert figures["trim_code"] == 26
    assert figures["dm_ugf"] == pytest.approx(1.814593e8)
    assert reads == [{"code": 26, "level": -0.5, "t_dm": 53051.7, "t_cm": 25.1465,
                      "icm_off": 0.00286732}]


def test_missing_figure_fails(tmp_path):
    figures, _ = schematic.read_log(write(tmp_path, LOG))
    with pytest.raises(schematic.ReportError, match="no figure pm_deg"):
        schematic.figure(figures, "pm_deg", "tt/run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(schematic.ReportError, match="is missing"):
        schematic.read_log(tmp_path / "run.log")


@pytest.mark.parametrize("line", ["gain_min_db = 9O.5",
                                  "trim_code = $&trim_code",
                                  "read code = 26 level = 0 t_dm = 1.2e4",
                                  "read code = 26 level = 0 t_dm = x t_cm = 27 icm_off = 0.001"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(schematic.ReportError, match="line 7"):
        schematic.read_log(write(tmp_path, LOG + line + "\n"))


def test_values_missing_place_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nugf,tt,181.5,MHz,schematic\n",
                 "values.csv")
    values = schematic.read_values(path)
    assert schematic.value_at(values, "ugf", "tt", path) == 181.5
    with pytest.raises(schematic.ReportError, match="ugf at ss_hot"):
        schematic.value_at(values, "ugf", "ss_hot", path)


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_worst_picks_the_corner(order):
    figures = {"tt": 94.5, "ss_hot": 88.9, "ff_cold": 100.5}
    values = {corner: figures[corner] for corner in order}
    assert schematic.worst(values, "min") == ("ss_hot", 88.9)
    assert schematic.worst(values, "max") == ("ff_cold", 100.5)


def test_three_sigma_of_a_known_list():
    stats = schematic.spread([24, 25, 28, 30, 33])
    assert stats["count"] == 5
    assert stats["mean"] == pytest.approx(28.0)
    assert stats["sigma"] == pytest.approx(math.sqrt(13.5))
    assert stats["three_sigma"] == pytest.approx(3 * math.sqrt(13.5))


def test_spread_of_one_value_fails():
    with pytest.raises(schematic.ReportError):
        schematic.spread([26])


def test_reason_names_the_right_half_plane_reads():
    reads = [{"code": 0, "level": 0, "t_dm": 1700.0, "t_cm": 5757.0, "icm_off": 0.003},
             {"code": 28, "level": 0, "t_dm": 96511.0, "t_cm": 5762.0, "icm_off": 0.003},
             {"code": 28, "level": 0.5, "t_dm": -21921.0, "t_cm": 5447.0, "icm_off": 0.005},
             {"code": 27, "level": 0.5, "t_dm": 28803.0, "t_cm": 5405.0, "icm_off": 0.005}]
    figures = {"trim_code": -1, "search_valid": 1}
    assert schematic.failure(figures, reads, "run.log") == \
        "right half-plane reads: code 28 at +0.5 V"
    assert schematic.failure({"trim_code": 27, "search_valid": 1}, reads, "run.log") is None


SWEEP_LOG = """Note: Compatibility modes selected: hs a
point code = 26 gain = 196035 pole_hz = 0.9 t_cm = 5700.72 icm_off_mv = 0.335409
point code = 27 gain = -87771.1 pole_hz = -2.0 t_cm = 5682.24 icm_off_mv = 0.333151
crossing_code = 26.3093
margin_codes = 26.3093
points = 2
sweep_valid = 1
"""

STEP_LOG = """read code = 26 level = 0 t_dm = 196035 t_cm = 5700.72 icm_off = 0.000335409
dm_peak             =  1.015378e-01 at=  5.002829e-06
step code = 26 overshoot = 1.53832 settled = 1 cm_ramp_mv = 0.3354 cm_step_mv = 0.2739
step code = 30 overshoot = 1.6574 settled = 1 cm_ramp_mv = 0.3354 cm_step_mv = 0.274
crossing_code = 26.3093
code_below = 26
code_above = 30
sign_above = -1
overshoot_pct = 1.53832
reads = 10
"""


def test_sweep_points_and_figures(tmp_path):
    figures, found = schematic.records(write(tmp_path, SWEEP_LOG))
    assert figures["margin_codes"] == pytest.approx(26.3093)
    assert figures["points"] == 2
    assert [point["code"] for point in found["point"]] == [26, 27]
    assert found["point"][1]["gain"] == pytest.approx(-87771.1)
    assert schematic.sweep_log(tmp_path / "run.log")["sweep_valid"] == 1


def test_step_lines_and_figures(tmp_path):
    figures, found = schematic.records(write(tmp_path, STEP_LOG))
    assert figures["sign_above"] == -1
    assert "dm_peak" not in figures
    assert found["step"][1] == {"code": 30, "overshoot": 1.6574, "settled": 1,
                                "cm_ramp_mv": 0.3354, "cm_step_mv": 0.274}
    assert schematic.step_log(tmp_path / "run.log")["code_above"] == 30


@pytest.mark.parametrize("reader", ["sweep_log", "step_log"])
def test_missing_sweep_or_step_log_fails(tmp_path, reader):
    with pytest.raises(schematic.ReportError, match="run.log is missing"):
        getattr(schematic, reader)(tmp_path / "run.log")


def test_sweep_without_margin_fails(tmp_path):
    figures = schematic.sweep_log(write(tmp_path, SWEEP_LOG.replace("margin_codes", "margin")))
    with pytest.raises(schematic.ReportError, match="no figure margin_codes"):
        schematic.figure(figures, "margin_codes", "trim_sweep/tt/run.log")


@pytest.mark.parametrize("name", ["points", "code_above"])
def test_missing_count_or_code_fails(tmp_path, name):
    text = SWEEP_LOG if name == "points" else STEP_LOG
    reader = schematic.sweep_log if name == "points" else schematic.step_log
    with pytest.raises(schematic.ReportError, match=f"no figure {name}"):
        reader(write(tmp_path, text.replace(f"{name} =", f"{name}_gone =")))


def test_missing_point_line_fails(tmp_path):
    text = SWEEP_LOG.replace("point code = 27", "# code = 27")
    with pytest.raises(schematic.ReportError, match="1 point lines but points = 2"):
        schematic.sweep_log(write(tmp_path, text))


def test_step_at_another_code_fails(tmp_path):
    text = STEP_LOG.replace("step code = 30", "step code = 31")
    with pytest.raises(schematic.ReportError, match="stepped codes \\[26, 31\\]"):
        schematic.step_log(write(tmp_path, text))


@pytest.mark.parametrize("line", ["point code = 3 gain = 1.9e3 pole_hz = 9e4 t_cm = 5721.25",
                                  "point code = 3 gain = nan pole_hz = 9e4 t_cm = 5721.25 "
                                  "icm_off_mv = 0.3",
                                  "step code = 30 overshoot = 1.66 settled = 1",
                                  "step code = 30 overshoot = 1,66 settled = 1 cm_ramp_mv = 0.3 "
                                  "cm_step_mv = 0.3",
                                  "margin_codes = 26.3O93"])
def test_garbled_sweep_or_step_line_fails(tmp_path, line):
    with pytest.raises(schematic.ReportError, match="line 8"):
        schematic.records(write(tmp_path, SWEEP_LOG + line + "\n"))


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_worst_trim_margin_and_overshoot(order):
    margins = {"tt": 26.3, "ss_hot": 27.5, "ff_cold": 3.9}
    overshoots = {"tt": 1.54, "ss_hot": 1.65, "ff_cold": 1.49}
    assert schematic.worst({corner: margins[corner] for corner in order}, "min") == \
        ("ff_cold", 3.9)
    assert schematic.worst({corner: overshoots[corner] for corner in order}, "max") == \
        ("ss_hot", 1.65)


@pytest.mark.parametrize("offset, agrees", [(0.999, True), (-0.999, True), (0.0, True),
                                            (1.001, False), (-1.001, False)])
def test_crossings_agree_within_one_code(offset, agrees):
    difference, within = schematic.agreement(26.3093, 26.3093 + offset)
    assert difference == pytest.approx(offset)
    assert within is agrees


def test_no_unity_crossing_does_not_agree():
    assert schematic.agreement(26.3093, -1) == (None, False)


CHECKED = """include = "signoff/ota.limits.toml"

[library]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "pfb_ota"

[[bench]]
name = "loop_gain"
deck = "benches/loop_gain.sp"
"""


def test_config_with_one_of_the_two_benches_fails(tmp_path):
    config = write(tmp_path, CHECKED + """
[[bench]]
name = "trim_sweep"
deck = "benches/trim_sweep.sp"
""", "ota.toml")
    with pytest.raises(schematic.ReportError, match="list both or neither"):
        schematic.setup(config)


NETLIST = "* pfb_ota\n.subckt pfb_ota a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1\n.ends\n"


def checked_tree(tmp_path, monkeypatch, compared=("tt", "ss_hot"), misses=(), simulated=None):
    """A tree with one configuration whose sign-off run simulated the netlist of build/ (or
    simulated, where given), and a report that compared the crossings at compared."""
    config = write(tmp_path, CHECKED, "ota.toml")
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "pfb_ota.spice").write_text(NETLIST)
    used = tmp_path / "build" / "signoff" / "ota" / "netlists"
    used.mkdir(parents=True)
    (used / "pfb_ota.schematic.spice").write_text(simulated or NETLIST)

    def report():
        schematic.CROSSING_MISSES.extend(misses)
        schematic.COMPARED.extend(compared)
        return "report\n"

    monkeypatch.setattr(schematic, "report", report)
    monkeypatch.setattr(schematic, "OUT", tmp_path / "schematic.md")
    monkeypatch.setattr(schematic, "ROOT", tmp_path)
    monkeypatch.setattr(schematic, "CONFIGS", (config.name,))
    monkeypatch.setattr(schematic, "CROSSING_MISSES", [])
    monkeypatch.setattr(schematic, "COMPARED", [])


def check_message():
    """The message that main --check exits with, or None when it passes."""
    try:
        schematic.main(["--check"])
    except SystemExit as error:
        return str(error.code)
    return None


def test_check_passes_when_the_crossings_agree(tmp_path, monkeypatch):
    checked_tree(tmp_path, monkeypatch)
    assert check_message() is None
    assert (tmp_path / "schematic.md").read_text() == "report\n"


def test_check_fails_when_the_crossings_part(tmp_path, monkeypatch):
    checked_tree(tmp_path, monkeypatch, misses=["ss_hot"])
    assert "part by more than 1 code at ss_hot" in (check_message() or "")


def test_check_fails_without_the_simulated_netlist(tmp_path, monkeypatch):
    checked_tree(tmp_path, monkeypatch)
    (tmp_path / "build" / "signoff" / "ota" / "netlists" / "pfb_ota.schematic.spice").unlink()
    assert "is missing" in (check_message() or "")


def test_check_fails_when_no_corner_was_compared(tmp_path, monkeypatch):
    checked_tree(tmp_path, monkeypatch, compared=())
    assert "no corner was compared" in (check_message() or "")


def test_check_fails_when_signoff_simulated_another_netlist(tmp_path, monkeypatch):
    checked_tree(tmp_path, monkeypatch, simulated=NETLIST.replace("w=2", "w=4"))
    assert "simulated another netlist" in (check_message() or "")


# the project's trim-margin row

SEARCH_LOG = """search code = 0 t_dm = 1391.22 inv_dm = 0.000718796 t_cm = 5173.61 icm_off = 0.00038
search code = 127 t_dm = -987.327 inv_dm = -0.00101284 t_cm = 5145.96 icm_off = 0.00038
crossing_code = {code}
margin_codes = {margin}
reads = 2
search_valid = 1
"""
ROW = {"name": "mc_trim_margin", "figure": "trim_search.margin_codes", "min": 4, "samples": 2,
       "corners": ["ss_hot", "ff_cold"]}


def margin_run(tmp_path, margins, measured=True):
    """A sign-off folder with trim_search samples and trim_sweep nominal logs, and the sizing."""
    folder = tmp_path / "spec"
    values = {}
    for corner, per_sample in margins.items():
        sweep = folder / "trim_sweep" / corner
        sweep.mkdir(parents=True)
        write(sweep, SWEEP_LOG)
        for number, margin in per_sample.items():
            sample = folder / "trim_search" / f"{corner}_sample_{number}"
            sample.mkdir(parents=True)
            write(sample, SEARCH_LOG.format(code=margin, margin=margin))
            write(sample, f"* run\n.option seed={number} \n", "run.sp")
            values["mc_trim_margin", f"{corner} sample {number}"] = margin
    spec = tmp_path / "spec.toml"
    spec.write_text("[trim]\nallowance_low_ua = 12\nallowance_high_ua = 12\n" + (
        '[trim.measured]\nrun = "a test case"\nlow_corner = "ss_cold"\nlow_crossing_ua = 3.8\n'
        'low_allowance_ua = 2.5\nhigh_corner = "ff_hot"\nhigh_crossing_ua = 9.1\n'
        'high_allowance_ua = 3.0\nlevel_spread_ua = 0.7\n' if measured else ""))
    sizing = {"spec": str(spec), "design": {"trim": {"lsb_ua": 0.25, "base_units": 1,
                                                     "pass": "second" if measured else "first"}}}
    run = {"config": "signoff/ota.toml", "cell": "pfb_ota", "folder": folder,
           "sizing": tmp_path / "pfb_ota.json"}
    return run, values, folder / "values.csv", sizing


def test_search_log_counts_its_reads(tmp_path):
    figures = schematic.search_log(write(tmp_path, SEARCH_LOG.format(code=26.3, margin=26.3)))
    assert figures["reads"] == 2 and figures["margin_codes"] == pytest.approx(26.3)
    text = SEARCH_LOG.format(code=26.3, margin=26.3).replace("search code = 127", "# 127")
    with pytest.raises(schematic.ReportError, match="1 search lines but reads = 2"):
        schematic.search_log(write(tmp_path, text))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_trim_margin_takes_the_least_sample_in_either_order(tmp_path, order):
    given = {1: 20.5, 2: 4.01}
    margins = {"ss_hot": {number: given[number] for number in order},
               "ff_cold": {1: 30.0, 2: 31.0}}
    run, values, csv_path, sizing = margin_run(tmp_path, margins)
    text = "\n".join(schematic.trim_margin(run, ROW, values, csv_path, sizing))
    assert "| ss_hot | 2 | 4.01 (sample 2, seed 2) |" in text
    assert "Every sample at every corner meets the row." in text
    assert "low end at ss_cold (3.8 uA, allowance 2.5 uA)" in text


def test_trim_margin_lists_a_sample_just_under_the_row(tmp_path):
    margins = {"ss_hot": {1: 20.5, 2: 3.99}, "ff_cold": {1: 30.0, 2: 31.0}}
    run, values, csv_path, sizing = margin_run(tmp_path, margins, measured=False)
    text = "\n".join(schematic.trim_margin(run, ROW, values, csv_path, sizing))
    assert "1 samples miss the row" in text and "| ss_hot | 2 | 2 | 3.99 |" in text
    assert "second pass" not in text


def test_trim_margin_without_a_corner_fails(tmp_path):
    run, values, csv_path, sizing = margin_run(tmp_path, {"ss_hot": {1: 20.5, 2: 19.0}})
    with pytest.raises(schematic.ReportError, match="the row names \\['ff_cold', 'ss_hot'\\]"):
        schematic.trim_margin(run, ROW, values, csv_path, sizing)


def test_trim_margin_with_a_missing_sample_fails(tmp_path):
    margins = {"ss_hot": {1: 20.5}, "ff_cold": {1: 30.0, 2: 31.0}}
    run, values, csv_path, sizing = margin_run(tmp_path, margins)
    with pytest.raises(schematic.ReportError, match="samples \\[1\\] of mc_trim_margin at ss_hot"):
        schematic.trim_margin(run, ROW, values, csv_path, sizing)


def test_second_pass_without_its_figures_fails(tmp_path):
    margins = {"ss_hot": {1: 20.5, 2: 19.0}, "ff_cold": {1: 30.0, 2: 31.0}}
    run, values, csv_path, sizing = margin_run(tmp_path, margins, measured=False)
    sizing["design"]["trim"]["pass"] = "second"
    with pytest.raises(schematic.ReportError, match="no trim allowance or LSB"):
        schematic.trim_margin(run, ROW, values, csv_path, sizing)


CONFIG_WITH_A_BLOCK = """include = "signoff/ota.limits.toml"

[library]
cells = ["pfb_core"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "pfb_ota"
layout = ""

[[cell]]
name = "pfb_core"
extracted = "build/merged/pfb_core.spice"

[[bench]]
name = "loop_gain"
deck = "benches/loop_gain.sp"
"""


def test_block_with_its_own_extraction_is_not_the_amplifier(tmp_path):
    config = write(tmp_path, CONFIG_WITH_A_BLOCK, "ota.toml")
    assert schematic.setup(config)["cell"] == "pfb_ota"


def test_two_amplifiers_fail(tmp_path):
    text = CONFIG_WITH_A_BLOCK.replace('extracted = "build/merged/pfb_core.spice"\n', "")
    config = write(tmp_path, text, "ota.toml")
    with pytest.raises(schematic.ReportError, match="expected one cell"):
        schematic.setup(config)


def test_no_predicted_code_is_none(tmp_path):
    predictions = {"ss_hot": {"gain_db": None, "trim_code": -1}}
    assert schematic.prediction(predictions, "ss_hot", "gain_db", tmp_path / "p.json") is None
    assert schematic.prediction(predictions, "ss_hot", "trim_code", tmp_path / "p.json") == -1.0
    with pytest.raises(schematic.ReportError, match="no prediction ugf_mhz"):
        schematic.prediction(predictions, "ss_hot", "ugf_mhz", tmp_path / "p.json")
