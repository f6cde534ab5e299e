"""Magic's netlist of a block with each device's fingers merged back into the schematic's device."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

FINGER_TOLERANCE = 0.005
KIT_MOS = re.compile(r"^sky130_fd_pr__\w*[np]fet_", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s[$;].*")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
DUMMY_PREFIX = "Xdummy"


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (2u, 1.5f, 3meg)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower()
    unit = "meg" if suffix.startswith("meg") else suffix[:1]
    if unit not in SCALE:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[unit]


def same(first, second, relative=1e-9):
    return math.isclose(first, second, rel_tol=relative, abs_tol=1e-12)


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict

    @property
    def width(self):
        return self.parameters["w"]

    @property
    def length(self):
        return self.parameters["l"]

    @property
    def fingers(self):
        return self.parameters.get("nf", 1.0)

    def is_dummy(self):
        return self.drain.upper() == self.gate.upper() == self.source.upper()

    def describe(self):
        return (f"{self.name} ({self.model} w={self.width:g} l={self.length:g}, "
                f"{self.drain} {self.gate} {self.source} {self.bulk})")

    def line(self):
        values = " ".join(f"{key}={value:.10g}" for key, value in self.parameters.items())
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"{values}")


@dataclass
class Netlist:
    path: Path
    cell: str
    header: str
    devices: list = field(default_factory=list)
    kept: list = field(default_factory=list)
    wiring: list = field(default_factory=list)


def logical_lines(path, text):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{path}:{line_number}: continuation before any line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line))
    return lines


def find_subcircuit(lines, cell):
    """Index of the .subckt line of `cell` among logical lines, or None."""
    for index, (_, line) in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            return index
    return None


def parse_mos(where, words, nodes, required):
    if len(nodes) != 5:
        raise MergeError(f"{where}: garbled line, {words[0]} has {len(nodes) - 1} terminals "
                         f"and not 4")
    parameters = {}
    for word in words[len(nodes) + 1:]:
        key, sign, value = word.partition("=")
        if not sign or not key:
            raise MergeError(f"{where}: garbled line, {words[0]} has '{word}'")
        try:
            parameters[key.lower()] = number(value)
        except ValueError:
            raise MergeError(f"{where}: garbled line, {words[0]} has '{word}'") from None
    missing = [key for key in required if key not in parameters]
    if missing:
        raise MergeError(f"{where}: garbled line, {words[0]} has no {', '.join(missing)}")
    if parameters["w"] <= 0 or parameters["l"] <= 0 or parameters.get("nf", 1) < 1:
        raise MergeError(f"{where}: garbled line, {words[0]} has a size out of range")
    return Mos(words[0], *nodes[:4], nodes[4], parameters)


def read(path, cell, source="magic"):
    """The MOS devices, other devices and wiring capacitors of one subcircuit of Magic's
    netlist, a schematic or a merged netlist."""
    schematic = source == "schematic"
    required = ("w", "l") if schematic else ("w", "l") + AREAS
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path}: no such netlist")
    try:
        lines = logical_lines(path, path.read_text())
    except UnicodeDecodeError as error:
        raise MergeError(f"{path}: unreadable netlist ({error})") from None

    start = find_subcircuit(lines, cell)
    if start is None:
        raise MergeError(f"{path}: no subcircuit {cell}")
    header = lines[start][1].split()
    netlist = Netlist(path, header[1], " ".join(header))

    for line_number, line in lines[start + 1:]:
        where = f"{path}:{line_number}"
        words = line.split()
        letter = words[0][0].lower()
        if words[0].lower() == ".ends":
            break
        if letter == "x":
            nodes = []
            for word in words[1:]:
                if "=" in word or word.lower() == "params:":
                    break
                nodes.append(word)
            if len(nodes) < 2:
                raise MergeError(f"{where}: garbled line, {words[0]} has no model")
            if KIT_MOS.match(nodes[-1]):
                device = parse_mos(where, words, nodes, required)
                if source == "magic" and device.fingers != 1:
                    raise MergeError(f"{where}: {device.name} has nf={device.fingers:g}, and "
                                     f"Magic writes one device for each finger")
                if device.fingers != round(device.fingers):
                    raise MergeError(f"{where}: garbled line, {device.name} has "
                                     f"nf={device.fingers:g}")
                netlist.devices.append(device)
            else:
                netlist.kept.append(line)
        elif letter == "c" and not schematic:
            try:
                value = number(words[3])
            except (IndexError, ValueError):
                raise MergeError(f"{where}: garbled line, {words[0]} has no value") from None
            netlist.wiring.append((line, value))
        elif letter in "rd" or schematic:
            netlist.kept.append(line)
        else:
            raise MergeError(f"{where}: unparsed line '{line}'")
    else:
        raise MergeError(f"{path}: no .ends for {cell}")
    return netlist


def finger_width(device):
    return device.width / device.fingers


def takes(device, finger):
    return (finger.model.lower() == device.model.lower()
            and same(finger.length, device.length, 1e-6)
            and finger.gate.upper() == device.gate.upper()
            and finger.bulk.upper() == device.bulk.upper()
            and sorted((finger.drain.upper(), finger.source.upper()))
            == sorted((device.drain.upper(), device.source.upper())))


def merge_device(device, pool):
    """The schematic's device with the areas of its fingers, which leave the pool."""
    count = round(device.fingers)
    target = finger_width(device)
    candidates = [finger for finger in pool if takes(device, finger)]
    fitting = [finger for finger in candidates
               if abs(finger.width - target) <= FINGER_TOLERANCE * target * (1 + 1e-9)]
    if len(fitting) < count:
        off = [finger for finger in candidates if all(finger is not fit for fit in fitting)]
        if off:
            finger = off[0]
            error = 100 * (finger.width - target) / target
            raise MergeError(f"{device.name}: finger {finger.name} is w={finger.width:g}, "
                             f"{error:+.3f} % off the schematic's {target:g} per finger")
        raise MergeError(f"{device.name}: {len(fitting)} of {count} fingers found "
                         f"({device.model} w={target:g} l={device.length:g} between "
                         f"{device.drain} and {device.source}, gate {device.gate}, "
                         f"bulk {device.bulk})")

    taken = fitting[:count]
    chosen = {id(finger) for finger in taken}
    pool[:] = [finger for finger in pool if id(finger) not in chosen]
    sums = dict.fromkeys(AREAS, 0.0)
    for finger in taken:
        # a finger drawn the other way round gives its drain area to the schematic's source
        flipped = (finger.drain.upper() != device.drain.upper()
                   and device.drain.upper() != device.source.upper())
        for key in AREAS:
            sums[SWAPPED[key] if flipped else key] += finger.parameters[key]
    parameters = {key: value for key, value in device.parameters.items() if key not in AREAS}
    parameters.update(sums)
    return Mos(device.name, device.drain, device.gate, device.source, device.bulk,
               device.model, parameters)


def merge_dummies(fingers):
    groups = {}
    for finger in fingers:
        key = (finger.drain.upper(), finger.bulk.upper(), finger.model.lower(),
               round(finger.length, 6))
        groups.setdefault(key, []).append(finger)
    merged = []
    for index, group in enumerate(groups.values(), 1):
        first = group[0]
        parameters = {"w": sum(finger.width for finger in group), "l": first.length,
                      "nf": len(group)}
        for key in AREAS:
            parameters[key] = sum(finger.parameters[key] for finger in group)
        merged.append(Mos(f"{DUMMY_PREFIX}{index}", first.drain, first.drain, first.drain,
                          first.bulk, first.model, parameters))
    return merged


def merge(extracted, schematic):
    """Magic's netlist with the schematic's devices in its order, then the dummies."""
    pool = list(extracted.devices)
    devices = [merge_device(device, pool) for device in schematic.devices]

    dummies = [finger for finger in pool if finger.is_dummy()]
    left = [finger for finger in pool if not finger.is_dummy()]
    if left:
        more = f" and {len(left) - 1} more" if len(left) > 1 else ""
        raise MergeError(f"{left[0].describe()}: no schematic device takes this finger{more}")
    names = {device.name.lower() for device in schematic.devices}
    merged_dummies = merge_dummies(dummies)
    clash = [dummy.name for dummy in merged_dummies if dummy.name.lower() in names]
    if clash:
        raise MergeError(f"{clash[0]}: the schematic already has a device of this name")

    return Netlist(extracted.path, extracted.cell, extracted.header, devices + merged_dummies,
                   list(extracted.kept), list(extracted.wiring))


def text(merged, command, extracted_path, schematic_path):
    lines = [f"* {merged.cell}: written by {command} from {extracted_path} and {schematic_path}",
             merged.header]
    lines += [device.line() for device in merged.devices]
    lines += merged.kept
    lines += [line for line, _ in merged.wiring]
    lines.append(f".ends {merged.cell}")
    return "\n".join(lines) + "\n"


# comparison of two netlists of one block

def widths(netlist):
    found = {}
    for device in netlist.devices:
        key = f"{device.model.lower().removeprefix('sky130_fd_pr__')} l={device.length:g}"
        found[key] = found.get(key, 0.0) + device.width
    return found


def junctions(netlist, kind, spelling):
    """Area (kind 'a') or perimeter ('p') of the junctions on each net."""
    found = {}
    for device in netlist.devices:
        for net, key in ((device.drain, f"{kind}d"), (device.source, f"{kind}s")):
            spelling.setdefault(net.upper(), net)
            found[net.upper()] = found.get(net.upper(), 0.0) + device.parameters[key]
    return found


def verdict(first, second, relative=1e-9):
    if same(first, second):
        return "equal"
    if same(first, second, relative):
        return f"within {100 * relative:g} %"
    return "DIFFERENT"


def compare(first, second):
    """Rows (figure, first, second, verdict) and the nets whose junctions differ."""
    rows = [("devices", len(first.devices), len(second.devices), ""),
            ("wiring capacitors", len(first.wiring), len(second.wiring),
             verdict(len(first.wiring), len(second.wiring)))]
    first_fF = sum(value for _, value in first.wiring) * 1e15
    second_fF = sum(value for _, value in second.wiring) * 1e15
    rows.append(("wiring capacitance (fF)", first_fF, second_fF, verdict(first_fF, second_fF)))
    # resistors, diodes and other instances pass through the merge line for line
    kept = [" ".join(line.split()).lower() for line in first.kept]
    other = [" ".join(line.split()).lower() for line in second.kept]
    rows.append(("other elements", len(kept), len(other),
                 "equal" if sorted(kept) == sorted(other) else "DIFFERENT"))

    # fingers may differ from the schematic's width by the merge's own tolerance
    first_widths, second_widths = widths(first), widths(second)
    for key in sorted(set(first_widths) | set(second_widths)):
        one, other = first_widths.get(key, 0.0), second_widths.get(key, 0.0)
        rows.append((f"width {key} (um)", one, other, verdict(one, other, FINGER_TOLERANCE)))

    differing = []
    for kind, label in (("a", "junction area (um2)"), ("p", "junction perimeter (um)")):
        spelling = {}
        one, other = junctions(first, kind, spelling), junctions(second, kind, spelling)
        nets = sorted(set(one) | set(other))
        found = [(f"{label} on {spelling[net]}", one.get(net, 0.0), other.get(net, 0.0),
                  "DIFFERENT")
                 for net in nets if not same(one.get(net, 0.0), other.get(net, 0.0))]
        rows.append((f"{label}, {len(nets)} nets", sum(one.values()), sum(other.values()),
                     "DIFFERENT" if found else "equal on each"))
        differing += found
    return rows, differing


def differs(rows, differing):
    return bool(differing) or any(row[3] == "DIFFERENT" for row in rows)


def table(rows, differing, first="magic", second="merged"):
    lines = [f"{'':34} {first:>12} {second:>12}"]
    for label, one, other, mark in rows + differing:
        lines.append(f"{label:34} {one:12.6g} {other:12.6g}  {mark}".rstrip())
    return "\n".join(lines)


def run(cell, extracted_path, schematic_path, out_path, command="suction-gain merge-extraction"):
    """Write the merged netlist; the comparison's rows and differing nets, and its path."""
    extracted = read(extracted_path, cell)
    schematic = read(schematic_path, cell, "schematic")
    merged = merge(extracted, schematic)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text(merged, command, extracted_path, schematic_path))
    rows, differing = compare(extracted, read(out_path, cell, "merged"))
    return rows, differing, out_path
