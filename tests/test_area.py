import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("area", Path(__file__).parents[1] / "doc" / "area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)

DEVICE = "X1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2\n"
RESISTOR = "Xr a b VSS sky130_fd_pr__res_high_po_0p35 l=10\n"


def netlist(core=DEVICE, others=DEVICE):
    text = f".subckt pfb_core a\n{core}.ends pfb_core\n"
    for name in ("pfb_cmfb", "pfb_bias", "pfb_trim"):
        text += f".subckt {name} a\n{others}.ends {name}\n"
    return text


def test_one_device_by_hand():
    found = area.blocks(netlist())["pfb_core"]
    assert found["fingers"] == 2
    assert found["gate"] == pytest.approx(4 * 0.5)
    # two fingers of 0.5 um, each with a 0.28 um strip, on 2 um fingers with 2.6 um across
    assert found["rows"] == pytest.approx(2 * 0.78 * 4.6)


def test_resistor_counts_its_body_only():
    found = area.blocks(netlist(others=RESISTOR))["pfb_bias"]
    assert found["resistor"] == pytest.approx(3.5)
    assert found["gate"] == 0 and found["fingers"] == 0


def test_missing_block_fails():
    text = netlist().replace("pfb_trim", "other_block")
    with pytest.raises(ValueError, match="pfb_trim"):
        area.blocks(text)


def test_device_without_length_fails():
    with pytest.raises(ValueError, match="no l"):
        area.blocks(netlist(core="X1 d g s b sky130_fd_pr__nfet_01v8 w=4 nf=2\n"))
