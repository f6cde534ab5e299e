import math
from dataclasses import replace

import pytest

from suction_gain import core
from suction_gain.core import CoreError, HalfCircuit, Side
from suction_gain.sizing import flipped

# conductances near the default sizing at tt, in siemens
NEAR = dict(gm1=6.5e-4, go1=4e-6, go2=35e-6, go6=1e-7, gm6=20e-6, gm3=7.2e-4, go3=8e-6,
            gm4=7.1e-4, go4=4.4e-6, go5=8e-6)


def circuit(**changes):
    return HalfCircuit(**{**NEAR, **changes})


# low-frequency gain

def test_short_form_by_hand():
    c = circuit()
    hand = -6.5e-4 * 7.2e-4 / (8e-6 * (4e-6 + 35e-6 + 8e-6 - 20e-6))
    assert core.gain_short(c) == pytest.approx(hand, rel=1e-12)


def test_full_form_by_hand():
    c = circuit()
    lower = 4.4e-6 * 8e-6 / (8e-6 + 7.1e-4 + 4.4e-6)
    folding = 4e-6 + 35e-6 + 1e-7 - 20e-6
    hand = -6.5e-4 * (7.2e-4 + 8e-6) / (folding * (lower + 8e-6) + lower * (7.2e-4 + 8e-6))
    assert core.gain_full(c) == pytest.approx(hand, rel=1e-12)


def test_full_form_agrees_with_the_nodal_solution_at_low_frequency():
    c = circuit(cx=2e-13, cout=6.5e-13, cy=1.5e-13)
    assert core.response(c, 1e-3)[0].real == pytest.approx(core.gain_full(c), rel=1e-9)


def test_both_halves_together_agree_with_the_half_circuit_when_balanced():
    side = Side(**NEAR)
    assert core.two_sided(side, side, go0=2e-5, go_dac=1e-7, gcm=1e-3) == pytest.approx(
        core.gain_full(circuit()), rel=1e-9)


def test_unequal_halves_give_a_gain_between_the_two_halves():
    low = Side(**{**NEAR, "go3": 8e-6})
    high = Side(**{**NEAR, "go3": 16e-6})
    mixed = abs(core.two_sided(low, high, 2e-5, 1e-7, 1e-3))
    assert abs(core.gain_full(circuit(go3=16e-6))) < mixed < abs(core.gain_full(circuit()))
    assert mixed == pytest.approx(abs(core.two_sided(high, low, 2e-5, 1e-7, 1e-3)), rel=1e-9)


# the crossing

def test_crossing_lies_past_go1_go2_go6():
    c = circuit()
    assert core.crossing_gm6(c) > c.go1 + c.go2 + c.go6
    extra = core.crossing_gm6(c) - (c.go1 + c.go2 + c.go6)
    lower = core.lower_conductance(c)
    assert extra == pytest.approx(lower * (c.gm3 + c.go3) / (lower + c.go3), rel=1e-12)


def test_denominator_changes_sign_at_the_crossing():
    c = circuit()
    at = core.crossing_gm6(c)
    assert core.denominator(replace(c, gm6=at)) == pytest.approx(0, abs=1e-18)
    assert core.in_left_half_plane(replace(c, gm6=at * 0.999))
    assert not core.in_left_half_plane(replace(c, gm6=at * 1.001))
    assert core.gain_full(replace(c, gm6=at * 1.001)) > 0


def test_go1_go2_go6_alone_is_still_in_the_left_half_plane():
    c = circuit()
    assert core.in_left_half_plane(replace(c, gm6=c.go1 + c.go2 + c.go6))


def test_flipped_sign_lowers_the_gain():
    c = circuit()
    assert abs(core.gain_full(flipped(c))) < abs(core.gain_full(c))
    hand = -6.5e-4 * (7.2e-4 + 8e-6) / (
        (4e-6 + 35e-6 + 1e-7 + 20e-6) * (core.lower_conductance(c) + 8e-6)
        + core.lower_conductance(c) * (7.2e-4 + 8e-6))
    assert core.gain_full(flipped(c)) == pytest.approx(hand, rel=1e-12)


# UGF and phase margin

def test_one_pole_ugf_by_hand():
    # folding and lower poles far away: UGF is gm1 / (2 pi Cout), less the share of the signal
    # current that stays in the folding node's own conductance, and the margin near 90 degrees
    c = circuit(cx=1e-17, cout=6e-13, cy=1e-17)
    ugf, margin = core.unity_crossing(c)
    share = (7.2e-4 + 8e-6) / (7.2e-4 + 8e-6 + 4e-6 + 35e-6 + 1e-7 - 20e-6)
    assert ugf == pytest.approx(6.5e-4 * share / (2 * math.pi * 6e-13), rel=0.005)
    assert margin == pytest.approx(90, abs=0.5)


def test_two_pole_margin_by_hand():
    # with the folding pole alone, PM = 90 - atan(UGF / f_fold) for well split poles
    c = circuit(cx=3e-13, cout=6e-13, cy=1e-17)
    ugf, margin = core.unity_crossing(c)
    fold = core.pole_frequency(c.gm3 + c.go1 + c.go2 - c.gm6, c.cx)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ugf / fold)), abs=1.0)
    assert 40 < margin < 80


def test_margin_falls_as_the_folding_node_loads():
    light = core.unity_crossing(circuit(cx=1e-13, cout=6e-13, cy=1e-13))[1]
    heavy = core.unity_crossing(circuit(cx=4e-13, cout=6e-13, cy=1e-13))[1]
    assert heavy < light - 5


def test_loop_without_gain_fails():
    with pytest.raises(CoreError, match="below 1"):
        core.unity_crossing(circuit(gm1=1e-9, cout=6e-13))


def test_loop_gain_sign_follows_the_crossing():
    c = circuit(cx=2e-13, cout=6e-13, cy=1e-13)
    assert core.loop_gain(c, 1.0)[0].real > 0
    past = replace(c, gm6=core.crossing_gm6(c) * 1.01)
    assert core.loop_gain(past, 1.0)[0].real < 0


# garbled inputs

@pytest.mark.parametrize("name, value", [("go2", -1e-6), ("gm1", float("nan")),
                                         ("gm3", 0.0), ("cx", float("inf")), ("go3", "8e-6")])
def test_garbled_values_fail(name, value):
    with pytest.raises(CoreError, match=name):
        circuit(**{name: value})
