"""Wiring report of pfb_core from Magic's extracted netlist, with one net's figure checked by hand."""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import extraction

CELL = "pfb_core"

# the plan's names of the core's nets, and the netlist's
NETS = {"XP": "xa", "XN": "xb", "OUTP": "OUTP", "OUTN": "OUTN", "YP": "ya", "YN": "yb"}
PAIRS = (("XP", "XN"), ("OUTP", "OUTN"), ("YP", "YN"))
INPUTS = (("INP", "XP"), ("INN", "XN"))
GROUND = "VSS"
SUPPLY = "VDD"

# a pair passes within either bound
LIMIT_FF = 2.0
LIMIT_PERCENT = 5.0

# Cx entries that hold wiring; the rest are the devices' part
WIRING_WORDS = ("wiring", "coupling")

HAND_NET = "YP"
HAND_TOLERANCE = 0.30       # a factor of 2 either way falls outside

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?",
                    re.IGNORECASE)


class WiringError(Exception):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is no number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is no number")
    return value


def subcircuit_lines(path, cell, what):
    """The logical lines of `cell` in a SPICE file, comments dropped and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such {what}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: unreadable {what} ({error})")

    try:
        lines = extraction.logical_lines(path, text)
    except extraction.MergeError as error:
        raise WiringError(str(error)) from None
    start = extraction.find_subcircuit(lines, cell)
    if start is None:
        raise WiringError(f"{path}: no .subckt {cell}")
    body = []
    for number, line in lines[start + 1:]:
        if line.split()[0].lower() == ".ends":
            return lines[start][1].split()[2:], body
        body.append((number, line))
    raise WiringError(f"{path}: no .ends for {cell}")


def terminals(words):
    """Nodes of an instance line: the words before its parameters, less the model."""
    nodes = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        nodes.append(word)
    return nodes[:-1]


# extracted netlist

@dataclass
class Extracted:
    path: Path
    capacitors: list            # (net, net, fF), net names in lower case
    names: dict                 # lower case -> as written


def read_extracted(path, cell=CELL):
    ports, body = subcircuit_lines(path, cell, "extracted netlist")
    capacitors = []
    names = {port.lower(): port for port in ports}
    for number, line in body:
        words = line.split()
        kind = words[0][0].lower()
        where = f"{path}:{number}"
        if kind == "x":
            nodes = terminals(words)
            if not nodes:
                raise WiringError(f"{where}: unparsed device line ({line})")
            for node in nodes:
                names.setdefault(node.lower(), node)
        elif kind == "c":
            if len(words) != 4:
                raise WiringError(f"{where}: capacitor line with {len(words)} fields, expected 4 "
                                  f"({line})")
            try:
                farads = spice_number(words[3])
            except ValueError as error:
                raise WiringError(f"{where}: capacitor value {error} ({line})")
            if farads < 0:
                raise WiringError(f"{where}: negative capacitor value ({line})")
            for node in words[1:3]:
                names.setdefault(node.lower(), node)
            capacitors.append((words[1].lower(), words[2].lower(), farads * 1e15))
        else:
            raise WiringError(f"{where}: unparsed line ({line})")
    return Extracted(Path(path), capacitors, names)


def coupling(extracted, first, second):
    first, second = first.lower(), second.lower()
    return sum(value for a, b, value in extracted.capacitors if {a, b} == {first, second}
               and first != second)


# schematic fingers

def read_fingers(path, cell=CELL):
    """Net (lower case) -> fingers of the schematic's devices with any terminal on it."""
    _, body = subcircuit_lines(path, cell, "schematic")
    fingers = {}
    for number, line in body:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        try:
            count = spice_number(parameters.get("nf", "1")) * spice_number(parameters.get("m", "1"))
        except ValueError as error:
            raise WiringError(f"{path}:{number}: finger count {error} ({line})")
        for node in {node.lower() for node in terminals(words)}:
            fingers[node] = fingers.get(node, 0) + count
    return fingers


# sizing

def read_cx(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such sizing")
    try:
        listing = json.loads(path.read_text())["predictions"]["tt"]["cx_ff"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise WiringError(f"{path}: no Cx list at tt (predictions.tt.cx_ff: {error!r})")
    if not isinstance(listing, dict) or not listing:
        raise WiringError(f"{path}: no Cx list at tt (predictions.tt.cx_ff is empty or no table)")
    for label, value in listing.items():
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not number or not math.isfinite(value):
            raise WiringError(f"{path}: Cx entry {label!r} is no number ({value!r})")
    return dict(listing)


def is_wiring(label):
    return any(word in label.lower() for word in WIRING_WORDS)


# figures

@dataclass
class NetFigures:
    name: str
    net: str
    partner: str
    ground: float
    supply: float
    to_partner: float
    others: dict
    fingers: float

    @property
    def total(self):
        return self.ground + self.supply + self.to_partner + sum(self.others.values())

    @property
    def per_finger(self):
        return self.total / self.fingers

    @property
    def apart_per_finger(self):
        """Per finger, less the coupling to the partner."""
        return (self.total - self.to_partner) / self.fingers


@dataclass
class PairFigures:
    first: NetFigures
    second: NetFigures

    @property
    def difference(self):
        return abs(self.first.total - self.second.total)

    @property
    def percent(self):
        return 100 * self.difference / max(self.first.total, self.second.total)

    @property
    def balanced(self):
        return self.difference <= LIMIT_FF or self.percent <= LIMIT_PERCENT

    def name(self):
        return f"{self.first.name}/{self.second.name}"


def partner_of(name):
    for first, second in PAIRS:
        if name == first:
            return second
        if name == second:
            return first
    raise KeyError(name)


def net_figures(extracted, fingers):
    figures = {}
    for name, net in NETS.items():
        key = net.lower()
        if key not in extracted.names:
            raise WiringError(f"{extracted.path}: {name} ({net}) is missing from the extracted "
                              f"netlist")
        if not fingers.get(key):
            raise WiringError(f"{name} ({net}): no device of the schematic is on the net")
        partner = partner_of(name)
        partner_key = NETS[partner].lower()
        ground = supply = to_partner = 0.0
        others = {}
        for a, b, value in extracted.capacitors:
            if key not in (a, b) or a == b:
                continue
            other = b if a == key else a
            if other == GROUND.lower():
                ground += value
            elif other == SUPPLY.lower():
                supply += value
            elif other == partner_key:
                to_partner += value
            else:
                label = extracted.names[other]
                others[label] = others.get(label, 0.0) + value
        figures[name] = NetFigures(name, net, partner, ground, supply, to_partner, others,
                                   fingers[key])
        if figures[name].total <= 0:
            raise WiringError(f"{extracted.path}: {name} ({net}) is on no wiring capacitor of "
                              f"the extracted netlist")
    return figures


@dataclass
class Report:
    extracted: Extracted
    nets: dict
    pairs: list
    couplings: dict             # pair name -> fF between its two nets
    inputs: list                # (input, net name, fF)
    cx: dict
    hand: object = None

    def dm_load(self, name):
        """The net's wiring with its coupling to the partner counted twice, as in DM."""
        figures = self.nets[name]
        return (figures.total - figures.to_partner) + 2 * figures.to_partner

    def failures(self):
        return [pair for pair in self.pairs if not pair.balanced]


def build(extracted_path, schematic_path, sizing_path, gds_path=None):
    extracted = read_extracted(extracted_path)
    fingers = read_fingers(schematic_path)
    cx = read_cx(sizing_path)
    nets = net_figures(extracted, fingers)
    pairs = [PairFigures(nets[first], nets[second]) for first, second in PAIRS]
    couplings = {f"{first}/{second}": coupling(extracted, NETS[first], NETS[second])
                 for first, second in PAIRS}
    inputs = [(pin, name, coupling(extracted, pin, NETS[name])) for pin, name in INPUTS]
    report = Report(extracted, nets, pairs, couplings, inputs, cx)
    if gds_path is not None:
        report.hand = hand_calculation(gds_path, schematic_path, extracted)
    return report


# the hand calculation

KIT_TYPES = {"poly": "*poly", "li": "allli", "met1": "allm1", "met2": "allm2"}
LOWER_TYPES = {"active": "allactivenonfet", "poly": "allpolynonres", "li": "allli",
               "met1": "allm1"}
STACK = ("active", "poly", "li", "met1", "met2")
# drawn layers that the sum does not price; a hand net on them is refused
UNPRICED = ("via2", "met3")


def tech_path(pdk_root=None, pdk=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is not set, so the kit's Magic technology file is not found")
    kit = pdk or os.environ.get("PDK", "sky130A")
    return Path(root) / kit / "libs.tech" / "magic" / f"{kit}.tech"


def kit_capacitances(path):
    """Nominal area, fringe and overlap capacitances (aF/um^2, aF/um) of the extract section."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such technology file")
    area, fringe, overlap = {}, {}, {}
    inside, nominal = False, True
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if not raw[0].isspace() and words == ["extract"]:
            inside = True
            continue
        if not inside:
            continue
        if not raw[0].isspace() and words[0] == "end":
            break
        if words[0] == "style":
            nominal = True
        elif words[0] == "variants":
            chosen = "".join(words[1:]).split(",")
            nominal = "*" in chosen or "()" in chosen
        elif nominal and words[0] in ("defaultareacap", "defaultperimeter", "defaultoverlap"):
            try:
                value = float(words[-1])
            except ValueError:
                raise WiringError(f"{path}:{number}: unparsed capacitance ({line})")
            if words[0] == "defaultareacap" and len(words) == 4:
                area[words[1]] = value
            elif words[0] == "defaultperimeter" and len(words) == 4:
                fringe[words[1]] = value
            elif words[0] == "defaultoverlap" and len(words) == 6:
                overlap[(words[1], words[3])] = value
    if not inside:
        raise WiringError(f"{path}: no extract section")

    values = {"area": {}, "fringe": {}, "overlap": {}}
    for layer, kit_type in KIT_TYPES.items():
        if kit_type not in area or kit_type not in fringe:
            raise WiringError(f"{path}: no nominal area or fringe capacitance of {kit_type}")
        values["area"][layer] = area[kit_type]
        values["fringe"][layer] = fringe[kit_type]
        for lower in STACK[:STACK.index(layer)]:
            if (layer, lower) == ("poly", "active"):
                continue
            key = (kit_type, LOWER_TYPES[lower])
            if key not in overlap:
                raise WiringError(f"{path}: no nominal overlap capacitance of {key[0]} over "
                                  f"{key[1]}")
            values["overlap"][(layer, lower)] = overlap[key]
    return values


@dataclass
class HandLayer:
    layer: str
    area: float                 # um^2 drawn
    field: float                # um^2 over no other conductor
    field_in_well: float
    perimeter: float            # um
    perimeter_in_well: float
    area_cap: float             # aF/um^2
    fringe_cap: float           # aF/um

    @property
    def to_ground(self):
        return ((self.field - self.field_in_well) * self.area_cap
                + (self.perimeter - self.perimeter_in_well) * self.fringe_cap) / 1000

    @property
    def to_well(self):
        return (self.field_in_well * self.area_cap + self.perimeter_in_well * self.fringe_cap) / 1000


@dataclass
class HandOverlap:
    layer: str
    lower: str
    net: str
    area: float
    cap: float

    @property
    def value(self):
        return self.area * self.cap / 1000


@dataclass
class Hand:
    name: str
    net: str
    tech: Path
    layers: list
    overlaps: list
    magic: dict                 # neighbour -> Magic's fF for the same net

    @property
    def total(self):
        return (sum(layer.to_ground + layer.to_well for layer in self.layers)
                + sum(item.value for item in self.overlaps))

    @property
    def grounded(self):
        """The part priced to the substrate, the wells and the supplies' conductors."""
        return (sum(layer.to_ground + layer.to_well for layer in self.layers)
                + sum(item.value for item in self.overlaps
                      if item.net.lower() in {net.lower() for net in self.magic}))

    @property
    def magic_total(self):
        return sum(self.magic.values())

    @property
    def ratio(self):
        return self.grounded / self.magic_total

    @property
    def agrees(self):
        return hand_agrees(self.ratio)


def hand_agrees(ratio):
    """Whether the hand figure over Magic's lies within HAND_TOLERANCE of 1."""
    return abs(ratio - 1) <= HAND_TOLERANCE


def layout_nets(gds_path, schematic_path):
    """KLayout's extraction of the layout, and its nets named by a match with the schematic."""
    from . import guard_rings

    try:
        layout, top = guard_rings.read_layout(Path(gds_path))
        devices = guard_rings.read_schematic(Path(schematic_path), CELL)
    except guard_rings.CheckError as error:
        raise WiringError(str(error))
    if top.name != CELL:
        raise WiringError(f"{gds_path}: the top cell is {top.name}, not {CELL}")
    try:
        l2n = guard_rings.extract(layout, top)
    except RuntimeError as error:
        raise WiringError(f"{gds_path}: extraction failed ({str(error).splitlines()[0]})")
    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(CELL)

    # shorted dummies are not in the schematic
    for device in list(circuit.each_device()):
        key = guard_rings.net_key(device)
        if key is None or len(key[1]) == 1:
            circuit.remove_device(device)
    schematic, schematic_circuit = guard_rings.schematic_netlist(CELL, devices)
    pairs = guard_rings.compare(netlist, circuit, schematic, schematic_circuit)
    names = {}
    for circuit_pair in pairs.each_circuit_pair():
        for net_pair in pairs.each_net_pair(circuit_pair):
            drawn, named = net_pair.first(), net_pair.second()
            if drawn is not None and named is not None:
                names[drawn.cluster_id] = named.name.lower()
    return l2n, circuit, names


def hand_calculation(gds_path, schematic_path, extracted, tech=None):
    import klayout.db as db

    l2n, circuit, names = layout_nets(gds_path, schematic_path)
    tech = Path(tech) if tech else tech_path()
    kit = kit_capacitances(tech)
    target = NETS[HAND_NET].lower()
    found = [net for net in circuit.each_net() if names.get(net.cluster_id) == target]
    if len(found) != 1:
        raise WiringError(f"{gds_path}: {HAND_NET} ({NETS[HAND_NET]}) is not found in the layout "
                          f"by its match with the schematic")
    net = found[0]

    def layer(name):
        region = l2n.layer_by_name(name)
        if region is None:
            raise WiringError(f"{gds_path}: the extraction has no layer {name}")
        return region

    gates = layer("ngate") + layer("pgate")
    whole = {"active": layer("nsd") + layer("psd") + layer("ptap") + layer("ntap"),
             "poly": layer("poly") - gates, "li": layer("li"), "met1": layer("met1"),
             "met2": layer("met2")}
    well = layer("nwell")

    def on_net(each, name):
        if name == "active":
            region = db.Region()
            for part in ("nsd", "psd", "ptap", "ntap"):
                region += l2n.shapes_of_net(each, layer(part), True)
            return region.merged()
        if name == "poly":
            return (l2n.shapes_of_net(each, layer("poly"), True) - gates).merged()
        return l2n.shapes_of_net(each, whole[name], True).merged()

    for name in UNPRICED:
        if not l2n.shapes_of_net(net, layer(name), True).is_empty():
            raise WiringError(f"{gds_path}: {HAND_NET} has shapes on {name}, which the hand "
                              f"calculation does not price")

    micron = l2n.internal_layout().dbu
    micron2 = micron * micron
    others = [each for each in circuit.each_net() if each.cluster_id != net.cluster_id]
    layers, overlaps = [], []
    for name in STACK[1:]:
        shapes = on_net(net, name)
        if shapes.is_empty():
            continue
        # each part of the area sees the nearest conductor under it, and the substrate where
        # there is none
        remaining = shapes
        for lower in reversed(STACK[:STACK.index(name)]):
            if (name, lower) == ("poly", "active"):
                continue
            over = remaining & whole[lower]
            if not over.is_empty():
                for other in others:
                    area = (over & on_net(other, lower)).area() * micron2
                    if area > 0:
                        label = names.get(other.cluster_id) or other.expanded_name().lower()
                        overlaps.append(HandOverlap(name, lower, label, area,
                                                    kit["overlap"][(name, lower)]))
            remaining = remaining - whole[lower]
        edges = shapes.edges()
        layers.append(HandLayer(
            name, shapes.area() * micron2, remaining.area() * micron2,
            (remaining & well).area() * micron2, edges.length() * micron,
            edges.inside_part(well).length() * micron, kit["area"][name], kit["fringe"][name]))

    # Magic's coupling to a signal net that the net crosses is mostly beside it, which an area
    # sum does not price, so only the substrate and the supplies are compared
    neighbours = [GROUND.lower(), SUPPLY.lower()]
    magic = {extracted.names.get(other, other): coupling(extracted, NETS[HAND_NET], other)
             for other in neighbours}
    hand = Hand(HAND_NET, NETS[HAND_NET], tech, layers, overlaps, magic)
    if hand.magic_total <= 0:
        raise WiringError(f"{extracted.path}: {HAND_NET} has no capacitance to "
                          f"{', '.join(neighbours)}")
    return hand


# the report

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def ff(value):
    return f"{value:.2f}"


def others_text(others):
    largest = sorted(others.items(), key=lambda item: -item[1])
    return ", ".join(f"{net} {value:.2f}" for net, value in largest if value >= 0.005) or "none"


def render(report, first_line):
    nets, couplings = report.nets, report.couplings
    lines = [first_line, "", "# Wiring of pfb_core", "",
             f"The figures are the wiring capacitors (Cw) of {report.extracted.path}, Magic's "
             f"extraction of the drawn core through `signoff extract`, in fF. Junctions are "
             f"left to the device models. The substrate is VSS and every n-well is tied to VDD, "
             f"so wiring over a PMOS group counts to VDD. XP and XN are xa and xb, the folding "
             f"nodes (xa is the drain of M1a, whose gate is INP), and YP and YN are ya and yb, "
             f"the sources of M4. Fingers are counted on the schematic, where a device with any "
             f"terminal on the net counts with its nf, and dummies are not counted.", "",
             "## Nets", ""]
    rows = []
    for name, figures in nets.items():
        rows.append([name, figures.net, ff(figures.ground), ff(figures.supply),
                     f"{ff(figures.to_partner)} ({figures.partner})",
                     ff(sum(figures.others.values())), ff(figures.total), f"{figures.fingers:g}",
                     f"{figures.per_finger:.4f}", f"{figures.apart_per_finger:.4f}",
                     f"{figures.to_partner / figures.fingers:.4f}"])
    lines += table(["Net", "Netlist", "To VSS", "To VDD", "To partner", "To others", "In all",
                    "Fingers", "Per finger", "Per finger less partner",
                    "Partner per finger"], rows)
    lines += ["", "The other nets, largest first:", ""]
    lines += table(["Net", "Other nets (fF)"],
                   [[name, others_text(figures.others)] for name, figures in nets.items()])

    lines += ["", "## Balance", "",
              f"A pair fails when its sides differ by more than {LIMIT_FF:g} fF and by more "
              f"than {LIMIT_PERCENT:g} % of the larger.", ""]
    rows = []
    for pair in report.pairs:
        rows.append([pair.name(), ff(pair.first.total), ff(pair.second.total),
                     ff(pair.difference), f"{pair.percent:.1f}",
                     "balanced" if pair.balanced else "OUT OF BALANCE"])
    lines += table(["Pair", "First (fF)", "Second (fF)", "Difference (fF)", "Difference (%)",
                    "Verdict"], rows)
    pins = ", ".join(f"{pin} to {name} {value:.2f} fF" for pin, name, value in report.inputs)
    spread = abs(report.inputs[0][2] - report.inputs[1][2])
    lines += ["", f"The inputs' couplings to the folding nodes are given apart and not judged: "
                  f"{pins}, a difference of {spread:.2f} fF.", ""]

    lines += ["## Differential load", "",
              "A coupling between the two nets of a pair is charged from both ends in a "
              "differential swing, so it counts twice. The DM load of a side is its wiring less "
              "the coupling, plus twice the coupling.", ""]
    rows = []
    for first, second in (("XP", "XN"), ("YP", "YN")):
        between = couplings[f"{first}/{second}"]
        for name in (first, second):
            rows.append([name, ff(nets[name].total), ff(between), ff(report.dm_load(name))])
    lines += table(["Net", "In all (fF)", "Coupling to partner (fF)", "DM load (fF)"], rows)

    cx = report.cx
    device = sum(value for label, value in cx.items() if not is_wiring(label))
    lines += ["", "## Wiring on X against the sizing's Cx", "",
              "The sizing's Cx list at tt, every entry as found. Entries named for wiring or a "
              "coupling are the wiring part, and the rest are the devices' part.", ""]
    rows = [[label, ff(value), "wiring" if is_wiring(label) else "device"]
            for label, value in cx.items()]
    rows.append(["device part", ff(device), ""])
    rows.append(["wiring part", ff(sum(cx.values()) - device), ""])
    rows.append(["sum", ff(sum(cx.values())), ""])
    lines += table(["Cx entry", "fF", "Part"], rows)
    lines += ["", "The measured DM wiring load on X beside the device part:", ""]
    rows = []
    for name in ("XP", "XN"):
        load = report.dm_load(name)
        rows.append([name, ff(load), f"{load / device:.2f}" if device > 0 else "no device part"])
    lines += table(["Side", "Measured DM wiring (fF)", "Ratio to the device part"], rows)
    lines += [""]

    if report.hand is not None:
        lines += render_hand(report.hand)
    return "\n".join(lines).rstrip() + "\n"


def shown_path(path):
    root = os.environ.get("PDK_ROOT")
    if root and str(path).startswith(root.rstrip("/") + "/"):
        return "$PDK_ROOT" + str(path)[len(root.rstrip("/")):]
    return str(path)


def render_hand(hand):
    lines = ["## Hand calculation", "",
             f"{hand.name} ({hand.net}) is checked by hand. It lies wholly over the p-substrate "
             f"(M4 and M5 are NMOS) with little of other nets under it, so area and fringe to "
             f"the substrate carry most of its capacitance to ground. X runs over the n-wells "
             f"of M2 and the copies and beside most nets of the core, and the outputs are "
             f"flanked by X and Y, so a hand sum cannot split their capacitance between wells "
             f"and neighbours.", "",
             "The net's shapes come from KLayout's extraction of the GDS, named by a match with "
             "the schematic. Each layer's area over no other conductor is priced at the kit's "
             "area capacitance to substrate, and its whole perimeter at the fringe capacitance. "
             "Area over another net's conductor is priced at the overlap capacitance to that "
             "net, and area over the net's own conductors adds nothing. Gates and diffusion are "
             "left to the device models. The values are the nominal ones of the extract section "
             f"of the kit's Magic technology file for sky130A ({shown_path(hand.tech)}).", ""]
    rows = []
    for item in hand.layers:
        rows.append([item.layer, f"{item.area:.2f}", f"{item.field:.2f}", f"{item.area_cap:g}",
                     f"{item.perimeter:.1f}", f"{item.fringe_cap:g}",
                     ff(item.to_ground), ff(item.to_well)])
    lines += table(["Layer", "Drawn (um^2)", "Over field (um^2)", "Area cap (aF/um^2)",
                    "Perimeter (um)", "Fringe (aF/um)", "To substrate (fF)", "To n-well (fF)"],
                   rows)
    lines += [""]
    if hand.overlaps:
        rows = [[f"{item.layer} over {item.lower}", item.net.upper() if item.net in
                 (GROUND.lower(), SUPPLY.lower()) else item.net, f"{item.area:.3f}",
                 f"{item.cap:g}", f"{item.value:.3f}"] for item in hand.overlaps]
        lines += table(["Overlap", "Net", "Area (um^2)", "Overlap cap (aF/um^2)", "fF"], rows)
    else:
        lines += ["No conductor of another net lies under the net."]
    magic = ", ".join(f"{net} {value:.2f}" for net, value in hand.magic.items())
    lines += ["", f"By hand {hand.total:.2f} fF in all, of which {hand.grounded:.2f} fF to the "
                  f"substrate, the wells and the supplies, against Magic's "
                  f"{hand.magic_total:.2f} fF to the supplies ({magic}), a ratio of "
                  f"{hand.ratio:.2f}. The overlaps with signal nets are left out of the ratio, "
                  "because Magic's coupling to a net that this one crosses lies mostly beside "
                  "it, where an area sum does not price it. The report fails when the ratio "
                  f"lies more than {100 * HAND_TOLERANCE:.0f} % from 1, so a factor of 2 "
                  "fails.", ""]
    return lines


def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=root, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise WiringError(f"cannot read the git commit: {error}") from None
    return head + (" + uncommitted changes" if changes.strip() else "")


def run(extracted, schematic, sizing, gds=None, out=None, command="suction-gain wiring-report"):
    try:
        if gds is None:
            raise WiringError(f"no layout given (--gds), so {HAND_NET} cannot be checked by hand")
        report = build(extracted, schematic, sizing, gds)
        if out:
            first_line = (f"Generated by `{command}` at commit {commit(Path.cwd())}; edit the "
                          f"generator, not this file.")
        else:
            first_line = f"Printed by `{command}`."
        text = render(report, first_line)
        if out:
            Path(out).write_text(text)
    except WiringError as error:
        print(f"wiring report: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    failures = report.failures()
    for pair in failures:
        print(f"wiring report: {pair.name()} out of balance: {pair.first.name} "
              f"{pair.first.total:.2f} fF, {pair.second.name} {pair.second.total:.2f} fF, "
              f"difference {pair.difference:.2f} fF ({pair.percent:.1f} %)")
    hand = report.hand
    if not hand.agrees:
        print(f"wiring report: {hand.name} by hand {hand.grounded:.2f} fF against Magic's "
              f"{hand.magic_total:.2f} fF, a ratio of {hand.ratio:.2f}, more than "
              f"{100 * HAND_TOLERANCE:.0f} % from 1")
    if failures or not hand.agrees:
        print(f"wiring report: FAIL, {len(failures)} pair(s) out of balance"
              + ("" if hand.agrees else f" and the hand figure of {hand.name} off"))
        return 1
    print(f"wiring report: PASS, {len(report.pairs)} pairs within {LIMIT_FF:g} fF or "
          f"{LIMIT_PERCENT:g} %, and {hand.name} by hand within {100 * HAND_TOLERANCE:.0f} % "
          "of Magic")
    return 0
