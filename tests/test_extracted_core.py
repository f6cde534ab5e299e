"""The extracted-core runs' netlist swap, device count, projection and report, on inputs written here."""

import importlib.util
import json
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "runs" / "extracted_core.py"
loader = importlib.util.spec_from_file_location("runs_extracted_core", SOURCE)
extracted_core = importlib.util.module_from_spec(loader)
loader.loader.exec_module(extracted_core)

TOP = """* top
.subckt pfb_bias VDD VSS
Xmb a b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
.ends pfb_bias
.subckt pfb_core VDD VSS
Xm1a xa INP tail VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15
Xm6a xa xb t VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
.ends pfb_core
.subckt pfb_ota VDD VSS
xcore VDD VSS pfb_core
.ends pfb_ota
"""

MAGIC = """* pfb_core, extracted by Magic
.subckt pfb_core VDD VSS
X0 xa INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X1 tail INP xa VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0 ps=0 w=2 l=2
Cw0 xa VSS 1e-15
.ends pfb_core
"""


def test_swap_takes_the_other_core_and_keeps_the_rest(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(MAGIC)
    text = extracted_core.swapped(TOP, core)
    assert text.count(".subckt pfb_core") == 1
    assert "Cw0 xa VSS" in text and "Xm6a" not in text
    assert "Xmb a b" in text and "xcore VDD VSS pfb_core" in text


def test_swap_without_a_core_fails(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(MAGIC.replace("pfb_core", "other_core"))
    with pytest.raises(extracted_core.RunError, match="no pfb_core subcircuit"):
        extracted_core.swapped(TOP, core)
    with pytest.raises(extracted_core.RunError, match="no pfb_core subcircuit"):
        extracted_core.swapped(TOP.replace("pfb_core", "other"), tmp_path / "core.spice")


def test_devices_and_fingers_are_counted():
    assert extracted_core.devices(TOP) == 3
    assert extracted_core.fingers(TOP) == 2 + 15 + 1
    assert extracted_core.devices(MAGIC) == 3 and extracted_core.fingers(MAGIC) == 3


def test_fit_goes_through_two_points_in_either_order():
    for points in ([(100, 20.0), (500, 100.0)], [(500, 100.0), (100, 20.0)]):
        intercept, slope = extracted_core.fit(points)
        assert slope == pytest.approx(0.2) and intercept == pytest.approx(0.0, abs=1e-9)


def test_fit_on_one_size_fails():
    with pytest.raises(extracted_core.RunError, match="two netlists of different size"):
        extracted_core.fit([(100, 20.0), (100, 30.0)])


def test_check_seconds_are_read(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 1500.5},
                                             "faults": {"seconds": 800}}}))
    assert extracted_core.check_seconds(report, ("spec",)) == 1500.5
    assert extracted_core.check_seconds(report, ("spec", "faults")) == 2300.5


@pytest.mark.parametrize("text", ["{}", "{\"checks\": {\"lvs\": {\"seconds\": 3}}}",
                                  "{\"checks\": {\"spec\": {\"seconds\": \"soon\"}}}", "{garbled"])
def test_report_without_a_time_fails(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(extracted_core.RunError, match="gives no time"):
        extracted_core.check_seconds(report, ("spec",))


def test_missing_report_fails(tmp_path):
    with pytest.raises(extracted_core.RunError, match="gives no time"):
        extracted_core.check_seconds(tmp_path / "none.json", ("spec",))


def row(netlist, corner, pm, ugf, seconds=10.0, devices=100):
    return {"netlist": netlist, "corner": corner, "seconds": seconds, "devices": devices,
            "error": "", "trim_code": 20, "gain_db": 100.0, "gain_min_db": 90.0, "ugf_mhz": ugf,
            "pm_deg": pm, "cm_pm_deg": 70.0, "idd_ua": 400.0}


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_least_margin_in_either_order(tmp_path, monkeypatch, order):
    monkeypatch.setattr(extracted_core, "MD_OUT", tmp_path / "out.md")
    monkeypatch.setattr(extracted_core, "CSV_OUT", tmp_path / "out.csv")
    rows = [row("magic", "ss_cold", 61.5, 170.0), row("magic", "ss_hot", 59.9, 120.0)][::order]
    extracted_core.write(rows, {"magic": (None, 100)}, None, 2)
    text = (tmp_path / "out.md").read_text()
    assert "| magic | 59.90 | ss_hot | 120.0 | ss_hot |" in text


def test_report_shows_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(extracted_core, "MD_OUT", tmp_path / "out.md")
    monkeypatch.setattr(extracted_core, "CSV_OUT", tmp_path / "out.csv")
    failed = dict(row("magic", "tt", 0, 0), error="ngspice failed")
    extracted_core.write([failed], {"magic": (None, 100)}, None, 2)
    text = (tmp_path / "out.md").read_text()
    assert "failed: ngspice failed" in text and "| magic | no run finished" in text


def test_merged_less_magic_in_the_report(tmp_path, monkeypatch):
    monkeypatch.setattr(extracted_core, "MD_OUT", tmp_path / "out.md")
    monkeypatch.setattr(extracted_core, "CSV_OUT", tmp_path / "out.csv")
    rows = [row("magic", "tt", 60.0, 150.0), row("merged", "tt", 60.5, 153.0)]
    extracted_core.write(rows, {"magic": (None, 100), "merged": (None, 60)}, None, 2)
    assert "| tt | +0 | +0.00 | +0.00 | +2.00 | +0.50 | +0.00 | +0.0 |" in (
        tmp_path / "out.md").read_text()


def test_rows_of_an_earlier_start_are_read_back(tmp_path, monkeypatch):
    monkeypatch.setattr(extracted_core, "MD_OUT", tmp_path / "out.md")
    monkeypatch.setattr(extracted_core, "CSV_OUT", tmp_path / "out.csv")
    rows = [dict(row("magic", "tt", 60.0, 150.0), commit="commit abc1234", workers=3),
            dict(row("magic", "ss_hot", 0, 0), error="ngspice failed", commit="commit abc1234",
                 workers=3)]
    extracted_core.write(rows, {"magic": (None, 100)}, None, 8)
    back = extracted_core.read_rows(tmp_path / "out.csv")
    assert back[0]["pm_deg"] == 60.0 and back[0]["devices"] == 100
    assert back[1]["error"] == "ngspice failed" and "pm_deg" not in back[1]
    extracted_core.write(back, {"magic": (None, 100)}, None, 8)
    assert "at commit abc1234, with 3 workers" in (tmp_path / "out.md").read_text()


@pytest.mark.parametrize("text", ["", "netlist,corner\nmagic,tt\n",
                                  None])
def test_garbled_rows_fail(tmp_path, text):
    path = tmp_path / "rows.csv"
    if text is None:
        header = ",".join(extracted_core.FIELDS)
        values = ["magic", "tt", "soon", "100", ""] + ["1"] * len(extracted_core.FIGURES) + [
            "commit abc1234", "3"]
        text = header + "\n" + ",".join(values) + "\n"
    path.write_text(text)
    with pytest.raises(extracted_core.RunError):
        extracted_core.read_rows(path)


def test_missing_rows_fail(tmp_path):
    with pytest.raises(extracted_core.RunError, match="cannot read"):
        extracted_core.read_rows(tmp_path / "none.csv")


@pytest.mark.parametrize("pm, ugf, verdict", [
    (60.0, 100.0, "met"), (59.99, 100.0, "MISSED phase_margin"), (60.0, 99.99, "MISSED ugf"),
    (59.99, 99.99, "MISSED phase_margin and ugf")])
def test_least_figures_just_past_the_rows(pm, ugf, verdict):
    assert extracted_core.rows_verdict(pm, ugf) == verdict


def test_report_marks_a_missed_margin(tmp_path, monkeypatch):
    monkeypatch.setattr(extracted_core, "MD_OUT", tmp_path / "out.md")
    monkeypatch.setattr(extracted_core, "CSV_OUT", tmp_path / "out.csv")
    extracted_core.write([row("magic", "tt", 40.0, 150.0)], {"magic": (None, 100)}, None, 2)
    assert "| magic | 40.00 | tt | 150.0 | tt | MISSED phase_margin |" in (
        tmp_path / "out.md").read_text()


@pytest.mark.parametrize("printed, fails", [
    ({"search_valid": 1, "trim_code": 20}, False), ({"search_valid": 0, "trim_code": 20}, True),
    ({"search_valid": 1, "trim_code": -1}, True), ({"trim_code": 20}, True)])
def test_run_without_a_valid_code_fails(monkeypatch, printed, fails):
    figures = {name: 1.0 for name in extracted_core.FIGURES}
    figures.update(printed)
    monkeypatch.setattr(extracted_core.benches, "run", lambda *args, **kwargs: (figures, ""))
    result = extracted_core.one(("magic", "pfb_ota_magic.spice", 100, "tt"))
    assert bool(result["error"]) is fails
