from pathlib import Path

import pytest

from suction_gain import cli
from suction_gain.checks import wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "wiring_schematic.spice"
SIZING = CASES / "wiring_sizing.json"
HAND_CALCULATION = wiring.hand_calculation


def report(name, sizing=SIZING):
    return wiring.build(CASES / f"wiring_{name}.spice", SCHEMATIC, sizing)


def run(capsys, name, *extra, gds=("--gds", "pfb_core.gds")):
    code = cli.main(["wiring-report", str(CASES / f"wiring_{name}.spice"), "--schematic",
                     str(SCHEMATIC), "--sizing", str(SIZING), *gds, *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.fixture(autouse=True)
def hand_in_agreement(monkeypatch):
    """The cases here have no layout, so the hand figure stands at Magic's own."""
    monkeypatch.setattr(wiring, "hand_calculation", lambda *args, **kwargs: hand_at(1.0))


# figures

def test_balanced_sides_pass(capsys):
    code, out, _ = run(capsys, "balanced")
    assert code == 0
    assert "wiring report: PASS, 3 pairs" in out
    assert "OUT OF BALANCE" not in out


def test_net_figures_by_hand():
    figures = report("balanced").nets
    xp = figures["XP"]
    assert xp.ground == pytest.approx(10.0)
    assert xp.supply == pytest.approx(40.0)
    assert xp.to_partner == pytest.approx(2.0)
    assert xp.others == pytest.approx({"OUTN": 8.0, "INP": 1.5, "INN": 0.2})
    assert xp.total == pytest.approx(61.7)
    assert figures["XN"].total == pytest.approx(61.8)
    assert figures["OUTP"].total == pytest.approx(16.05)
    assert figures["YN"].total == pytest.approx(22.75)


def test_coupling_counts_twice_in_dm():
    built = report("balanced")
    # XP: (61.7 - 2.0) + 2 x 2.0, XN: (61.8 - 2.0) + 2 x 2.0, YP: (22.75 - 0.25) + 2 x 0.25
    assert built.couplings["XP/XN"] == pytest.approx(2.0)
    assert built.dm_load("XP") == pytest.approx(63.7)
    assert built.dm_load("XN") == pytest.approx(63.8)
    assert built.dm_load("YP") == pytest.approx(23.0)


def test_input_couplings_apart(capsys):
    built = report("balanced")
    assert built.inputs == [("INP", "XP", pytest.approx(1.5)), ("INN", "XN", pytest.approx(1.2))]
    _, out, _ = run(capsys, "balanced")
    assert "INP to XP 1.50 fF, INN to XN 1.20 fF, a difference of 0.30 fF" in out


def test_fingers_from_the_schematic():
    fingers = wiring.read_fingers(SCHEMATIC)
    # xa: m1a 2, m2a_0 3, m2a_1 1 x m=2, m3a 4, m6a 1 (drain), m6b 1 (gate)
    assert fingers["xa"] == 13
    # xb: m1b 2, m2b 5 (on a continuation line), m3b 4, m6a 1, m6b 1
    assert fingers["xb"] == 13
    assert fingers["outp"] == 6
    assert fingers["ya"] == 5
    figures = report("balanced").nets
    assert figures["XP"].fingers == 13
    assert figures["XP"].per_finger == pytest.approx(61.7 / 13)
    assert figures["YP"].per_finger == pytest.approx(22.75 / 5)
    assert figures["XP"].apart_per_finger == pytest.approx((61.7 - 2.0) / 13)


def test_cx_list_every_entry_and_device_part(capsys):
    _, out, _ = run(capsys, "balanced")
    for label in ("M1 drain", "M2 drain", "M3 gate-source", "M6 drain and gate"):
        assert f"| {label} | " in out and out.count(f"| {label} | ") == 1
    for label, value in (("wiring", "50.00"), ("wiring, M2 row", "10.00"),
                         ("XP to XN coupling, twice", "4.00")):
        assert f"| {label} | {value} | wiring |" in out
    # device part 14 + 64 + 61 + 13, the sum with 50 + 10 + 4 of wiring
    assert "| device part | 152.00 |" in out
    assert "| wiring part | 64.00 |" in out
    assert "| sum | 216.00 |" in out
    assert f"| XP | 63.70 | {63.7 / 152:.2f} |" in out


# pairs out of balance, both orders

@pytest.mark.parametrize("name, line", [
    ("xp_larger", "XP/XN out of balance: XP 66.70 fF, XN 61.80 fF, difference 4.90 fF (7.3 %)"),
    ("xn_larger", "XP/XN out of balance: XP 61.70 fF, XN 66.80 fF, difference 5.10 fF (7.6 %)"),
])
def test_unequal_sides_fail(capsys, name, line):
    code, out, _ = run(capsys, name)
    assert code == 1
    assert f"wiring report: {line}" in out.splitlines()
    assert "FAIL, 1 pair(s)" in out


@pytest.mark.parametrize("name, larger", [("xp_larger", 66.7), ("xn_larger", 66.8)])
def test_percent_is_of_the_larger_side(name, larger):
    pair = report(name).pairs[0]
    assert pair.percent == pytest.approx(100 * pair.difference / larger)


# the bounds

@pytest.mark.parametrize("name, difference, percent, balanced", [
    ("bound_2p01ff_4pct", 2.01, 4.0, True),
    ("bound_2p01ff_5p1pct", 2.01, 5.1, False),
    ("bound_1p99ff_10pct", 1.99, 10.0, True),
])
def test_bounds(capsys, name, difference, percent, balanced):
    pair = report(name).pairs[1]
    assert pair.name() == "OUTP/OUTN"
    assert pair.difference == pytest.approx(difference)
    assert pair.percent == pytest.approx(percent, abs=0.005)
    assert pair.balanced is balanced
    code, out, _ = run(capsys, name)
    assert code == (0 if balanced else 1)
    if not balanced:
        assert "OUTP/OUTN out of balance: OUTP 37.40 fF, OUTN 39.41 fF, difference 2.01 fF" in out


def test_bound_values_exactly_on_the_limits_pass():
    first = wiring.NetFigures("A", "a", "B", 40.0, 0, 0, {}, 1)
    second = wiring.NetFigures("B", "b", "A", 38.0, 0, 0, {}, 1)
    assert wiring.PairFigures(first, second).balanced
    assert wiring.PairFigures(second, first).balanced


# unreadable inputs

@pytest.mark.parametrize("name, says", [
    ("missing_net", "YN (yb) is missing from the extracted netlist"),
    ("cw_fields", "capacitor line with 5 fields, expected 4"),
    ("cw_value", "capacitor value '2e-15x' is no number"),
    ("cw_negative", "negative capacitor value"),
    ("no_subckt", "no .subckt pfb_core"),
    ("unparsed", "unparsed line (R0 xa xa.n1 12.5)"),
])
def test_unreadable_extraction_fails(capsys, name, says):
    code, out, err = run(capsys, name)
    assert code == 2
    assert says in err
    assert "PASS" not in out


def test_missing_files_fail(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(wiring, "hand_calculation", HAND_CALCULATION)
    code, _, err = run(capsys, "absent")
    assert code == 2 and "no such extracted netlist" in err
    code, _, err = run(capsys, "balanced", "--schematic", str(tmp_path / "none.spice"))
    assert code == 2 and "no such schematic" in err
    code, _, err = run(capsys, "balanced", "--sizing", str(tmp_path / "none.json"))
    assert code == 2 and "no such sizing" in err
    code, _, err = run(capsys, "balanced", "--gds", str(tmp_path / "none.gds"))
    assert code == 2 and "no such layout" in err


def test_sizing_without_cx_fails(capsys):
    code, _, err = run(capsys, "balanced", "--sizing", str(CASES / "wiring_sizing_no_cx.json"))
    assert code == 2
    assert "no Cx list at tt" in err


def test_net_on_no_capacitor_fails(tmp_path):
    text = (CASES / "wiring_balanced.spice").read_text()
    kept = [line for line in text.splitlines() if not (line.startswith("Cw") and " yb" in line)]
    case = tmp_path / "pfb_core.spice"
    case.write_text("\n".join(kept) + "\n")
    with pytest.raises(wiring.WiringError, match=r"YN \(yb\) is on no wiring capacitor"):
        wiring.build(case, SCHEMATIC, SIZING)


def test_written_report_names_command_and_commit(capsys, tmp_path):
    out = tmp_path / "core_wiring.md"
    code, _, _ = run(capsys, "balanced", "--out", str(out), "--command", "make wiring-report")
    assert code == 0
    first = out.read_text().splitlines()[0]
    assert first.startswith("Generated by `make wiring-report` at commit ")


def test_spice_numbers():
    assert wiring.spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert wiring.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert wiring.spice_number("2MEG") == pytest.approx(2e6)
    for text in ("abc", "1.5e-15x", "nan", "inf", ""):
        with pytest.raises(ValueError):
            wiring.spice_number(text)


# the kit's values

def test_kit_values_are_the_nominal_ones():
    kit = wiring.kit_capacitances(CASES / "wiring_tech.tech")
    assert kit["area"] == {"poly": 106.13, "li": 36.99, "met1": 25.78, "met2": 17.5}
    assert kit["fringe"]["met2"] == 37.76
    assert kit["overlap"][("met2", "met1")] == 133.86


@pytest.mark.parametrize("name, says", [("no_overlap", "no nominal overlap capacitance of allm2"),
                                        ("no_extract", "no extract section")])
def test_kit_values_missing_fail(name, says):
    with pytest.raises(wiring.WiringError, match=says):
        wiring.kit_capacitances(CASES / f"wiring_tech_{name}.tech")


def test_hand_layer_sum():
    # 10 um^2 of met2, 4 of them over a well, with 22 um of edge, 6 of it in the well
    layer = wiring.HandLayer("met2", 12.0, 10.0, 4.0, 22.0, 6.0, 17.5, 37.76)
    assert layer.to_ground == pytest.approx((6.0 * 17.5 + 16.0 * 37.76) / 1000)
    assert layer.to_well == pytest.approx((4.0 * 17.5 + 6.0 * 37.76) / 1000)


def hand_at(ratio):
    """A hand figure of one met2 shape whose ratio to Magic's figure is ratio."""
    layer = wiring.HandLayer("met2", 12.0, 10.0, 4.0, 22.0, 6.0, 17.5, 37.76)
    grounded = layer.to_ground + layer.to_well
    return wiring.Hand(wiring.HAND_NET, wiring.NETS[wiring.HAND_NET],
                       CASES / "wiring_tech.tech", [layer], [], {wiring.GROUND: grounded / ratio})


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_hand_figure_a_factor_of_two_off_fails_the_report(capsys, monkeypatch, ratio):
    monkeypatch.setattr(wiring, "hand_calculation", lambda *args, **kwargs: hand_at(ratio))
    code, out, _ = run(capsys, "balanced")
    assert f"a ratio of {ratio:.2f}" in out
    assert code == 1
    assert "the hand figure of X off" in out.replace(wiring.HAND_NET, "X")


@pytest.mark.parametrize("ratio, agrees", [(0.69, False), (0.71, True), (1.29, True),
                                           (1.31, False)])
def test_hand_figure_just_inside_and_past_the_bound(capsys, monkeypatch, ratio, agrees):
    assert wiring.hand_agrees(ratio) is agrees
    monkeypatch.setattr(wiring, "hand_calculation", lambda *args, **kwargs: hand_at(ratio))
    code, out, _ = run(capsys, "balanced")
    assert hand_at(ratio).ratio == pytest.approx(ratio)
    assert code == (0 if agrees else 1)


def test_report_without_a_layout_fails(capsys):
    code, _, err = run(capsys, "balanced", gds=())
    assert code == 2
    assert "no layout given (--gds)" in err
