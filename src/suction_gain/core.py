"""Small-signal equations of the folded cascode with a cross-coupled pair on its folding nodes.

Conductances are in siemens and capacitances in farads. gm3 and gm4 are the cascodes' gm + gmbs,
because their sources are not at their bulk.
"""

import math
from dataclasses import dataclass, fields, replace

import numpy as np


class CoreError(ValueError):
    pass


@dataclass(frozen=True)
class HalfCircuit:
    gm1: float
    go1: float
    go2: float
    go6: float
    gm6: float
    gm3: float
    go3: float
    gm4: float
    go4: float
    go5: float
    cx: float = 0.0
    cout: float = 0.0
    cy: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise CoreError(f"{item.name} = {value!r} is not a finite, non-negative number")
        for name in ("gm1", "gm3", "gm4", "go3", "go4", "go5"):
            if getattr(self, name) <= 0:
                raise CoreError(f"{name} must be positive")


def cross_conductance(circuit):
    """The conductance that M6 adds to each folding node in differential mode."""
    return circuit.go6 - circuit.gm6


def gain_short(circuit):
    """Av = -gm1 gm3 / (go3 (go1 + go2 + go5 - gm6))."""
    c = circuit
    return -c.gm1 * c.gm3 / (c.go3 * (c.go1 + c.go2 + c.go5 - c.gm6))


def lower_conductance(circuit):
    """Conductance seen looking into the drain of M4, with M5 below it."""
    c = circuit
    return c.go4 * c.go5 / (c.go5 + c.gm4 + c.go4)


def denominator(circuit):
    c = circuit
    folding = c.go1 + c.go2 + cross_conductance(c)
    lower = lower_conductance(c)
    return folding * (lower + c.go3) + lower * (c.gm3 + c.go3)


def gain_full(circuit):
    """Low-frequency gain of the half circuit, from the nodes X, OUT and Y solved exactly."""
    c = circuit
    return -c.gm1 * (c.gm3 + c.go3) / denominator(c)


def crossing_gm6(circuit):
    """The gm6 at which the full denominator is zero, above go1 + go2 + go6."""
    c = circuit
    lower = lower_conductance(c)
    return c.go1 + c.go2 + c.go6 + lower * (c.gm3 + c.go3) / (lower + c.go3)


def gain_db(gain):
    return 20 * math.log10(abs(gain))


def in_left_half_plane(circuit):
    """The dominant pole stays in the left half-plane while the denominator is positive."""
    return denominator(circuit) > 0


# AC response of the half circuit

def response(circuit, frequency):
    """Differential gain at each frequency, from the nodal equations of X, OUT and Y."""
    c = circuit
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    folding = c.go1 + c.go2 + cross_conductance(c)
    result = np.empty(s.shape, dtype=complex)
    for index, point in enumerate(s):
        matrix = np.array([
            [folding + c.gm3 + c.go3 + point * c.cx, -c.go3, 0.0],
            [-(c.gm3 + c.go3), c.go3 + c.go4 + point * c.cout, -(c.gm4 + c.go4)],
            [0.0, -c.go4, c.gm4 + c.go4 + c.go5 + point * c.cy],
        ], dtype=complex)
        drive = np.array([-c.gm1, 0.0, 0.0], dtype=complex)
        result[index] = np.linalg.solve(matrix, drive)[1]
    return result


def loop_gain(circuit, frequency):
    """Loop gain in unity feedback: each output returns to the opposite input."""
    return -response(circuit, frequency)


def unity_crossing(circuit, low=1.0, high=1e11):
    """UGF in Hz and phase margin in degrees of the unity-feedback loop."""
    grid = np.logspace(math.log10(low), math.log10(high), 801)
    values = loop_gain(circuit, grid)
    magnitude = np.abs(values)
    if magnitude[0] <= 1:
        raise CoreError("the loop gain is below 1 at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise CoreError(f"the loop gain stays above 1 up to {high:g} Hz")
    upper = int(below[0])
    f_low, f_high = grid[upper - 1], grid[upper]
    for _ in range(60):
        middle = math.sqrt(f_low * f_high)
        if abs(loop_gain(circuit, middle)[0]) > 1:
            f_low = middle
        else:
            f_high = middle
    ugf = math.sqrt(f_low * f_high)
    sweep = np.append(grid[:upper], ugf)
    phase = np.degrees(np.unwrap(np.angle(loop_gain(circuit, sweep))))
    start = phase[0] - 360 * round(phase[0] / 360)
    return ugf, 180 + phase[-1] - phase[0] + start


def pole_frequency(conductance, capacitance):
    return conductance / (2 * math.pi * capacitance)


def with_gm6(circuit, gm6):
    return replace(circuit, gm6=gm6)


# both halves at once, for the swing ends where the two outputs sit at different levels

@dataclass(frozen=True)
class Side(HalfCircuit):
    """One half of the pair of halves, with the body effect of M1 and M6 on their shared sources."""
    gmbs1: float = 0.0
    gmbs6: float = 0.0


NODES = ("xa", "xb", "oa", "ob", "ya", "yb", "t", "s")


def two_sided(side_a, side_b, go0, go_dac, gcm, frequency=0.0):
    """Differential gain (OUTP - OUTN) / (INP - INN) with the common-mode loop closed.

    go0 and go_dac load the input tail and the cross-coupled pair's source; gcm is the CMFB
    transconductance from the output common mode into each node Y.
    """
    index = {name: position for position, name in enumerate(NODES)}
    s = 2j * math.pi * frequency
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    drive = np.zeros(len(NODES), dtype=complex)

    def conductance(a, b, value):
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p is not None and q is not None:
                matrix[index[p], index[q]] += sign * value

    def current(out_of, into, control, value):
        # value * v(control) flows from node out_of through the device into node into
        for node, sign in ((out_of, 1), (into, -1)):
            if node is not None and control is not None:
                matrix[index[node], index[control]] += sign * value

    for name, side, other, level in (("a", side_a, "b", 0.5), ("b", side_b, "a", -0.5)):
        x, o, y = f"x{name}", f"o{name}", f"y{name}"
        # M1: gate at the input, source on the tail
        drive[index[x]] -= side.gm1 * level
        drive[index["s"]] += side.gm1 * level
        current(x, "s", "s", -(side.gm1 + side.gmbs1))
        conductance(x, "s", side.go1)
        conductance(x, None, side.go2 + s * side.cx)
        # M6: gate on the other folding node, source on T
        current(x, "t", f"x{other}", side.gm6)
        current(x, "t", "t", -(side.gm6 + side.gmbs6))
        conductance(x, "t", side.go6)
        # M3 and M4 with their gates grounded
        current(x, o, x, side.gm3)
        conductance(x, o, side.go3)
        current(o, y, y, -side.gm4)
        conductance(o, y, side.go4)
        conductance(o, None, s * side.cout)
        conductance(y, None, side.go5 + s * side.cy)
        # CMFB share of M5
        current(y, None, "oa", gcm / 2)
        current(y, None, "ob", gcm / 2)
    conductance("s", None, go0)
    # without the pair, T is left floating; tie it so the matrix stays regular
    conductance("t", None, go_dac if go_dac > 0 else 1.0)
    solved = np.linalg.solve(matrix, drive)
    result = solved[index["oa"]] - solved[index["ob"]]
    return result.real if frequency == 0 else result
