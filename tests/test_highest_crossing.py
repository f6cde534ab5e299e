import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from suction_gain import benches
from suction_gain.lookup import Corner

CASE = Path(__file__).resolve().parent / "cases" / "highest_crossing_dies.toml"
# listed misses: the candidates of loop_gain do not reach the first code that holds every level
MISSES = {1051, 1063, 1064, 1065}


def case():
    return tomllib.loads(CASE.read_text())


def point(found):
    return Corner("fs_1v62_m40_rclow", found["process"], float(found["temp"]), float(found["vdd"]),
                  found["res"], found["cap"])


@pytest.fixture(scope="module")
def dies(tmp_path_factory):
    found = case()
    folder = tmp_path_factory.mktemp("highest_crossing")
    where = point(found)

    def run(seed):
        figures, _ = benches.run_at(found["bench"], [found["netlist"]], where,
                                    folder / f"seed_{seed}", seed=seed)
        return seed, figures

    seeds = [die["seed"] for die in found["die"]]
    with ThreadPoolExecutor(max_workers=min(5, os.cpu_count() or 1)) as pool:
        return dict(pool.map(run, seeds))


def test_case_names_the_highest_crossing():
    found = case()
    assert (found["process"], found["vdd"], found["temp"], found["res"], found["cap"]) == (
        "fs", 1.62, -40, "low", "low")
    assert sorted(die["seed"] for die in found["die"]) == [1051, 1052, 1063, 1064, 1065]


@pytest.mark.parametrize("seed", [
    pytest.param(seed, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "the four candidates under the 0 V crossing all cross at an end of the swing")))
    if seed in MISSES else seed for seed in (1051, 1052, 1063, 1064, 1065)])
def test_die_keeps_a_code(dies, seed):
    figures = dies[seed]
    assert figures["search_valid"] == 1
    assert figures["trim_code"] >= 0, f"seed {seed} kept no code"
    assert figures["gain_min_db"] >= case()["least_gain_db"]
