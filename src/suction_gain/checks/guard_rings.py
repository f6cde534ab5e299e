"""Guard-ring check: every matched group of the schematic sits in a closed, contacted tap ring."""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..layout import rules as R

IMPLANT = {"p": R.PSDM, "n": R.NSDM}

ALLOWED_OPENING_NM = R.CONTACT_PITCH
MAX_CONTACT_GAP_NM = 1000
SEARCH_NM = 20000            # how far from a group a ring is looked for

# layers that the generator does not draw yet
LVTN = (125, 44)
VIA2 = (69, 44)
MET3 = (70, 20)
LABELS = [(R.LI, (67, 5)), (R.MET1, (68, 5)), (R.MET2, (69, 5)), (MET3, (70, 5))]

KIT_PREFIX = "sky130_fd_pr__"
# model: (gate type, lvt)
MODELS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}
RING_FOR_GATE = {"n": "p", "p": "n"}

GROUP_NAME = re.compile(r"m(\d)c?([ab])(?:_\d+)?", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s[$;].*")


class CheckError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    def key(self):
        return (self.model, frozenset((self.drain, self.source)), self.gate, self.bulk)


# inputs

def read_layout(path):
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    # flat, so that pair cells placed by reference in a block extract as one circuit
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_schematic(path, cell):
    if not path.is_file():
        raise CheckError(f"{path}: no schematic for {cell}")
    try:
        lines = logical_lines(path.read_text())
    except (UnicodeDecodeError, ValueError) as error:
        raise CheckError(f"{path}: unreadable schematic ({error})")

    body = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            body = index + 1
            break
    if body is None:
        raise CheckError(f"{path}: no subcircuit {cell}")
    subcircuits = {words[1].lower() for words in map(str.split, lines)
                   if words[0].lower() == ".subckt" and len(words) > 1}

    devices = []
    for line in lines[body:]:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".ends":
            break
        if keyword == ".subckt":
            raise CheckError(f"{path}: unreadable schematic (.subckt inside {cell})")
        if keyword[0] != "x":
            continue
        nodes = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            nodes.append(word)
        if len(nodes) < 2:
            raise CheckError(f"{path}: unreadable schematic (no model on {words[0]})")
        if not nodes[-1].lower().startswith(KIT_PREFIX) and nodes[-1].lower() not in subcircuits:
            raise CheckError(f"{path}: unreadable schematic ({words[0]} names {nodes[-1]}, "
                             f"neither a kit device nor a subcircuit of {path.name})")
        model = nodes[-1].lower().removeprefix(KIT_PREFIX)
        if model.startswith(("nfet", "pfet")) and len(nodes) != 5:
            raise CheckError(f"{path}: unreadable schematic ({words[0]} has {len(nodes) - 1} "
                             f"terminals, expected 4)")
        if len(nodes) != 5:
            continue
        devices.append(Device(words[0][1:], model, *(node.upper() for node in nodes[:4])))
    else:
        raise CheckError(f"{path}: unreadable schematic (no .ends for {cell})")

    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise CheckError(f"{path}: unreadable schematic (a device name is used twice)")
    return devices


def read_group_list(path, cell):
    if not path.is_file():
        raise CheckError(f"{path}: no group list beside the layout")
    try:
        listing = json.loads(path.read_text())
        names = [group["name"] for group in listing["groups"]]
        if not all(isinstance(name, str) for name in names):
            raise ValueError("a group name is not a string")
        listed_cell = listing.get("cell")
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: unreadable group list ({error})")
    if listed_cell is None:
        raise CheckError(f"{path}: the list names no cell")
    if not names:
        raise CheckError(f"{path}: the list names no group")
    if listed_cell != cell:
        raise CheckError(f"{path}: the list is for {listed_cell}, the layout holds {cell}")
    return names


def matched_groups(devices):
    """Group name -> its devices, for groups with devices on both sides."""
    sides = {}
    for device in devices:
        match = GROUP_NAME.fullmatch(device.name)
        if match:
            group = f"M{match.group(1)}"
            sides.setdefault(group, {"a": [], "b": []})[match.group(2).lower()].append(device)
    return {name: side["a"] + side["b"] for name, side in sorted(sides.items())
            if side["a"] and side["b"]}


# extraction

def extract(layout, top):
    """Flat MOS4 extraction with nets named from the labels."""
    # The substrate is drawn as one box with the n-wells cut out, so that the nfet bodies and the
    # p-taps share a net as they do in silicon.
    substrate_layer = layout.layer()
    top.shapes(substrate_layer).insert(top.bbox().enlarged(1000, 1000))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer, name):
        return l2n.make_layer(layout.layer(*layer), name)

    nwell = drawn(R.NWELL, "nwell")
    diff = drawn(R.DIFF, "diff")
    tap = drawn(R.TAP, "tap")
    poly = drawn(R.POLY, "poly")
    nsdm = drawn(R.NSDM, "nsdm")
    psdm = drawn(R.PSDM, "psdm")
    lvtn = drawn(LVTN, "lvtn")
    substrate = l2n.make_layer(substrate_layer, "substrate_box") - nwell
    l2n.register(substrate, "substrate")
    stack = [drawn(layer, name) for layer, name in (
        (R.LICON, "licon"), (R.LI, "li"), (R.MCON, "mcon"), (R.MET1, "met1"),
        (R.VIA1, "via"), (R.MET2, "met2"), (VIA2, "via2"), (MET3, "met3"))]

    gate = poly & diff
    ngate = (gate & nsdm) - nwell
    pgate = (gate & psdm) & nwell
    nsd = ((diff & nsdm) - nwell) - gate
    psd = ((diff & psdm) & nwell) - gate
    ptap = (tap & psdm) - nwell
    ntap = (tap & nsdm) & nwell
    derived = {"ngate": ngate, "pgate": pgate, "nsd": nsd, "psd": psd, "ptap": ptap, "ntap": ntap}
    for name, region in derived.items():
        l2n.register(region, name)

    for model, (kind, lvt) in MODELS.items():
        gates = ngate if kind == "n" else pgate
        gates = gates & lvtn if lvt else gates - lvtn
        l2n.register(gates, f"gate_{model}")
        extractor = db.DeviceExtractorMOS4Transistor(model)
        if kind == "n":
            terminals = {"SD": nsd, "G": gates, "P": poly, "W": substrate}
        else:
            terminals = {"SD": psd, "G": gates, "P": poly, "W": nwell}
        l2n.extract_devices(extractor, terminals)

    conductors = [nsd, psd, ptap, ntap, poly, substrate, nwell] + stack
    for region in conductors:
        l2n.connect(region)
    licon = stack[0]
    for region in (nsd, psd, ptap, ntap, poly):
        l2n.connect(region, licon)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(substrate, ptap)
    l2n.connect(nwell, ntap)
    metals = dict(zip((R.LI, R.MET1, R.MET2, MET3), stack[1::2]))
    for metal, label in LABELS:
        text = l2n.make_text_layer(layout.layer(*label), f"label_{label[0]}")
        l2n.connect(metals[metal], text)

    l2n.extract_netlist()
    return l2n


def net_key(device):
    ids = [device.net_for_terminal(name) for name in ("S", "G", "D", "B")]
    if None in ids:
        return None
    source, gate, drain, bulk = (net.cluster_id for net in ids)
    return (device.device_class().name, frozenset((source, drain)), gate, bulk)


def fingers(l2n, circuit):
    """Drops shorted dummies, then gives the gate boxes of the remaining fingers by net key."""
    boxes = {}
    for device in list(circuit.each_device()):
        key = net_key(device)
        if key is None or len(key[1]) == 1:
            circuit.remove_device(device)
            continue
        gate_box = db.Box()
        for region in l2n.shapes_of_terminal(device.terminal_ref("G")).values():
            gate_box += region.bbox()
        boxes.setdefault(key, []).append(gate_box)
    return boxes


def schematic_netlist(cell, devices):
    netlist = db.Netlist()
    circuit = db.Circuit()
    circuit.name = cell
    netlist.add(circuit)
    classes = {}
    nets = {}
    for device in devices:
        if device.model not in MODELS:
            continue
        if device.model not in classes:
            classes[device.model] = db.DeviceClassMOS4Transistor()
            classes[device.model].name = device.model
            netlist.add(classes[device.model])
        placed = circuit.create_device(classes[device.model], device.name)
        for terminal, net in zip("DGSB", (device.drain, device.gate, device.source, device.bulk)):
            if net not in nets:
                nets[net] = circuit.create_net(net)
            placed.connect_terminal(terminal, nets[net])
    return netlist, circuit


def compare(layout_netlist, layout_circuit, schematic, schematic_circuit):
    """KLayout's cross reference of a layout netlist and a schematic, by wiring alone."""
    # sizes are sign-off's business, and parallel copies and fingers combine to different widths
    for netlist in (layout_netlist, schematic):
        netlist.case_sensitive = False
        for device_class in netlist.each_device_class():
            device_class.equal_parameters = (
                db.EqualDeviceParameters.ignore(device_class.parameter_id("W"))
                + db.EqualDeviceParameters.ignore(device_class.parameter_id("L")))
        netlist.combine_devices()

    # labelled nets seed the comparer
    comparer = db.NetlistComparer()
    layout_nets = {}
    for net in layout_circuit.each_net():
        if net.name:
            layout_nets.setdefault(net.name.upper(), []).append(net)
    for net in schematic_circuit.each_net():
        same = layout_nets.get(net.name.upper(), [])
        if len(same) == 1:
            comparer.same_nets(layout_circuit, schematic_circuit, same[0], net)
    pairs = db.NetlistCrossReference()
    comparer.compare(layout_netlist, schematic, pairs)
    return pairs


def locate(l2n, cell, devices):
    """Schematic device name -> gate boxes of the layout fingers that the comparer pairs with it."""
    layout_netlist = l2n.netlist()
    layout_circuit = layout_netlist.circuit_by_name(cell)
    if layout_circuit is None:
        return {}
    finger_boxes = fingers(l2n, layout_circuit)
    schematic, schematic_circuit = schematic_netlist(cell, devices)

    names_by_key = {}
    for device in devices:
        names_by_key.setdefault(device.key(), []).append(device.name)

    pairs = compare(layout_netlist, layout_circuit, schematic, schematic_circuit)

    found = {}
    for circuit_pair in pairs.each_circuit_pair():
        for device_pair in pairs.each_device_pair(circuit_pair):
            drawn, named = device_pair.first(), device_pair.second()
            if drawn is None or named is None:
                continue
            boxes = finger_boxes.get(net_key(drawn), [])
            drain, gate, source, bulk = (named.net_for_terminal(terminal).name for terminal in "DGSB")
            named_key = (named.device_class().name, frozenset((drain, source)), gate, bulk)
            for name in names_by_key.get(named_key, []):
                found.setdefault(name, []).extend(boxes)
    return found


# ring rule

def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def judge(layout, top, box, ring):
    """Returns None when a ring of kind `ring` holds `box` (dbu), else the reason."""
    dbu = layout.dbu
    search = round(SEARCH_NM * 1e-3 / dbu)
    near = db.Region(box.enlarged(search, search))
    tap = region(layout, top, R.TAP) & region(layout, top, IMPLANT[ring])
    tap = (tap & near).merged()
    if tap.is_empty():
        return "guard ring missing"

    closing = round(ALLOWED_OPENING_NM * 1e-3 / dbu / 2)
    closed = tap.sized(closing).merged()
    target = db.Region(box)
    rings = []
    for polygon in closed.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (target - inside).is_empty():
                rings.append(polygon)
    if not rings:
        # in a block the next group's ring lies within reach, so only tap that spans the box counts
        if any(box.inside(polygon.bbox()) for polygon in closed.each()):
            return "guard ring open"
        return "guard ring missing"

    # Nested rings are judged each, innermost first, and one well-contacted ring is enough. The
    # innermost ring's fault is reported, so that the answer does not hang on the order of shapes.
    licon = region(layout, top, R.LICON)
    rings.sort(key=lambda ring: ring.bbox().area())
    faults = [contact_fault(tap & db.Region(ring), licon, dbu) for ring in rings]
    if None in faults:
        return None
    return faults[0]


def contact_fault(drawn, licon, dbu):
    reach = round(MAX_CONTACT_GAP_NM * 1e-3 / dbu / 2)
    contacts = licon & drawn
    if contacts.is_empty():
        return "guard ring has no contacts"
    bare = drawn - contacts.sized(reach)
    if not bare.is_empty():
        where = bare.bbox().center()
        return f"guard ring has no contact near ({where.x * dbu:.3f}, {where.y * dbu:.3f})"
    return None


# the check

def schematic_path(gds_path, cell, netlist_dir):
    folder = Path(netlist_dir) if netlist_dir else gds_path.parent.parent / "netlist"
    return folder / f"{cell}.spice"


def check(gds_path, netlist_dir=None):
    """Returns the result lines and the failures of one layout."""
    gds_path = Path(gds_path)
    layout, top = read_layout(gds_path)
    cell = top.name
    devices = read_schematic(schematic_path(gds_path, cell, netlist_dir), cell)
    listed = read_group_list(gds_path.with_suffix(".groups.json"), cell)
    groups = matched_groups(devices)
    if not groups:
        raise CheckError(f"{cell}: the schematic has no matched group")

    try:
        l2n = extract(layout, top)
        found = locate(l2n, cell, devices)
    except RuntimeError as error:
        raise CheckError(f"{gds_path}: extraction failed ({str(error).splitlines()[0]})")

    passed, failures = [], []
    for name in listed:
        if name not in groups:
            failures.append(f"{cell}: {name}: listed by the generator, but the schematic has "
                            f"no such matched group")
    for name, members in groups.items():
        if name not in listed:
            failures.append(f"{cell}: {name}: missing from the generator's group list")
        kinds = {MODELS[device.model][0] for device in members if device.model in MODELS}
        missing = [device.name for device in members if not found.get(device.name)]
        if missing:
            missing = ", ".join(missing)
            failures.append(f"{cell}: {name}: devices not found in the layout ({missing})")
            continue
        if len(kinds) != 1:
            failures.append(f"{cell}: {name}: the group mixes n and p devices")
            continue
        box = db.Box()
        for device in members:
            for gate_box in found[device.name]:
                box += gate_box
        reason = judge(layout, top, box, RING_FOR_GATE[kinds.pop()])
        if reason:
            failures.append(f"{cell}: {name}: {reason}")
        else:
            passed.append(f"{cell}: {name}: closed contacted ring")
    return passed, failures


def run(paths, netlist_dir=None):
    if not paths:
        print("guard rings: no layout given", file=sys.stderr)
        return 2

    failures, errors = [], []
    for path in paths:
        try:
            passed, failed = check(path, netlist_dir)
        except CheckError as error:
            errors.append(str(error))
            continue
        for line in passed:
            print(line)
        failures += failed
    for line in failures:
        print(line)
    for line in errors:
        print(f"guard rings: {line}", file=sys.stderr)
    if errors:
        print(f"guard rings: ERROR, {len(errors)} layout(s) could not be checked")
        return 2
    if failures:
        print(f"guard rings: FAIL, {len(failures)} finding(s)")
        return 1
    print(f"guard rings: PASS, {len(paths)} layout(s)")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="guard_rings")
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--netlist", help="folder of the CELL.spice schematics")
    args = parser.parse_args(argv)
    return run(args.gds, args.netlist)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
