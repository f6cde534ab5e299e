import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from suction_gain import benches, netlist, spice

CASES = Path(__file__).resolve().parent / "cases"
PFB_OTA = "build/netlist/pfb_ota.spice"
READ = re.compile(r"^read code = (\S+) level = (\S+) t_dm = (\S+) t_cm = (\S+) "
                  r"icm_off = (\S+)\s*$")
TAILS = ("mta1", "mta2", "mtb1", "mtb2", "mua1", "mua2", "mub1", "mub2")


# M6 four times weaker

def narrower(line, scale):
    label, drain, gate, source, body, model, *rest = line.split()
    values = dict(item.split("=") for item in rest)
    fingers = int(values["nf"])
    device = {"device": model.removeprefix(netlist.KIT_PREFIX), "nf": fingers,
              "finger_width": float(values["w"]) / fingers, "l": float(values["l"])}
    kept = fingers * scale
    if kept >= 1 and kept == int(kept):
        device["nf"] = int(kept)
    else:
        # a fraction of a finger cannot be drawn, and a longer gate cuts the current as well
        device["l"] = round(device["l"] / scale, 3)
    return netlist.kit_line(label[1:], drain, gate, source, body, device)


def weakened(case, folder):
    lines = Path(case["netlist"]).read_text().splitlines()
    edited = []
    for line in lines:
        label = line.split()[0] if line.strip() else ""
        edited.append(narrower(line, case["width_scale"]) if label in case["devices"] else line)
    path = folder / Path(case["netlist"]).name
    path.write_text("\n".join(edited) + "\n")
    return path, lines, edited


def reads(log):
    found = []
    for line in log.splitlines():
        match = READ.match(line.strip())
        if match:
            code, level, t_dm, t_cm, icm_off = (float(value) for value in match.groups())
            found.append({"code": code, "level": level, "t_dm": t_dm, "t_cm": t_cm,
                          "icm_off": icm_off})
    return found


@pytest.fixture(scope="module")
def m6_quarter(tmp_path_factory):
    case = tomllib.loads((CASES / "m6_quarter.toml").read_text())
    folder = tmp_path_factory.mktemp("m6_quarter")
    path, _, _ = weakened(case, folder)
    figures, log = benches.run(case["bench"], [path], case["corner"], folder / "run")
    return figures, reads(log)


def test_m6_quarter_edits_only_m6(tmp_path):
    case = tomllib.loads((CASES / "m6_quarter.toml").read_text())
    _, before, after = weakened(case, tmp_path)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert sorted(new.split()[0] for _, new in changed) == sorted(case["devices"])
    for old, new in changed:
        old_values = dict(item.split("=") for item in old.split()[6:])
        new_values = dict(item.split("=") for item in new.split()[6:])
        assert old.split()[:6] == new.split()[:6]
        ratio = (float(new_values["w"]) / float(new_values["l"])) / (
            float(old_values["w"]) / float(old_values["l"]))
        assert ratio == pytest.approx(case["width_scale"])
        assert float(new_values["w"]) / float(new_values["nf"]) == pytest.approx(2.0)


def test_m6_quarter_search_stays_in_range(m6_quarter):
    figures, visited = m6_quarter
    for name in ("trim_code", "bisection_reads", "candidate_codes", "reads", "search_valid"):
        assert name in figures, name
    assert visited
    assert all(0 <= read["code"] <= 127 and read["code"] == int(read["code"])
               for read in visited)
    assert figures["reads"] == len(visited)
    assert figures["reads"] == figures["bisection_reads"] + 5 * figures["candidate_codes"]
    assert figures["search_valid"] == 1


def test_m6_quarter_never_crosses(m6_quarter):
    figures, visited = m6_quarter
    right = sorted({int(read["code"]) for read in visited if not read["t_dm"] > 0})
    assert not right, f"codes in the right half-plane: {right}"
    assert figures["trim_code"] == 127
    assert figures["bisection_reads"] == 2
    assert figures["candidate_codes"] == 4
    assert figures["reads"] == 2 + 4 * 5
    candidates = [int(read["code"]) for read in visited[2:]]
    assert sorted(set(candidates), reverse=True) == [127, 126, 125, 124]


# CMFB sense tails with the outputs forced to the ends of the swing

def tail_margins(figures):
    """VDS over VDSAT in mV of every sense tail, with OUTP high (0) and low (1)."""
    margins = {}
    for side in (0, 1):
        for tail in TAILS:
            vds, vdsat = f"{tail}_vds_{side}", f"{tail}_vdsat_{side}"
            missing = [name for name in (vds, vdsat) if name not in figures]
            assert not missing, f"the sense_tails deck printed no {missing}"
            margins[f"{tail}_{side}"] = 1000 * (figures[vds] - figures[vdsat])
    short = {name: round(value, 1) for name, value in margins.items() if not value > 0}
    assert not short, f"sense tails at or below VDSAT, margin in mV: {short}"
    return margins


@pytest.mark.parametrize("corner", ["ss_cold", "ss_hot"])
def test_sense_tails_keep_headroom(corner, tmp_path):
    figures, _ = benches.run(CASES / "sense_tails.sp", [PFB_OTA], corner, tmp_path)
    margins = tail_margins(figures)
    assert len(margins) == 2 * len(TAILS)


def printed(values):
    log = "\n".join(f"{name} = {value:g}" for name, value in values.items())
    return spice.figures(log)


def test_tail_margins_judge():
    values = {}
    for side in (0, 1):
        for tail in TAILS:
            values[f"{tail}_vds_{side}"] = 0.3
            values[f"{tail}_vdsat_{side}"] = 0.1
    assert tail_margins(printed(values)) == pytest.approx(dict.fromkeys(
        [f"{tail}_{side}" for side in (0, 1) for tail in TAILS], 200.0))

    short = dict(values, mtb1_vds_0=0.0999)
    with pytest.raises(AssertionError, match="mtb1_0"):
        tail_margins(printed(short))

    missing = dict(values)
    del missing["mta2_vdsat_1"]
    with pytest.raises(AssertionError, match="mta2_vdsat_1"):
        tail_margins(printed(missing))


# The kit's corner models move the current per finger with the finger count, which is why every
# mirror is drawn in whole copies of its reference

FINGER_CASE = CASES / "finger_count.sp"


def test_finger_count_matters_off_tt(tmp_path):
    figures = {}
    for corner in ("tt", "sf", "fs"):
        found, _ = benches.run(FINGER_CASE, [], corner, tmp_path / corner)
        figures[corner] = found
    assert abs(figures["tt"]["gain_66_over_8_pct"]) < 0.05
    assert figures["sf"]["gain_66_over_8_pct"] > 0.5
    assert figures["fs"]["gain_66_over_8_pct"] < -0.5
    assert figures["sf"]["gain_66_over_1_pct"] > 5


# trim_sweep: the crossing near the top end, and M6 four times weaker

def shifted(case, amps, folder):
    """A copy of the netlist with a current pushed into the DAC node, which lowers the base."""
    text = Path(case["netlist"]).read_text()
    if ".ends pfb_ota" not in text:
        raise ValueError(f"{case['netlist']} holds no pfb_ota")
    source = f"Ishift VDD {case['node']} dc {amps:.6e}\n"
    path = folder / "pfb_ota.spice"
    path.write_text(text.replace(".ends pfb_ota", source + ".ends pfb_ota"))
    return path


SEARCH = "benches/trim_search.sp"


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """trim_sweep and trim_search on the same netlists: the crossing moved near and past the top
    end, M6 four times weaker, and one mismatch sample of the netlist as built."""
    top = tomllib.loads((CASES / "top_end.toml").read_text())
    quarter = tomllib.loads((CASES / "m6_quarter.toml").read_text())
    sample = tomllib.loads((CASES / "mismatch_sample.toml").read_text())
    folder = tmp_path_factory.mktemp("sweeps")
    netlists = {}
    for name in ("inside", "past", "beyond"):
        (folder / name).mkdir()
        netlists[name] = (shifted(top, top[f"{name}_ua"] * 1e-6, folder / name), top["corner"],
                          None)
    (folder / "quarter").mkdir()
    path, _, _ = weakened(quarter, folder / "quarter")
    netlists["quarter"] = (path, quarter["corner"], None)
    netlists["sample"] = (sample["netlist"], sample["corner"], sample["seed"])
    runs = {}
    for name, (path, corner, seed) in netlists.items():
        runs[name] = ("benches/trim_sweep.sp", path, corner, seed)
        runs[f"{name}_search"] = (SEARCH, path, corner, seed)

    def sweep(name):
        bench, netlist_path, corner, seed = runs[name]
        figures, log = benches.run(bench, [netlist_path], corner, folder / name / "run",
                                   seed=seed)
        return name, figures, log

    with ThreadPoolExecutor(max_workers=min(4, os.cpu_count() or 1)) as pool:
        return {name: (figures, log) for name, figures, log in pool.map(sweep, runs)}


def test_shifted_netlist_adds_one_source(tmp_path):
    case = tomllib.loads((CASES / "top_end.toml").read_text())
    path = shifted(case, 1e-6, tmp_path)
    before = Path(case["netlist"]).read_text().splitlines()
    after = path.read_text().splitlines()
    assert len(after) == len(before) + 1
    assert [line for line in after if line not in before] == ["Ishift VDD t dc 1.000000e-06"]


def test_crossing_just_inside_the_top_margin(sweeps):
    figures, _ = sweeps["inside"]
    assert figures["sweep_valid"] == 1 and figures["points"] == 128
    assert 4 < figures["margin_codes"] < 5
    assert figures["margin_codes"] == pytest.approx(127 - figures["crossing_code"], abs=1e-3)


def test_crossing_just_past_the_top_margin(sweeps):
    figures, _ = sweeps["past"]
    assert figures["sweep_valid"] == 1 and figures["points"] == 128
    assert 3 < figures["margin_codes"] < 4


def test_m6_quarter_sweep_has_no_crossing(sweeps):
    figures, _ = sweeps["quarter"]
    assert figures["sweep_valid"] == 1 and figures["points"] == 128
    assert figures["margin_codes"] < 0


def test_crossing_past_the_top_end_is_extrapolated(sweeps):
    figures, log = sweeps["beyond"]
    gains = [float(value) for value in re.findall(r"^point code = \S+ gain = (\S+)", log, re.M)]
    assert figures["sweep_valid"] == 1 and len(gains) == 128 and all(gain > 0 for gain in gains)
    assert -5 < figures["margin_codes"] < 0
    assert figures["crossing_code"] == pytest.approx(127 - figures["margin_codes"], abs=1e-3)


# trim_search, the bisection of mc_trim_margin, against the whole sweep

@pytest.mark.parametrize("name", ["inside", "past", "beyond", "quarter", "sample"])
def test_search_finds_the_crossing_of_the_sweep(sweeps, name):
    sweep, _ = sweeps[name]
    search, log = sweeps[f"{name}_search"]
    assert search["search_valid"] == 1 and sweep["sweep_valid"] == 1
    assert search["reads"] <= 9
    assert len(re.findall(r"^search code = ", log, re.M)) == search["reads"]
    assert search["crossing_code"] == pytest.approx(sweep["crossing_code"], abs=0.05)
    assert search["margin_codes"] == pytest.approx(sweep["margin_codes"], abs=0.05)


def test_search_margins_either_side_of_the_row(sweeps):
    assert 4 < sweeps["inside_search"][0]["margin_codes"] < 5
    assert 3 < sweeps["past_search"][0]["margin_codes"] < 4
    assert sweeps["beyond_search"][0]["margin_codes"] < 0


def test_mismatch_sample_moves_the_crossing(sweeps):
    # a sample whose crossing lies well away from the nominal one, so that a bench that mixed
    # the common-mode loop into the differential one would part from the search
    case = tomllib.loads((CASES / "mismatch_sample.toml").read_text())
    figures, _ = sweeps["sample"]
    assert abs(figures["crossing_code"] - case["nominal_code"]) > 1
