import re
from pathlib import Path

import pytest

from suction_gain import benches

DECK = Path("benches/unity_step.sp")
LOOP_GAIN = Path("benches/loop_gain.sp")
READ = re.compile(r"^read code = (\S+) level = 0 t_dm = (\S+) t_cm = (\S+) icm_off = (\S+)\s*$")
STEP = re.compile(r"^step code = (\S+) overshoot = ")
SHARED = re.compile(r"^(xdut|vvcm|cla|clb|vdp|idp|vdn|idn|vcp|icp|vcn|icn|vtr\d) ")


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unity_step_tt")
    figures, log = benches.run(DECK, ["build/netlist/pfb_ota.spice"], "tt", folder)
    reads = [float(match.group(1)) for match in map(READ.match, log.splitlines()) if match]
    steps = [float(match.group(1)) for match in map(STEP.match, log.splitlines()) if match]
    return figures, reads, steps


def test_deck_shares_the_loop_gain_circuit():
    ours = DECK.read_text().splitlines()
    theirs = [line for line in LOOP_GAIN.read_text().splitlines() if SHARED.match(line)]
    assert len(theirs) == 19
    for line in theirs:
        assert line in ours, line
    vcm = re.compile(r"^\.param vcm=([0-9.]+)", re.M)
    assert vcm.search(DECK.read_text()).group(1) == vcm.search(LOOP_GAIN.read_text()).group(1)


def test_codes_stay_in_range(tt_run):
    figures, reads, steps = tt_run
    below, above = figures["code_below"], figures["code_above"]
    assert below == int(below) and 0 <= below <= 127
    assert above == min(below + 4, 127)
    assert reads and all(code == int(code) and 0 <= code <= 127 for code in reads)
    assert reads[-1] == above
    assert steps == [below, above]


def test_rules_hold(tt_run):
    figures, _, _ = tt_run
    assert figures["sign_above"] in (1, -1)
    assert figures["settled"] in (0, 1) and figures["settled_rhp"] in (0, 1)
    if figures["sign_above"] == 1:
        assert figures["settled_rhp"] == 0
    offsets = [figures[f"cm_after_{when}_{side}_mv"] for when in ("ramp", "step")
               for side in ("below", "above")]
    if any(abs(offset) > 10 for offset in offsets):
        assert figures["settled"] == 0 and figures["settled_rhp"] == 0
    crossing = figures["crossing_code"]
    assert crossing == -1 or figures["code_below"] <= crossing <= figures["code_below"] + 1


def test_counts_within_limits(tt_run):
    figures, reads, _ = tt_run
    assert 1 <= figures["bisection_reads"] <= 9
    assert figures["reads"] == figures["bisection_reads"] + 1 == len(reads)
    assert figures["transients"] == 2
    assert figures["search_valid"] == 1
