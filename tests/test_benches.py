import json
import re
from pathlib import Path

import pytest

from suction_gain import benches

LIMITS = "signoff/ota.limits.toml"


def test_corner_carries_its_resistor_models():
    assert benches.corner("ss_hot").res == "high"
    assert benches.corner("ff_cold").cap == "low"
    assert benches.corner("tt").res is None


def test_models_follow_the_resistor_corner(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    for name in ("continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
                 "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice",
                 "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", "corners/ss.spice",
                 "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
                 "rescap/res_high__cap_high__lin.spice"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    lines = benches.model_lines(library, benches.corner("ss_hot"))
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in lines)
    assert any(line.endswith("parameters_res_high.spice") for line in lines)
    assert ".param MC_MM_SWITCH=0" in lines
    assert not any(line.startswith(".option seed") for line in lines)
    drawn = benches.model_lines(library, benches.corner("ss_hot"), seed=7)
    assert ".param MC_MM_SWITCH=1" in drawn and ".option seed=7" in drawn
    for seed in (0, -3, 2.5, "7", True):
        with pytest.raises(benches.BenchError, match="is not a whole number"):
            benches.model_lines(library, benches.corner("ss_hot"), seed=seed)
    with pytest.raises(benches.BenchError, match="the kit has no"):
        benches.model_lines(library, benches.corner("tt"))


def test_unknown_corner_fails():
    with pytest.raises(benches.BenchError, match="no corner nokit_hot"):
        benches.corner("nokit_hot")


def test_garbled_resistor_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\n'
                      'res = "hot"\ncap = "high"\n')
    with pytest.raises(benches.BenchError, match="has res 'hot'"):
        benches.corner("odd", limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(benches.BenchError, match="no corners read"):
        benches.corner("tt", tmp_path / "none.toml")


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param vcm=0.97\n")
    with pytest.raises(benches.BenchError, match="no title line"):
        benches.deck_body(deck)


def test_benches_run_at_the_sized_vcm():
    for cell, deck in (("pfb_ota", "benches/loop_gain.sp"), ("fc_ota", "benches/loop_gain_fc.sp")):
        sized = json.loads(Path(f"build/sizing/{cell}.json").read_text())["design"]["vcm"]
        match = re.search(r"^\.param vcm=([0-9.]+)", Path(deck).read_text(), re.M)
        assert match, f"{deck} sets no vcm"
        assert float(match.group(1)) == pytest.approx(sized, abs=5e-4), deck
