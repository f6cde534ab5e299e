"""Needs the core drawn and extracted under build/ (make layout extract); fails without them."""

from pathlib import Path

import pytest

from suction_gain.checks import wiring

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


@pytest.fixture(scope="module")
def hand():
    extracted = wiring.read_extracted(BUILD / "extracted" / "pfb_core.spice")
    return wiring.hand_calculation(BUILD / "gds" / "pfb_core.gds",
                                   BUILD / "netlist" / "pfb_core.spice", extracted)


def test_hand_figure_against_magic(hand):
    assert hand.name == wiring.HAND_NET
    assert {layer.layer for layer in hand.layers} >= {"li", "met1", "met2"}
    assert hand.magic_total > 0
    assert hand.agrees, (
        f"{hand.name}: {hand.total:.2f} fF by hand, {hand.magic_total:.2f} fF by Magic")


def test_hand_sum_is_its_parts(hand):
    parts = sum(layer.to_ground + layer.to_well for layer in hand.layers)
    parts += sum(item.area * item.cap / 1000 for item in hand.overlaps)
    assert hand.total == pytest.approx(parts)
    assert set(hand.magic) == {wiring.GROUND, wiring.SUPPLY}
    supplies = sum(item.area * item.cap / 1000 for item in hand.overlaps
                   if item.net in (wiring.GROUND.lower(), wiring.SUPPLY.lower()))
    assert hand.grounded == pytest.approx(parts - sum(
        item.area * item.cap / 1000 for item in hand.overlaps) + supplies)
