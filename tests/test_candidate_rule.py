import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from suction_gain import benches, spice

CASES = Path(__file__).resolve().parent / "cases"
RULES = tomllib.loads((CASES / "candidate_rule.toml").read_text())
STUB = (CASES / "candidate_stub.spice").read_text()
DECK = Path("benches/loop_gain.sp")
LEVELS = (-0.5, -0.25, 0.0, 0.25, 0.5)
READ = re.compile(r"^read code = (\S+) level = (\S+) t_dm = (\S+) ")
# stand-in values: a 0.5 mS pair, and a CM loop of 60 dB
GM, GCM, GCO = 0.5e-3, 1e-3, 1e-6


def factor_points(factors):
    points = [(-1, 1.0)]
    for code in sorted(factors):
        value = factors[code]
        points += [(code - 0.4, 1.0), (code - 0.3, value), (code + 0.3, value), (code + 0.4, 1.0)]
    points.append((128, 1.0))
    return ", ".join(f"{x:g}, {y:g}" for x, y in points)


def stub(case):
    factors = {int(code): float(value) for code, value in case.get("factor", {}).items()}
    values = {f"x{index}": f"{crossing:g}" for index, crossing in enumerate(case["crossings"])}
    return STUB.format(factor_points=factor_points(factors), gm=GM, slope=RULES["slope"],
                       gcm=GCM, gco=GCO, **values)


def loop_gain(case, code, level):
    """The stand-in's 1 Hz loop gain, by its formula."""
    crossing = case["crossings"][LEVELS.index(level)]
    factor = float(case.get("factor", {}).get(str(code), 1.0))
    return factor / (RULES["slope"] * (crossing - code))


def run(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pfb_ota.spice").write_text(stub(case))
    text = "\n".join([f"* loop_gain on the {case['name']} stand-in", ".param vdd=1.8 cload=0.5p",
                      f".include {folder / 'pfb_ota.spice'}"]) + "\n" + benches.deck_body(DECK)
    log = spice.run(text, folder / "run", name="loop_gain")
    reads = [(float(code), float(level), float(t_dm))
             for code, level, t_dm in (match.groups() for match in map(READ.match,
                                                                         log.splitlines())
                                       if match)]
    return spice.figures(log), reads


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("candidate_rule")
    with ThreadPoolExecutor(max_workers=min(4, os.cpu_count() or 1)) as pool:
        done = pool.map(lambda case: (case["name"], run(case, folder / case["name"])),
                        RULES["case"])
        return dict(done)


def test_cases_follow_the_bench_reach():
    match = re.search(r"^let reach = (\d+)$", DECK.read_text(), re.M)
    assert match, f"{DECK} sets no reach"
    assert int(match.group(1)) == RULES["reach"]


def test_stand_in_reads_its_formula(runs):
    case = RULES["case"][0]
    _, reads = runs[case["name"]]
    candidates = [read for read in reads if read[1] != 0]
    assert candidates
    for code, level, t_dm in candidates:
        assert t_dm == pytest.approx(loop_gain(case, int(code), level), rel=1e-3)


@pytest.mark.parametrize("case", RULES["case"], ids=[case["name"] for case in RULES["case"]])
def test_candidate_rule(runs, case):
    figures, reads = runs[case["name"]]
    assert figures["search_valid"] == 1
    assert figures["trim_code"] == case["kept"]
    assert figures["candidate_codes"] == case["candidate_codes"]
    assert figures["reads"] == figures["bisection_reads"] + 5 * case["candidate_codes"]
    assert figures["reads"] == len(reads)
    bisection = int(figures["bisection_reads"])
    read_codes = list(dict.fromkeys(int(code) for code, _, _ in reads[bisection:]))
    top = case.get("top", math.ceil(case["crossings"][2]) - 1)
    assert read_codes == list(range(top, top - case["candidate_codes"], -1))
    if case["kept"] < 0:
        assert figures["gain_db"] == 0 and figures["gain_min_db"] == 0
        return
    least = min(loop_gain(case, case["kept"], level) for level in LEVELS)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(least), abs=0.01)
    assert figures["gain_db"] == pytest.approx(
        20 * math.log10(loop_gain(case, case["kept"], 0.0)), abs=0.01)
