"""The blocks of the amplifier, drawn from the sizing and the netlist's plan.

pfb_core stacks its groups on one vertical axis, each group in its own ring, the a half of every
differential branch left of the axis and the b half right of it. Nets that join groups run in a met1
channel on each side; every group reaches them on met2, which crosses the rings and the other channel
lines freely. The folding nodes run on a line of their own close beside the rings instead.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from .. import amplifier
from . import primitives as P
from . import rules as R
from .matched import Device, Half, MirrorRow, MirrorSpec, PairSpec, draw_mirror, draw_pair

# half of a group's diffusion may reach this far from the axis before a row is split
HALF_WIDTH = 26000
GROUP_GAP = 2000          # ring to ring; n-wells of two PMOS groups then keep nwell.2a
CHANNEL_MARGIN = 1500     # from the widest group to the first channel line
LINE = R.MET1_VIA_WIDTH
RAIL = 1000
CHANNEL_NETS = ("x", "OUT", "y", "tail", "VDD", "VSS")
# The x line runs beside the rings of the groups it joins, HUG_MARGIN out, rather than out in the
# channel, so that the folding nodes carry short exits.
HUGGING = ("x",)
HUG_MARGIN = 1000
# the groups that the guard-ring check finds in the schematic; M0 and Q are ringed, not matched
MATCHED = ("M1", "M6", "M2", "M3", "M4", "M5")
# the folding nodes set the DM phase margin, so their buses keep a wide space
QUIET = ["xa", "xb"]


class BlockError(RuntimeError):
    pass


def nm(um):
    return int(round(um * 1000))


def load(sizing_path, plan_path):
    try:
        design = json.loads(Path(sizing_path).read_text())["design"]
        plan = json.loads(Path(plan_path).read_text())["plan"]
        design["devices"]["m1"]["nf"], plan["m2"], plan["m0"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BlockError(f"no sizing and plan to draw from ({error})") from None
    return design, plan


def split_rows(gates, length, even=False):
    """The a half's fingers in rows of nearly equal count that keep within HALF_WIDTH; asked for
    even rows, an even total is split into rows of even count."""
    pitch = R.SD_WIDTH + length
    most = max(1, (HALF_WIDTH - R.SD_WIDTH) // pitch - 2)
    step = 2 if even and len(gates) % 2 == 0 and most >= 2 else 1
    units = len(gates) // step
    count = math.ceil(units / (most // step))
    size, extra = divmod(units, count)
    rows, start = [], 0
    for index in range(count):
        stop = start + step * (size + (1 if index < extra else 0))
        rows.append(MirrorRow(length, gates[start:stop]))
        start = stop
    return rows


def core_groups(design, plan, cell):
    """The core's groups from the bottom up: M0, M1, M6, copies, M2, M3, M4, M5."""
    devices = design["devices"]
    pins = list(amplifier.core_pins(design))
    width = nm(devices["m1"]["finger_width"])
    for role, device in devices.items():
        if nm(device["finger_width"]) != width:
            raise BlockError(f"{role} has {device['finger_width']} um fingers, the core draws "
                             f"{width / 1000:g} um")

    def mirror(group, model, rows, a, b, names):
        return draw_mirror(MirrorSpec(f"{cell}_{group}", group, model, width, rows, a, b,
                                      names, pins, QUIET))

    def length(role):
        return nm(devices[role]["l"])

    def model(role):
        return devices[role]["device"]

    if model("share") != model("m5"):
        raise BlockError("the CMFB share of M5 must be the same kind of device as M5")

    # the plan counts every mirror output in fingers of its reference device; rows on X are split
    # in even counts where they can be, so that both ends of a row, and the dummies, sit on the
    # other net
    groups = []
    tail = plan["m0"]
    if tail % 2:
        raise BlockError(f"M0 has {tail} fingers, which do not split over the two halves")
    groups.append(mirror("M0", model("m0"), split_rows(["vb0"] * (tail // 2), length("m0")),
                         Half("tail", "VSS"), Half("tail", "VSS"), ["m0"]))
    groups.append(draw_pair(PairSpec(
        f"{cell}_M1", "M1", model("m1"), int(devices["m1"]["nf"]), width,
        length("m1"), Device("m1a", "xa", "INP", "tail"), Device("m1b", "xb", "INN", "tail"),
        "VSS", ["INP", "INN"], {"xa": "left", "xb": "right", "tail": "both", "INP": "left",
                                "INN": "right"}, QUIET)))
    if design["cross"]:
        groups.append(draw_pair(PairSpec(
            f"{cell}_M6", "M6", model("m6"), int(devices["m6"]["nf"]), width,
            length("m6"), Device("m6a", "xa", "xb", "t"), Device("m6b", "xb", "xa", "t"),
            "VSS", ["t"], {"xa": "left", "xb": "right", "t": "left"}, QUIET)))
        first = int(design["copy_from_bit"])
        gates = []
        for bit in range(first, int(design["trim"]["bits"])):
            gates += [f"gq{bit}"] * 2 ** (bit - first)
        gates += ["vbq"] * int(design["copy_base_units"])
        groups.append(mirror("Q", model("copy"), split_rows(gates, length("copy"), True),
                             Half("xa", "VDD"), Half("xb", "VDD"), ["qa", "qb"]))
    groups.append(mirror("M2", model("m2"),
                         split_rows(["vbp"] * plan["m2"], length("m2"), True),
                         Half("xa", "VDD"), Half("xb", "VDD"), ["m2a", "m2b"]))
    groups.append(mirror("M3", model("m3"),
                         split_rows(["vbc"] * int(devices["m3"]["nf"]), length("m3"), True),
                         Half("OUTN", "xa"), Half("OUTP", "xb"), ["m3a", "m3b"]))
    groups.append(mirror("M4", model("m4"),
                         split_rows(["vbn"] * int(devices["m4"]["nf"]), length("m4")),
                         Half("OUTN", "ya"), Half("OUTP", "yb"), ["m4a", "m4b"]))
    groups.append(mirror("M5", model("m5"),
                         split_rows(["servo"] * plan["m5_fixed"], length("m5"))
                         + split_rows(["cmfb"] * plan["share_units"], length("share")),
                         Half("ya", "VSS"), Half("yb", "VSS"), ["m5a", "m5b", "m5ca", "m5cb"]))
    return groups


@dataclass
class Placed:
    drawn: object
    dx: int
    dy: int
    nmos: bool


def stack(groups):
    """Groups centred on the axis, bottom up, GROUP_GAP apart ring to ring."""
    placed = []
    y = 0
    for drawn in groups:
        box = drawn.drawing.bbox()
        ring = drawn.ring
        dx = -drawn.axis
        dy = y - ring[1]
        nmos = drawn.group["ring"] == "p"
        placed.append(Placed(drawn, dx, dy, nmos))
        y = box[3] + dy + GROUP_GAP
        y += -y % R.GRID
    return placed


def channel_net(net):
    """Channel line of a net: the a half's nets on the left, the b half's on the right."""
    stem = {"xa": "x", "xb": "x", "OUTN": "OUT", "OUTP": "OUT", "ya": "y", "yb": "y"}
    return stem.get(net, net)


def envelope(reaches):
    """Reach of a line that steps out towards the widest group and never back in before it."""
    peak = reaches.index(max(reaches))
    return [max(reaches[:index + 1]) if index <= peak else max(reaches[index:])
            for index in range(len(reaches))]


def hugging_line(drawing, exits, rings, side):
    """Draws one hugging line past the rings from its lowest exit to its highest, with a jog in the
    gap between two rings wherever its distance from the axis changes; returns that distance for
    each ring's index."""
    first = min(index for _, _, _, index in exits)
    last = max(index for _, _, _, index in exits)
    reaches = [-rings[index][0] if side == "left" else rings[index][2]
               for index in range(first, last + 1)]
    places = {}
    for index, reach in zip(range(first, last + 1), envelope(reaches)):
        x = reach + HUG_MARGIN + LINE // 2
        places[index] = x + -x % R.GRID
    sign = -1 if side == "left" else 1
    via_reach = R.rule("via.1a") // 2 + R.rule("via.5a")
    for index in range(first, last + 1):
        x = sign * places[index]
        if index == first:
            bottom = min(y for _, y, _, at in exits if at == index) - via_reach
        else:
            bottom = jog_height(rings, index - 1) - LINE // 2
        if index == last:
            top = max(y for _, y, _, at in exits if at == index) + via_reach
        else:
            jog = jog_height(rings, index)
            top = jog + LINE // 2
            x0, x1 = sorted((x, sign * places[index + 1]))
            drawing.rect(R.MET1, x0 - LINE // 2, jog - LINE // 2, x1 + LINE // 2, jog + LINE // 2)
        drawing.rect(R.MET1, x - LINE // 2, bottom, x + LINE // 2, top)
    return places


def jog_height(rings, index):
    """Middle of the gap above ring `index`."""
    y = (rings[index][3] + rings[index + 1][1]) // 2
    return y - y % R.GRID


def draw_core(design, plan, cell):
    groups = core_groups(design, plan, cell)
    drawing = P.Drawing(cell)
    placed = stack(groups)
    half_via_m2 = R.rule("via.1a") // 2 + R.rule("m2.5")
    half_m2 = R.MET2_VIA_WIDTH // 2

    # every exit and ring tie, in the core's coordinates
    exits = []
    records = []
    rings = []
    for index, item in enumerate(placed):
        drawn = item.drawn
        drawing.place(drawn.drawing, item.dx, item.dy)
        for net, side, y, x in drawn.exits:
            exits.append((net, side, y + item.dy, x + item.dx, index))
        ring = [v + d for v, d in zip(drawn.ring, (item.dx, item.dy, item.dx, item.dy))]
        rings.append(ring)
        body = "VSS" if item.nmos else "VDD"
        centre = R.RING_TAP // 2
        y = ring[1] + centre
        for side, x in (("left", ring[0] + centre), ("right", ring[2] - centre)):
            P.via1(drawing, x, y)
            exits.append((body, side, y, x - half_via_m2 if side == "left" else x + half_via_m2,
                          index))
        # the ring check reads only the names and finds the groups in the layout itself
        if drawn.group["name"] in MATCHED:
            records.append({"name": drawn.group["name"]})

    # hugging lines first, then the channel lines outside them, the a side's on the left and the
    # b side's mirrored on the right
    extent = drawing.bbox()
    reach = max(-extent[0], extent[2])
    hugged = {}
    for stem in HUGGING:
        for side in ("left", "right"):
            mine = [(net, y, x, index) for net, one, y, x, index in exits
                    if one == side and channel_net(net) == stem]
            if mine:
                hugged[(stem, side)] = hugging_line(drawing, mine, rings, side)
    hugging = max((x for places in hugged.values() for x in places.values()), default=0)
    lines = {}
    x = max(reach + CHANNEL_MARGIN,
            hugging + LINE // 2 + R.rule("m1.2") + 2 * R.rule("via.5a"))
    for stem in CHANNEL_NETS:
        if stem in HUGGING:
            continue
        width = RAIL if stem in ("VDD", "VSS") else LINE
        x += width // 2
        x += -x % R.GRID
        lines[stem] = (x, width)
        x += width // 2 + R.rule("m1.2") + 2 * R.rule("via.5a")
    spans = {}
    for net, side, y, edge, index in exits:
        stem = channel_net(net)
        if (stem, side) in hugged:
            line_x = hugged[(stem, side)][index]
        elif stem in lines:
            line_x = lines[stem][0]
        else:
            continue
        target = -line_x if side == "left" else line_x
        x0, x1 = sorted((edge, target))
        drawing.rect(R.MET2, x0 - (half_via_m2 if side == "left" else 0), y - half_m2,
                     x1 + (half_via_m2 if side == "right" else 0), y + half_m2)
        P.via1(drawing, target, y)
        if stem in lines:
            spans.setdefault((stem, side), []).append(y)
    via_reach = R.rule("via.1a") // 2 + R.rule("via.5a")
    for (stem, side), ys in spans.items():
        line_x, width = lines[stem]
        x = -line_x if side == "left" else line_x
        bottom, top = min(ys) - via_reach, max(ys) + via_reach
        drawing.rect(R.MET1, x - width // 2, bottom, x + width // 2, top)
        net = {("OUT", "left"): "OUTN", ("OUT", "right"): "OUTP"}.get((stem, side), stem)
        if net in ("OUTN", "OUTP") or (net in ("VDD", "VSS") and side == "left"):
            drawing.label(R.MET1, net, (x - width // 2, top - 2 * via_reach,
                                        x + width // 2, top))
    return drawing, records


def build_core(sizing="build/sizing/pfb_ota.json", plan_path="build/netlist/pfb_ota.json",
               out="build", cell="pfb_core"):
    design, plan = load(sizing, plan_path)
    drawing, records = draw_core(design, plan, cell)
    gds_dir = Path(out) / "gds"
    gds_dir.mkdir(parents=True, exist_ok=True)
    drawing.write(gds_dir / f"{cell}.gds")
    (gds_dir / f"{cell}.groups.json").write_text(
        json.dumps({"cell": cell, "groups": records}, indent=2) + "\n")
    return gds_dir / f"{cell}.gds"
