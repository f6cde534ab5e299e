"""Common-centroid pairs: two rows, the second the first with the devices swapped.

Both devices share the source net. Row one takes the gates of device A from a poly bar above and
device B from the bar between the rows; row two takes B from that middle bar and A from a bar below.
A dummy finger at each end of every row has its gate and both strips on the net of the strip
beside it, so it is off and LVS drops it as shorted.
Nets leave through met2 buses above and below the rows onto met1 trunks at the left side.
"""

from dataclasses import dataclass, field

from . import primitives as P
from . import rules as R


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str


@dataclass
class PairSpec:
    cell: str
    group: str
    model: str            # nfet_01v8 or pfet_01v8
    fingers: int          # per device
    finger_width: int     # nm
    length: int           # nm
    a: Device
    b: Device
    body: str
    ports: list = field(default_factory=list)


def row_pattern(per_row):
    """Finger owners of row one and whether its first strip is a source."""
    if per_row % 2 == 0:
        units = ["AB" if i % 2 == 0 else "BA" for i in range(per_row // 2)]
        letters = [letter for unit in units for letter in unit]
        return [letter for letter in letters for _ in range(2)], True
    middle = ["B" if i % 2 == 0 else "A" for i in range(per_row - 1)]
    return ["A"] + [letter for letter in middle for _ in range(2)] + ["B"], False


def strip_nets(owners, source_first, spec):
    devices = {"A": spec.a, "B": spec.b}
    nets = []
    for index in range(len(owners) + 1):
        is_source = (index % 2 == 0) == source_first
        if is_source:
            nets.append(spec.a.source)
            continue
        neighbours = {owners[i] for i in (index - 1, index) if 0 <= i < len(owners)}
        if len(neighbours) != 1:
            raise ValueError(f"{spec.cell}: a drain strip sits between two devices")
        nets.append(devices[neighbours.pop()].drain)
    return nets


def draw_pair(spec):
    if spec.a.source != spec.b.source:
        raise ValueError(f"{spec.cell}: the pair must share its source")
    if spec.fingers % 2:
        raise ValueError(f"{spec.cell}: {spec.fingers} fingers per device do not split over two rows")
    if spec.length % (2 * R.GRID) or spec.finger_width % R.GRID:
        raise ValueError(f"{spec.cell}: gate centres or finger edges fall off the {R.GRID} nm grid")
    nmos = spec.model.startswith("nfet")
    drawing = P.Drawing(spec.cell)
    width, length = spec.finger_width, spec.length
    per_row = spec.fingers // 2
    owners_top, source_first = row_pattern(per_row)
    swap = {"A": "B", "B": "A"}
    owners_bottom = [swap[o] for o in owners_top]
    nets_top = strip_nets(owners_top, source_first, spec)
    nets_bottom = strip_nets(owners_bottom, source_first, spec)

    # dummies at both ends, outer strips on the inner strip's net
    owners_top = ["X"] + owners_top + ["X"]
    owners_bottom = ["X"] + owners_bottom + ["X"]
    nets_top = [nets_top[0]] + nets_top + [nets_top[-1]]
    nets_bottom = [nets_bottom[0]] + nets_bottom + [nets_bottom[-1]]

    # vertical stack, middle bar centred on y = 0
    bar = R.POLY_BAR
    endcap = R.rule("poly.8")
    bar_gap = endcap + R.rule("poly.2")
    half_bar = bar // 2
    top_y0 = half_bar + bar_gap
    top_y1 = top_y0 + width
    bottom_y1 = -top_y0
    bottom_y0 = bottom_y1 - width
    upper_bar = top_y1 + bar_gap + half_bar
    lower_bar = bottom_y0 - bar_gap - half_bar
    pad_reach = R.CONTACT // 2 + R.rule("licon.8a")
    # dummy pads sit clear of the bar ends by a full poly space in y as well
    pad_offset = half_bar + R.rule("poly.2") + pad_reach
    upper_pad = upper_bar + pad_offset
    lower_pad = lower_bar - pad_offset

    def gate_extents(owners, row_bottom, row_top, upper_letter, pad_y):
        extents = []
        for owner in owners:
            if owner == "X":
                if pad_y > row_top:
                    extents.append((row_bottom - endcap, pad_y + pad_reach))
                else:
                    extents.append((pad_y - pad_reach, row_top + endcap))
            elif owner == upper_letter:
                extents.append((row_bottom - endcap, row_top + bar_gap + half_bar))
            else:
                extents.append((row_bottom - bar_gap - half_bar, row_top + endcap))
        return extents

    # upper row takes A from above and B from the middle bar; lower row B from the middle
    gates_top = gate_extents(owners_top, top_y0, top_y1, "A", upper_pad)
    gates_bottom = gate_extents(owners_bottom, bottom_y0, bottom_y1, "B", lower_pad)
    centres, m1_top, diff_top = P.mos_row(drawing, 0, top_y0, width, length, gates_top)
    _, m1_bottom, _ = P.mos_row(drawing, 0, bottom_y0, width, length, gates_bottom)
    row_x1 = diff_top[2]
    pitch = R.SD_WIDTH + length
    gate_x = [R.SD_WIDTH + i * pitch + length // 2 for i in range(len(owners_top))]

    # implant over both rows
    grow = R.rule("nsd.5a")
    implant = R.NSDM if nmos else R.PSDM
    drawing.rect(implant, -grow, bottom_y0 - grow, row_x1 + grow, top_y1 + grow)

    # poly bars with contacts over each gate they collect
    def bar_with_contacts(y, xs):
        left = min(xs) - max(length // 2, R.CONTACT // 2 + R.rule("licon.8"))
        right = max(xs) + max(length // 2, R.CONTACT // 2 + R.rule("licon.8"))
        drawing.rect(R.POLY, left, y - half_bar, right, y + half_bar)
        for x in xs:
            P.poly_contact(drawing, x, y)

    a_top = [x for x, o in zip(gate_x, owners_top) if o == "A"]
    a_bottom = [x for x, o in zip(gate_x, owners_bottom) if o == "A"]
    middle = [x for x, o in zip(gate_x, owners_top) if o == "B"] + \
             [x for x, o in zip(gate_x, owners_bottom) if o == "B"]
    bars = [(upper_bar, a_top, spec.a.gate), (0, sorted(set(middle)), spec.b.gate),
            (lower_bar, a_bottom, spec.a.gate)]
    for y, xs, _ in bars:
        bar_with_contacts(y, xs)
    dummies = [gate_x[0], gate_x[-1]]
    for x in dummies:
        P.poly_contact(drawing, x, upper_pad)
        P.poly_contact(drawing, x, lower_pad)

    # npc over every poly contact, one piece above, one in the middle, one below
    npc = R.CONTACT // 2 + R.rule("licon.15")
    x_npc = (gate_x[0] - npc, gate_x[-1] + npc)
    drawing.rect(R.NPC, x_npc[0], upper_bar - npc, x_npc[1], upper_pad + npc)
    drawing.rect(R.NPC, x_npc[0], -npc, x_npc[1], npc)
    drawing.rect(R.NPC, x_npc[0], lower_pad - npc, x_npc[1], lower_bar + npc)

    # met2 buses: above for the upper row, below for the lower row
    def unique(seq):
        return list(dict.fromkeys(seq))

    bus_pitch = R.MET2_VIA_WIDTH + R.rule("m2.2")
    upper_nets = unique(nets_top)
    lower_nets = unique(nets_bottom)
    first_upper = upper_pad + pad_reach + R.MET2_VIA_WIDTH // 2
    first_lower = lower_pad - pad_reach - R.MET2_VIA_WIDTH // 2
    upper_bus = {net: first_upper + i * bus_pitch for i, net in enumerate(upper_nets)}
    lower_bus = {net: first_lower - i * bus_pitch for i, net in enumerate(lower_nets)}

    half_m1 = R.MET1_VIA_WIDTH // 2
    via_reach = R.rule("via.1a") // 2 + R.rule("via.5a")
    for cx, net in zip(centres, nets_top):
        y = upper_bus[net]
        drawing.rect(R.MET1, cx - half_m1, m1_top[0], cx + half_m1, y + via_reach)
        P.via1(drawing, cx, y)
    for cx, net in zip(centres, nets_bottom):
        y = lower_bus[net]
        drawing.rect(R.MET1, cx - half_m1, y - via_reach, cx + half_m1, m1_bottom[1])
        P.via1(drawing, cx, y)

    # trunks at the left, one per net
    nets = unique(upper_nets + lower_nets + [spec.a.gate, spec.b.gate])
    trunk_pitch = R.MET1_VIA_WIDTH + R.rule("m1.2") + 2 * R.GRID
    first_trunk = -(R.rule("m1.2") * 3) - half_m1
    first_trunk -= first_trunk % R.GRID
    trunk_x = {net: first_trunk - i * trunk_pitch for i, net in enumerate(nets)}
    half_via_m2 = R.rule("via.1a") // 2 + R.rule("m2.5")
    half_m2 = R.MET2_VIA_WIDTH // 2
    bus_right = centres[-1] + half_via_m2
    reach = {net: [] for net in nets}
    for buses in (upper_bus, lower_bus):
        for net, y in buses.items():
            x = trunk_x[net]
            drawing.rect(R.MET2, x - half_via_m2, y - half_m2, bus_right, y + half_m2)
            P.via1(drawing, x, y)
            reach[net].append(y)

    half_li = R.rule("li.1") // 2
    for y, xs, net in bars:
        x = trunk_x[net]
        last = max(xs) + R.CONTACT // 2 + R.rule("li.5")
        drawing.rect(R.LI, x - half_li, y - half_li, last, y + half_li)
        P.mcon(drawing, x, y)
        reach[net].append(y)

    for net in nets:
        ys = reach[net]
        bottom = min(ys) - via_reach
        top = max(ys) + via_reach
        x = trunk_x[net]
        reach[net] = (bottom, top)
        drawing.rect(R.MET1, x - half_m1, bottom, x + half_m1, top)
        if net != spec.body:
            drawing.label(R.MET1, net, (x - half_m1, top - R.MET1_VIA_WIDTH, x + half_m1, top))

    # dummy gates onto the met1 of their outer strips
    pad_li = R.CONTACT // 2 + R.rule("li.5")
    for y in (upper_pad, lower_pad):
        drawing.rect(R.LI, centres[0] - half_li, y - half_li, dummies[0] + pad_li, y + half_li)
        P.mcon(drawing, centres[0], y)
        drawing.rect(R.LI, dummies[1] - pad_li, y - half_li, centres[-1] + half_li, y + half_li)
        P.mcon(drawing, centres[-1], y)

    # guard ring around everything
    inner = drawing.bbox()
    clearance = 2 * R.rule("difftap.3")
    ring_box = (inner[0] - clearance - R.RING_TAP, inner[1] - clearance - R.RING_TAP,
                inner[2] + clearance + R.RING_TAP, inner[3] + clearance + R.RING_TAP)
    ring_box = tuple(v - v % R.GRID for v in ring_box)
    P.ring(drawing, ring_box, "p" if nmos else "n")
    # a source on the body net joins the ring through its trunk
    if spec.body in trunk_x:
        x = trunk_x[spec.body]
        drawing.rect(R.MET1, x - half_m1, ring_box[1], x + half_m1, reach[spec.body][0])
    if not nmos:
        well = R.rule("difftap.10")
        drawing.rect(R.NWELL, ring_box[0] - well, ring_box[1] - well,
                     ring_box[2] + well, ring_box[3] + well)
    m1 = R.RING_MET1
    drawing.label(R.MET1, spec.body, (ring_box[0], ring_box[1] + m1, ring_box[0] + m1, ring_box[1] + 2 * m1))

    group = {
        "name": spec.group,
        "devices": [spec.a.name, spec.b.name],
        "ring": "p" if nmos else "n",
        "box_um": [v / 1000 for v in (0, bottom_y0, row_x1, top_y1)],
    }
    return drawing, group
