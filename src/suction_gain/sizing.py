"""Sizing of pfb_ota and fc_ota from the gm/ID tables and the design spec."""

import json
import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import core, tables
from .lookup import Tables, corners as read_corners
from .tables import TableError

# The tables hold devices of 2 um fingers, and the kit's per-width figures move with the finger
# width (narrow-width effect), so every device is drawn in fingers of the tables' width
FINGER_WIDTHS = (tables.FINGER_WIDTH,)
# the drawn core's wiring slows the cascode current's approach to its target: 10 passes with it
PASSES = 16
BISECTIONS = 36
SLOW = "ss_hot"
COLD = "ss_cold"
ROLES = ("m0", "m1", "m2", "m3", "m4", "m5", "m6", "copy", "dac", "sense", "sense_tail",
         "share")


class SizingError(RuntimeError):
    pass


# design spec

def _number(table, key, where, positive=True):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise SizingError(f"{where}: {key} must be positive, not {value!r}")
    return float(value)


def _choices(table, key, where):
    value = table.get(key)
    values = value if isinstance(value, list) else [value]
    if not values:
        raise SizingError(f"{where}: {key} has no candidates")
    return [_number({key: item}, key, where) for item in values]


@dataclass(frozen=True)
class Role:
    name: str
    device: str
    lengths: tuple
    gm_ids: tuple
    extra: dict = field(default_factory=dict)


def load_spec(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no design spec at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path} cannot be read as TOML: {error}") from None
    spec = {"path": str(path)}
    try:
        spec["cell"] = str(data["cell"])
        spec["baseline"] = str(data["baseline"])
        spec["corners"] = str(data["corners"])
        spec["baseline_limits"] = str(data["baseline_limits"])
        sections = {name: data[name] for name in ("load", "targets", "bias", "swing", "trim",
                                                  "cmfb", "devices")}
    except KeyError as error:
        raise SizingError(f"{path}: missing {error.args[0]}") from None
    for name, section in sections.items():
        if not isinstance(section, dict):
            raise SizingError(f"{path}: [{name}] must be a table")
    load, targets, bias = sections["load"], sections["targets"], sections["bias"]
    swing, trim, cmfb = sections["swing"], sections["trim"], sections["cmfb"]
    spec["cload"] = _number(load, "cload_pf", f"{path} [load]") * 1e-12
    spec["wiring"] = _number(load, "wiring_pf", f"{path} [load]", positive=False) * 1e-12
    for key in ("ugf_mhz", "ugf_margin", "phase_margin_deg", "fold_pole_ratio",
                "current_budget_ua"):
        spec[key] = _number(targets, key, f"{path} [targets]")
    spec["phase_margin_margin_deg"] = _number(targets, "phase_margin_margin_deg",
                                              f"{path} [targets]", positive=False)
    for key in ("ibias_ua", "bias_ua", "trim_bias_ua"):
        spec[key] = _number(bias, key, f"{path} [bias]", positive=False)
    spec["cascode_diode_density"] = _number(bias, "cascode_diode_density", f"{path} [bias]")
    if spec["cascode_diode_density"] < 1:
        raise SizingError(f"{path} [bias]: cascode_diode_density must be 1 or more, so that the "
                          "resistor never has to raise the gate")
    for key in ("differential_v", "vcm_min", "vcm_max", "vcm_step", "drain_margin_v",
                "y_margin_v"):
        spec[key] = _number(swing, key, f"{path} [swing]")
    spec["levels"] = [_number({"v": v}, "v", f"{path} [swing] levels_v", positive=False)
                      for v in _list(swing, "levels_v", f"{path} [swing]")]
    spec["sense_ends"] = [_number({"v": v}, "v", f"{path} [swing] sense_ends_v")
                          for v in _list(swing, "sense_ends_v", f"{path} [swing]")]
    if spec["vcm_min"] >= spec["vcm_max"]:
        raise SizingError(f"{path} [swing]: vcm_min must be below vcm_max")
    spec["bits"] = int(_number(trim, "bits", f"{path} [trim]"))
    for key in ("allowance_low_ua", "allowance_high_ua"):
        spec[key] = _number(trim, key, f"{path} [trim]", positive=False)
    for key in ("lsb_max_ua", "first_iadj_ua"):
        spec[key] = _number(trim, key, f"{path} [trim]")
    spec["candidate_codes"] = int(_number(trim, "candidate_codes", f"{path} [trim]"))
    spec["candidate_reach"] = int(_number(trim, "candidate_reach", f"{path} [trim]"))
    if spec["candidate_reach"] < spec["candidate_codes"]:
        raise SizingError(f"{path} [trim]: candidate_reach must be at least candidate_codes")
    spec["end_margin_codes"] = _number(trim, "end_margin_codes", f"{path} [trim]",
                                       positive=False)
    spec["measured"] = measured_ends(trim.get("measured"), f"{path} [trim.measured]")
    spec["core_wiring"] = measured_wiring(data.get("wiring"), f"{path} [wiring]")
    for key in ("tail_ua", "resistor_kohm", "mirror_ratio", "fixed_share", "diode_min_ua"):
        spec[key] = _number(cmfb, key, f"{path} [cmfb]")
    if not 0 < spec["fixed_share"] < 1:
        raise SizingError(f"{path} [cmfb]: fixed_share must lie between 0 and 1")
    roles = {}
    for name in ROLES:
        entry = sections["devices"].get(name)
        where = f"{path} [devices.{name}]"
        if not isinstance(entry, dict):
            raise SizingError(f"{where} is missing")
        device = entry.get("device")
        if device not in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"):
            raise SizingError(f"{where}: unknown device {device!r}")
        extra = {key: _number(entry, key, where, positive=False) for key in entry
                 if key not in ("device", "l", "gm_id")}
        gm_ids = () if name in ("copy", "dac") else tuple(_choices(entry, "gm_id", where))
        roles[name] = Role(name, device, tuple(_choices(entry, "l", where)), gm_ids, extra)
    if "vdsat_max_v" not in roles["m2"].extra or "gain_min" not in roles["m3"].extra:
        raise SizingError(f"{path}: [devices.m2] needs vdsat_max_v and [devices.m3] gain_min")
    if "switch_drop_v" not in roles["dac"].extra:
        raise SizingError(f"{path}: [devices.dac] needs switch_drop_v")
    for name in ("copy", "dac"):
        if roles[name].extra.get("finger_um") not in FINGER_WIDTHS:
            raise SizingError(f"{path}: [devices.{name}] needs finger_um, one of "
                              f"{', '.join(f'{w:g}' for w in FINGER_WIDTHS)}")
    if "from_bit" not in roles["copy"].extra:
        raise SizingError(f"{path}: [devices.copy] needs from_bit")
    spec["roles"] = roles
    return spec


MEASURED_KEYS = ("run", "low_corner", "low_crossing_ua", "low_allowance_ua", "high_corner",
                 "high_crossing_ua", "high_allowance_ua", "level_spread_ua")


def measured_ends(table, where):
    """The second pass's figures, measured on the schematic: None when the spec has none yet.

    Each end has its corner, its nominal crossing and its allowance (three sigma of its own
    spread), all in uA of IADJ; level_spread_ua is how far the crossing moves under the 0 V one
    over the swing. A missing, unknown or garbled figure is an error, never a first pass.
    """
    if table is None:
        return None
    if not isinstance(table, dict):
        raise SizingError(f"{where} must be a table")
    unknown = sorted(set(table) - set(MEASURED_KEYS))
    if unknown:
        raise SizingError(f"{where}: unknown key {unknown[0]}")
    found = {}
    for key in ("run", "low_corner", "high_corner"):
        value = table.get(key)
        if not isinstance(value, str) or not value.strip():
            raise SizingError(f"{where}: {key} must be a name, not {value!r}")
        found[key] = value.strip()
    for key in ("low_crossing_ua", "high_crossing_ua", "level_spread_ua"):
        found[key] = _number(table, key, where)
    for key in ("low_allowance_ua", "high_allowance_ua"):
        found[key] = _number(table, key, where, positive=False)
        if found[key] < 0:
            raise SizingError(f"{where}: {key} must not be negative, not {table[key]!r}")
    if found["low_crossing_ua"] > found["high_crossing_ua"]:
        raise SizingError(f"{where}: the low crossing, {found['low_crossing_ua']:g} uA, lies "
                          f"above the high one, {found['high_crossing_ua']:g} uA")
    return found


WIRING_KEYS = ("run", "x_ff_per_finger", "x_coupling_ff_per_finger", "out_ff_per_finger",
               "y_ff_per_finger")


def measured_wiring(table, where):
    """Wiring of the drawn core per finger, in fF: None before the core is drawn.

    x_ff_per_finger is the wiring of one folding node to everything but the other folding node,
    x_coupling_ff_per_finger the coupling between the two, each over the fingers on that node.
    """
    if table is None:
        return None
    if not isinstance(table, dict):
        raise SizingError(f"{where} must be a table")
    unknown = sorted(set(table) - set(WIRING_KEYS))
    if unknown:
        raise SizingError(f"{where}: unknown key {unknown[0]}")
    run = table.get("run")
    if not isinstance(run, str) or not run.strip():
        raise SizingError(f"{where}: run must name the run, not {run!r}")
    found = {"run": run.strip()}
    for key in WIRING_KEYS[1:]:
        found[key] = _number(table, key, where, positive=False)
        if found[key] < 0:
            raise SizingError(f"{where}: {key} must not be negative, not {table[key]!r}")
    return found


def _list(table, key, where):
    value = table.get(key)
    if not isinstance(value, list) or not value:
        raise SizingError(f"{where}: {key} must be a list")
    return value


# widths in whole fingers

def fingers(width):
    """Finger width and count nearest a total width, preferring the widest finger within 10 %."""
    if not math.isfinite(width) or width <= 0:
        raise SizingError(f"width {width!r} um cannot be drawn")
    if width < FINGER_WIDTHS[0]:
        return FINGER_WIDTHS[0], 1
    options = []
    for finger in FINGER_WIDTHS:
        count = max(1, round(width / finger))
        options.append((abs(count * finger - width) / width, finger, count))
    close = [option for option in options if option[0] <= 0.10]
    _, finger, count = max(close, key=lambda option: option[1]) if close else min(options)
    return finger, count


@dataclass(frozen=True)
class Device:
    role: str
    device: str
    l: float
    finger_width: float
    nf: int

    @property
    def w(self):
        return round(self.finger_width * self.nf, 6)


def drawn(role, device, l, width):
    finger, count = fingers(width)
    return Device(role, device, l, finger, count)


# checks of the sizing bounds

def trim_ends(crossings, allowance_low, allowance_high, bits, lsb_max, ibias, lsb_min=0.0,
              margin_codes=0.0):
    """Base units and LSB of the DAC from the lowest and highest crossings (all in uA).

    The LSB is IBIAS over a whole number of reference units, and the base a whole number of
    LSBs, at least one. Each end keeps its allowance and margin_codes more beyond its crossing.
    The finest LSB of at least lsb_min whose range holds both is kept, with the base where both
    ends have the same spare codes, or at one unit when that is lower. When none does, the ends
    do not fit: the base goes to one unit if the low end is short, the LSB to its largest if the
    span is too wide, and the problems say why.
    """
    if not crossings:
        raise SizingError("no crossings to place the trim range on")
    for name, value in crossings.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"crossing at {name} is {value!r}, not a positive current")
    if not 0 <= lsb_min <= lsb_max:
        raise SizingError(f"the least LSB, {lsb_min:g} uA, must lie between 0 and the largest, "
                          f"{lsb_max:g} uA")
    low, high = min(crossings.values()), max(crossings.values())
    codes = 2 ** bits - 1
    coarsest = math.ceil(ibias / lsb_max)
    # the margin in codes moves with the LSB, so the span is solved for it
    bottom, top = low - allowance_low, high + allowance_high
    needed = max(top - bottom, 1e-12)
    finest = max(coarsest, math.floor(ibias * (codes - 2 * margin_codes) / needed)
                 if codes > 2 * margin_codes else coarsest)
    if lsb_min > 0:
        finest = max(coarsest, min(finest, math.floor(ibias / lsb_min + 1e-9)))
    for units in range(finest, coarsest - 1, -1):
        lsb = ibias / units
        # the middle of the bases that fit leaves the same spare codes at both ends, unless
        # that falls under one unit
        lowest = math.ceil((top / lsb + margin_codes) - codes - 1e-9)
        most = math.floor(bottom / lsb - margin_codes + 1e-9)
        if max(1, lowest) <= most:
            base = max(1, (lowest + most) // 2)
            break
    else:
        lsb = ibias / coarsest
        if needed / (codes - 2 * margin_codes or 1) > lsb or codes <= 2 * margin_codes:
            base = max(1, round((bottom + top) / (2 * lsb) - codes / 2))
        else:
            units = max(coarsest, math.floor(ibias * (codes + 1 - margin_codes) / top))
            if lsb_min > 0:
                units = max(coarsest, min(units, math.floor(ibias / lsb_min + 1e-9)))
            lsb = ibias / units
            base = 1
        units = round(ibias / lsb)
    problems = []
    if codes <= 2 * margin_codes or needed / (codes - 2 * margin_codes) > ibias / coarsest:
        problems.append(f"the crossings from {low:.2f} to {high:.2f} uA with allowances of "
                        f"{allowance_low:g} and {allowance_high:g} uA and {margin_codes:g} codes "
                        f"at each end need an LSB coarser than the largest of {lsb_max:g} uA")
    room_low = low / lsb - base
    room_high = base + codes - high / lsb
    if room_low < allowance_low / lsb + margin_codes - 1e-9:
        problems.append(f"the low end leaves {room_low * lsb:.2f} uA ({room_low:.1f} codes) "
                        f"below the lowest crossing against an allowance of {allowance_low:g} uA "
                        f"and {margin_codes:g} codes")
    if room_high < allowance_high / lsb + margin_codes - 1e-9:
        problems.append(f"the high end leaves {room_high * lsb:.2f} uA ({room_high:.1f} codes) "
                        f"above the highest crossing against an allowance of "
                        f"{allowance_high:g} uA and {margin_codes:g} codes")
    return {"bits": bits, "lsb_ua": lsb, "reference_units": units, "base_units": base,
            "iadj_min_ua": base * lsb, "iadj_max_ua": (base + codes) * lsb,
            "room_low_codes": room_low, "room_high_codes": room_high,
            "fits": not problems, "problems": problems}


def level_lsb(spec):
    """The least LSB at which the first candidate codes span the crossing's spread over the swing.

    loop_gain reads down from the highest code under the 0 V crossing until candidate_codes of
    them qualify. The highest lies up to one code under the crossing, so the first candidate_codes
    reach candidate_codes - 1 codes under it; where that covers how far the crossing moves at an
    end of the swing they all qualify and no further code is read.
    """
    spans = spec["candidate_codes"] - 1
    if spans < 1:
        raise SizingError(f"{spec['path']} [trim]: candidate_codes must be 2 or more to span "
                          "the crossing's spread over the swing")
    return spec["measured"]["level_spread_ua"] / spans


def place_trim(spec, crossings):
    """The DAC's ends: the second pass from the measured ends when the spec has them, else the
    first pass from the predicted crossings (in A) with the spec's allowances."""
    measured = spec["measured"]
    if measured is None:
        ends = trim_ends({name: value * 1e6 for name, value in crossings.items()},
                         spec["allowance_low_ua"], spec["allowance_high_ua"], spec["bits"],
                         spec["lsb_max_ua"], spec["ibias_ua"],
                         margin_codes=spec["end_margin_codes"])
        ends["pass"] = "first"
        return ends
    ends = trim_ends({measured["low_corner"]: measured["low_crossing_ua"],
                      measured["high_corner"]: measured["high_crossing_ua"]},
                     measured["low_allowance_ua"], measured["high_allowance_ua"], spec["bits"],
                     spec["lsb_max_ua"], spec["ibias_ua"],
                     lsb_min=min(spec["lsb_max_ua"], level_lsb(spec)),
                     margin_codes=spec["end_margin_codes"])
    ends["pass"] = "second"
    return ends


def trim_lines(spec, trim):
    """The report's lines on where the trim ends come from and whether they fit."""
    lines = []
    measured = spec["measured"]
    if trim.get("pass") == "second":
        lines.append(f"  Trim ends: second pass, from the crossings measured at "
                     f"{measured['low_corner']} ({measured['low_crossing_ua']:g} uA) and "
                     f"{measured['high_corner']} ({measured['high_crossing_ua']:g} uA)")
        lines.append(f"  with allowances of {measured['low_allowance_ua']:g} uA (low) and "
                     f"{measured['high_allowance_ua']:g} uA (high), three sigma of each end's "
                     f"spread, and {spec['end_margin_codes']:g} codes more at each end")
        lines.append(f"  The LSB is at least {measured['level_spread_ua']:g} uA / "
                     f"{spec['candidate_codes'] - 1}, so that at that spread of the crossing over "
                     f"the swing loop_gain's first {spec['candidate_codes']} candidate codes "
                     "qualify;")
        lines.append(f"  a wider spread at a corner costs more reads, down to "
                     f"{spec['candidate_reach']} codes under the crossing")
        lines.append(f"  Measured by {measured['run']}")
    else:
        lines.append(f"  Trim ends: first pass, from the predicted crossings with allowances of "
                     f"{spec['allowance_low_ua']:g} uA (low) and {spec['allowance_high_ua']:g} "
                     f"uA (high) and {spec['end_margin_codes']:g} codes more at each end")
    which = "measured" if trim.get("pass") == "second" else "predicted"
    lines.append(f"  Room beyond the {which} ends: {trim['room_low_codes']:.1f} codes under the "
                 f"lowest, {trim['room_high_codes']:.1f} codes over the highest")
    if trim["fits"]:
        lines.append("  The crossings and both allowances fit in the 128 codes.")
    else:
        lines.append("  The crossings and the allowances do NOT fit in the 128 codes:")
        lines.extend(f"    {problem}" for problem in trim["problems"])
    return lines


def vcm_window(rows, vcm_min, vcm_max):
    """The VCM inside the window that leaves the most headroom in the worst row.

    rows maps a VCM to {label: VDS - VDSAT}. Ties in the worst row, which happen when a row that
    does not move with VCM is the least, go to the VCM with the better next rows. A window where
    some row is negative at every VCM is refused, naming the row that limits the best VCM.
    """
    if not rows:
        raise SizingError("no VCM was evaluated")
    best = None
    for vcm, margins in sorted(rows.items()):
        if not vcm_min - 1e-9 <= vcm <= vcm_max + 1e-9:
            continue
        ranked = sorted(margins.values())
        if best is None or ranked > best[2]:
            best = (vcm, min(margins, key=margins.get), ranked)
    if best is None:
        raise SizingError(f"no VCM was evaluated between {vcm_min:g} and {vcm_max:g} V")
    if best[2][0] < 0:
        raise SizingError(f"no VCM between {vcm_min:g} and {vcm_max:g} V keeps every device above "
                          f"its VDSAT: at the best, {best[0]:.3f} V, {best[1]} is "
                          f"{-1000 * best[2][0]:.0f} mV short")
    return best[0], best[1], best[2][0]


def check_sense_tails(rows):
    """Refuse a sizing that leaves a CMFB sense tail below its VDSAT."""
    short = {label: margin for label, margin in rows.items() if margin < 0}
    if short:
        label = min(short, key=short.get)
        raise SizingError(f"CMFB sense tail below its VDSAT: {label} is "
                          f"{-1000 * short[label]:.0f} mV short; sizing refused")


def check_budget(currents, budget):
    """Refuse a sizing whose total current exceeds the budget at any corner (uA)."""
    name, current = worst(currents, largest=True)
    if current > budget:
        raise SizingError(f"total current {current:.1f} uA at {name} exceeds the budget of "
                          f"{budget:g} uA")
    return name


def check_headroom(rows):
    """Refuse a sizing that leaves a device of the signal path below its VDSAT."""
    short = {label: margin for label, margin in rows.items() if margin < 0}
    if short:
        label = min(short, key=short.get)
        raise SizingError(f"{label} is {-1000 * short[label]:.0f} mV below its VDSAT")


def worst(values, largest):
    """The corner with the greatest (largest=True) or least value."""
    if not values:
        raise SizingError("no corners to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name} has no finite value")
    chosen = (max if largest else min)(values, key=values.get)
    return chosen, values[chosen]


# operating points at the bias that the mirrors set

class Evaluator:
    """Operating points of the sized devices at each corner, from the tables."""

    def __init__(self, spec, found, corner_list):
        self.found = found
        self.corners = {corner.name: corner for corner in corner_list}
        self.cache = {}

    def table(self, device, corner):
        return self.found.device(device, corner.process, corner.temp)

    def at_current(self, device, corner, current, vds, vsb=0.0):
        key = ("i", device, corner.name, round(current, 13), round(vds, 5), round(vsb, 5))
        if key not in self.cache:
            try:
                self.cache[key] = self.table(device.device, corner).at_id_w(
                    current / device.w, device.l, vds, vsb)
            except TableError as error:
                raise SizingError(f"{device.role} at {corner.name}: {error}") from None
        return self.cache[key]

    def at_vgs(self, device, corner, vgs, vds, vsb=0.0):
        key = ("v", device, corner.name, round(vgs, 7), round(vds, 5), round(vsb, 5))
        if key not in self.cache:
            try:
                self.cache[key] = self.table(device.device, corner).at_vgs(vgs, device.l, vds,
                                                                           vsb)
            except TableError as error:
                raise SizingError(f"{device.role} at {corner.name}: {error}") from None
        return self.cache[key]

    def coupled(self, device, corner, current, vds, vsb, low, high):
        """A device whose VDS and VSB move with its own VGS, solved for its current."""
        target = current / device.w

        def density(vgs):
            return self.at_vgs(device, corner, vgs, vds(vgs), vsb(vgs)).id_w

        if not density(low) <= target <= density(high):
            raise SizingError(f"{device.role} at {corner.name} cannot carry {current * 1e6:.2f} "
                              f"uA with VGS between {low:.3f} and {high:.3f} V")
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if density(middle) < target:
                low = middle
            else:
                high = middle
        vgs = 0.5 * (low + high)
        return self.at_vgs(device, corner, vgs, vds(vgs), vsb(vgs))

    def cross_pair(self, design, corner, vgs):
        m6, vx = design["devices"]["m6"], corner.vdd - design["vsd2"]
        return self.at_vgs(m6, corner, vgs, vgs, vx - vgs)


# one corner of a sized amplifier

def outputs(design, level):
    """Output voltages of the two sides at a differential output level."""
    return design["vcm"] + level / 2, design["vcm"] - level / 2


def side_point(ev, design, corner, vout):
    """Every device but the cross-coupled pair, with one output at vout."""
    devices, vcm = design["devices"], design["vcm"]
    vx = corner.vdd - design["vsd2"]
    found = {"vx": vx, "vout": vout}
    found["m1"] = ev.coupled(devices["m1"], corner, design["i1"],
                             lambda vgs: vx - vcm + vgs, lambda vgs: vcm - vgs,
                             max(0.06, vcm - 1.19), vcm - 0.001)
    found["vs"] = vcm - found["m1"].vgs
    if found["vs"] < 0.05:
        raise SizingError(f"input tail at {corner.name} sits at {found['vs']:.3f} V")
    found["m0"] = ev.at_current(devices["m0"], corner, 2 * design["i1"], found["vs"])
    found["m2"] = ev.at_current(devices["m2"], corner, design["i2"], design["vsd2"])
    if design["cross"] and "copy" in devices:
        found["copy"] = ev.at_current(devices["copy"], corner, copy_unit_current(design),
                                      design["vsd2"])
    if vx - vout < 0.05 or vout - design["vy"] < 0.05:
        raise SizingError(f"output at {vout:.3f} V leaves no room for the cascodes at "
                          f"{corner.name}")
    found["m3"] = ev.at_current(devices["m3"], corner, design["i3"], vx - vout, design["vsd2"])
    found["m4"] = ev.at_current(devices["m4"], corner, design["i3"], vout - design["vy"],
                                design["vy"])
    found["m5"] = ev.at_current(devices["m5"], corner, design["i3"], design["vy"])
    found["share"] = ev.at_current(devices["share"], corner,
                                   (1 - design["fixed_share"]) * design["i3"], design["vy"])
    # source junctions of the cascodes, read as drain junctions at the same reverse bias
    found["cjs3"] = ev.at_vgs(devices["m3"], corner, found["m3"].vgs, design["vsd2"]).cjd_w
    found["cjs4"] = ev.at_vgs(devices["m4"], corner, found["m4"].vgs, design["vy"]).cjd_w
    return found


def cross_point(ev, design, corner, iadj):
    vx = corner.vdd - design["vsd2"]
    return ev.coupled(design["devices"]["m6"], corner, iadj / 2, lambda vgs: vgs,
                      lambda vgs: vx - vgs, max(0.1, vx - 1.19), min(1.79, vx - 0.01))


def copy_unit_current(design):
    """One copy finger carries half of 2**from_bit LSBs; the lower bits are not copied."""
    return 2 ** design["copy_from_bit"] * design["lsb"] / 2


def copy_units(design, iadj):
    """Copy fingers that are on beside each M2 at an IADJ, from the code at or below it."""
    code = max(0, math.floor(iadj / design["lsb"] - design["trim"]["base_units"] + 1e-6))
    return code // 2 ** design["copy_from_bit"] + design["copy_base_units"]


def copy_conductance(design, found, iadj):
    """Output conductance of the copy units that are on at a given IADJ, beside one M2.

    Before the copy unit is chosen, the copy is taken at the density and VSD of M2.
    """
    if "copy" not in found:
        return iadj / 2 * found["m2"].gds_w / found["m2"].id_w
    return copy_units(design, iadj) * design["devices"]["copy"].w * found["copy"].gds_w


def fingers_on(design):
    """Fingers with a terminal on X, on OUT and on Y of one half, as the core is drawn."""
    devices = design["devices"]
    on_x = devices["m1"].nf + devices["m2"].nf + devices["m3"].nf
    if design["cross"]:
        # M6 has its drain on one X and its gate on the other
        on_x += 2 * devices["m6"].nf
        if "copy" in devices:
            on_x += round(design["copy_width"] / devices["copy"].w)
    return {"x": on_x, "out": devices["m3"].nf + devices["m4"].nf,
            "y": devices["m4"].nf + devices["m5"].nf}


def wiring(design):
    """The drawn core's wiring on X, OUT and Y of one half, in farads, from its measured figures
    per finger; the XP to XN coupling apart and counted twice, because the two sides move apart."""
    measured = design.get("core_wiring")
    if measured is None:
        return {"x": 0.0, "x_coupling": 0.0, "out": 0.0, "y": 0.0}
    count = fingers_on(design)
    return {"x": measured["x_ff_per_finger"] * count["x"] * 1e-15,
            "x_coupling": 2 * measured["x_coupling_ff_per_finger"] * count["x"] * 1e-15,
            "out": measured["out_ff_per_finger"] * count["out"] * 1e-15,
            "y": measured["y_ff_per_finger"] * count["y"] * 1e-15}


def capacitances(design, found, m6):
    """Every capacitance on X, OUT and Y of one half, by its source, in farads."""
    devices = design["devices"]
    w = {name: devices[name].w for name in devices}
    drawn_wiring = wiring(design)
    x = {"M1 drain": found["m1"].cdd_w * w["m1"],
         "M2 drain": found["m2"].cdd_w * w["m2"],
         "M3 gate-source": found["m3"].cgs_w * w["m3"],
         "M3 source junction": found["cjs3"] * w["m3"]}
    if design["cross"]:
        x["IADJ/2 copy drains"] = (found["copy"] if "copy" in found else found["m2"]).cdd_w \
            * design["copy_width"]
        x["IADJ/2 copy switches"] = 0.0
        x["M6 drain and gate"] = (m6.cdd_w + m6.cgg_w + 2 * m6.cgd_w) * w["m6"]
    x["wiring"] = drawn_wiring["x"]
    x["XP to XN coupling, twice"] = drawn_wiring["x_coupling"]
    out = {"load": design["cload"], "wiring": design["wiring"], "core wiring": drawn_wiring["out"],
           "M3 drain": found["m3"].cdd_w * w["m3"], "M4 drain": found["m4"].cdd_w * w["m4"],
           "M1 gate (feedback)": found["m1"].cgg_w * w["m1"],
           "CMFB sense gate": design["sense_cgg"]}
    fixed = design["fixed_share"]
    y = {"M5 drain": found["m5"].cdd_w * w["m5"] * fixed,
         "CMFB share of M5, drain": found["share"].cdd_w * w["share"],
         "M4 gate-source": found["m4"].cgs_w * w["m4"],
         "M4 source junction": found["cjs4"] * w["m4"],
         "wiring": drawn_wiring["y"]}
    return x, out, y


def half(design, found, m6, iadj):
    devices = design["devices"]
    x, out, y = capacitances(design, found, m6)
    go_copy = copy_conductance(design, found, iadj) if design["cross"] else 0.0
    return core.HalfCircuit(
        gm1=found["m1"].gm_w * devices["m1"].w, go1=found["m1"].gds_w * devices["m1"].w,
        go2=found["m2"].gds_w * devices["m2"].w + go_copy,
        go6=m6.gds_w * devices["m6"].w if m6 else 0.0,
        gm6=m6.gm_w * devices["m6"].w if m6 else 0.0,
        gm3=(found["m3"].gm_w + found["m3"].gmbs_w) * devices["m3"].w,
        go3=found["m3"].gds_w * devices["m3"].w,
        gm4=(found["m4"].gm_w + found["m4"].gmbs_w) * devices["m4"].w,
        go4=found["m4"].gds_w * devices["m4"].w,
        go5=(found["m5"].gds_w * devices["m5"].w * design["fixed_share"]
             + found["share"].gds_w * devices["share"].w),
        cx=sum(x.values()), cout=sum(out.values()), cy=sum(y.values()))


def crossing(ev, design, corner, found):
    """IADJ in amperes where the full denominator reaches zero, and gm6 there."""
    vx = corner.vdd - design["vsd2"]
    low, high = max(0.1, vx - 1.19), min(1.5, vx - 0.01)
    width = design["devices"]["m6"].w

    def residual(vgs):
        m6 = ev.cross_pair(design, corner, vgs)
        iadj = 2 * m6.id_w * width
        circuit = half(design, found, m6, iadj)
        return circuit.gm6 - core.crossing_gm6(circuit), iadj, circuit

    if residual(low)[0] > 0:
        raise SizingError(f"at {corner.name} the pair is past the crossing at its least current")
    if residual(high)[0] < 0:
        raise SizingError(f"at {corner.name} the pair cannot reach the crossing with VGS up to "
                          f"{high:.2f} V")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if residual(middle)[0] < 0:
            low = middle
        else:
            high = middle
    _, iadj, circuit = residual(0.5 * (low + high))
    return iadj, circuit.gm6


def side(design, found, m6, iadj):
    circuit = half(design, found, m6, iadj)
    return core.Side(**vars(circuit), gmbs1=found["m1"].gmbs_w * design["devices"]["m1"].w,
                     gmbs6=m6.gmbs_w * design["devices"]["m6"].w if m6 else 0.0)


def level_gain(ev, design, corner, iadj, level, m6=None):
    """Differential gain with the outputs split by a level, both halves solved together."""
    out_a, out_b = outputs(design, level)
    a = side_point(ev, design, corner, out_a)
    b = side_point(ev, design, corner, out_b)
    if design["cross"] and m6 is None:
        m6 = cross_point(ev, design, corner, iadj)
    go0 = a["m0"].gds_w * design["devices"]["m0"].w
    go_dac = design["dac_go_per_a"] * iadj if design["cross"] else 0.0
    return core.two_sided(side(design, a, m6, iadj), side(design, b, m6, iadj), go0, go_dac,
                          design["gcm"])


def sense_pair(ev, design, corner, vout):
    """A split-tail sense pair with one gate at vout and the other at VCM."""
    devices, vcm, tail = design["devices"], design["vcm"], design["it"]
    # the sense drains fold into a PMOS source that sits as low under VDD as M2
    drain = corner.vdd - design["vsd2"]
    sense = devices["sense"]
    through = 0.0
    for _ in range(8):
        found = {}
        for name, gate, current in (("a", vout, tail - through), ("b", vcm, tail + through)):
            found[name] = ev.coupled(sense, corner, current,
                                     lambda vgs, g=gate: drain - g + vgs,
                                     lambda vgs, g=gate: g - vgs,
                                     max(0.06, gate - 1.19, gate - drain + 0.06), gate - 0.001)
        sources = {name: gate - found[name].vgs
                   for name, gate in (("a", vout), ("b", vcm))}
        through = (sources["b"] - sources["a"]) / design["resistor"]
        through = max(-0.9 * tail, min(0.9 * tail, through))
    margins = {}
    for name in ("a", "b"):
        sink = ev.at_current(devices["sense_tail"], corner, tail, max(sources[name], 0.05))
        margins[name] = sources[name] - sink.vdsat
    gm = found["b"].gm_w * sense.w
    return {"sources": sources, "margins": margins, "drain": drain,
            "gm_eff": gm / (1 + gm * design["resistor"] / 2), "through": through}


# headroom

def headroom_rows(ev, design, corner, iadj=None, ends=True):
    """VDS - VDSAT of every device at both swing ends, by label, in volts."""
    rows = {}
    swing = design["swing"]
    vcm = design["vcm"]
    top = side_point(ev, design, corner, vcm + swing)
    bottom = side_point(ev, design, corner, vcm - swing)
    rows["M0 input tail"] = top["vs"] - top["m0"].vdsat
    rows["M1 input pair"] = top["vx"] - top["vs"] - top["m1"].vdsat
    rows["M2 folding source"] = design["vsd2"] - top["m2"].vdsat
    rows["M3 at the top output"] = top["vx"] - (vcm + swing) - top["m3"].vdsat
    rows["M4 at the bottom output"] = vcm - swing - design["vy"] - bottom["m4"].vdsat
    rows["M5 lower sink"] = design["vy"] - top["m5"].vdsat
    rows["CMFB share of M5"] = design["vy"] - top["share"].vdsat
    if design["cross"] and iadj is not None:
        rows["IADJ/2 copy"] = design["vsd2"] - top["copy"].vdsat
        m6 = cross_point(ev, design, corner, iadj)
        tail = top["vx"] - m6.vgs
        unit = ev.at_current(design["devices"]["dac"], corner, design["lsb"],
                             max(0.05, tail - design["dac_drop"]))
        rows["DAC unit under T"] = tail - design["dac_drop"] - unit.vdsat
    if ends:
        rows.update(sense_rows(ev, design, corner, [vcm - swing, vcm + swing]))
    return rows


def sense_rows(ev, design, corner, levels):
    rows = {}
    for vout in levels:
        pair = sense_pair(ev, design, corner, vout)
        rows[f"sense tail, output at {vout:.3f} V"] = pair["margins"]["a"]
        rows[f"sense tail on VCM, output at {vout:.3f} V"] = pair["margins"]["b"]
    return rows


def vcm_rows(ev, design, vcm):
    """Headroom at ss_cold and ss_hot for one VCM: (rows, rows that rise with VCM)."""
    trial = dict(design, vcm=vcm)
    rows, rising = {}, {}
    for name in (COLD, SLOW):
        corner = ev.corners[name]
        found = headroom_rows(ev, trial, corner, ends=False)
        bottom = vcm - design["swing"]
        pair = sense_pair(ev, trial, corner, bottom)
        found["sense tail at the bottom output"] = pair["margins"]["a"]
        for label, value in found.items():
            rows[f"{label} ({name})"] = value
        for label in ("M0 input tail", "M4 at the bottom output",
                      "sense tail at the bottom output"):
            rising[f"{label} ({name})"] = found[label]
    return rows, rising


def choose_vcm(ev, design, spec):
    """Bisect the window for the VCM where the rising and falling headroom meet."""
    count = int(round((spec["vcm_max"] - spec["vcm_min"]) / spec["vcm_step"]))
    grid = [round(spec["vcm_min"] + index * spec["vcm_step"], 6) for index in range(count + 1)]
    evaluated = {}

    def balance(index):
        rows, rising = vcm_rows(ev, design, grid[index])
        evaluated[grid[index]] = rows
        falling = [rows[f"{label} ({name})"] for name in (COLD, SLOW)
                   for label in ("M1 input pair", "M3 at the top output")]
        return min(rising.values()) - min(falling)

    low, high = 0, len(grid) - 1
    if balance(low) < 0 and balance(high) > 0:
        while high - low > 1:
            middle = (low + high) // 2
            if balance(middle) < 0:
                low = middle
            else:
                high = middle
    return vcm_window(evaluated, spec["vcm_min"], spec["vcm_max"])


# the design procedure

def density(found, role, corner, gm_id, l, vds, vsb=0.0):
    try:
        return found.device(role.device, corner.process, corner.temp).at_gm_id(gm_id, l, vds, vsb)
    except TableError as error:
        raise SizingError(f"{role.name} at gm/ID {gm_id:g}, L = {l:g} um: {error}") from None


def pick_m2(ev, spec, tt, slow):
    """The least gm/ID, so the smallest M2, whose VDSAT at ss_hot stays under the limit."""
    role = spec["roles"]["m2"]
    limit = role.extra["vdsat_max_v"]
    tried = []
    for gm_id in sorted(role.gm_ids):
        point = density(ev.found, role, tt, gm_id, role.lengths[0], 0.2)
        unit = Device("m2", role.device, role.lengths[0], 2.0, 1)
        hot = ev.at_current(unit, slow, point.id_w * unit.w, 0.2)
        tried.append(f"{gm_id:g}: {1000 * hot.vdsat:.0f} mV")
        if hot.vdsat <= limit:
            return gm_id, point.id_w
    raise SizingError(f"no gm/ID of M2 keeps its VDSAT at ss_hot under {1000 * limit:.0f} mV "
                      f"({', '.join(tried)})")


def pick_m3(ev, spec, design, tt, slow):
    """The M3 with the highest folding pole (least Cgs per gm) that keeps gm/gds at the top
    output at ss_hot."""
    role = spec["roles"]["m3"]
    floor = role.extra["gain_min"]
    vsd = slow.vdd - design["vsd2"] - design["vcm"] - design["swing"]
    tried, best = [], None
    for length in sorted(role.lengths):
        for gm_id in sorted(role.gm_ids):
            point = density(ev.found, role, tt, gm_id, length, 0.4, 0.2)
            unit = Device("m3", role.device, length, 2.0, 1)
            hot = ev.at_current(unit, slow, point.id_w * unit.w, max(vsd, 0.05), design["vsd2"])
            ratio = (hot.gm_w + hot.gmbs_w) / hot.gds_w
            delay = point.cgs_w / (point.gm_w + point.gmbs_w)
            tried.append(f"{length:g} um at {gm_id:g}: {ratio:.1f}")
            if ratio >= floor and (best is None or delay < best[0]):
                best = (delay, length, gm_id, point.id_w)
    if best is None:
        raise SizingError(f"no M3 keeps gm/gds at {floor:g} at the top output at ss_hot "
                          f"({', '.join(tried)})")
    return best[1], best[2], best[3]


def pick_sense(ev, spec, design, tt):
    """The sense gm/ID that leaves the sense tails the most headroom at 0.75 V."""
    role = spec["roles"]["sense"]
    best = None
    for gm_id in role.gm_ids:
        point = density(ev.found, role, tt, gm_id, role.lengths[0], 0.3, 0.3)
        trial = dict(design)
        trial["devices"] = dict(design["devices"],
                                sense=drawn("sense", role.device, role.lengths[0],
                                            design["it"] / point.id_w))
        try:
            margin = min(min(sense_pair(ev, trial, ev.corners[name],
                                        min(spec["sense_ends"]))["margins"].values())
                         for name in (COLD, SLOW))
        except SizingError:
            continue
        if best is None or margin > best[0]:
            best = (margin, gm_id, trial["devices"]["sense"])
    if best is None:
        raise SizingError("no sense gm/ID can carry the tail current at the lowest output")
    return best[1], best[2]


def size_devices(ev, spec, design, choices):
    roles, tt = spec["roles"], ev.corners["tt"]
    devices = dict(design["devices"])
    currents = {"m0": 2 * design["i1"], "m1": design["i1"], "m2": design["i2"],
                "m3": design["i3"], "m4": design["i3"], "m5": design["i3"],
                "m6": design["iadj_hot"] / 2,
                "share": (1 - spec["fixed_share"]) * design["i3"]}
    bias = {"m0": (0.2, 0.0), "m1": (1.0, 0.2), "m4": (0.5, 0.2), "m5": (0.2, 0.0),
            "m6": (0.7, 0.8), "share": (0.2, 0.0)}
    for name, current in currents.items():
        if name in ("m2", "m3"):
            per_width = choices[name]
            length = choices[f"{name}_l"]
        else:
            role = roles[name]
            vds, vsb = bias[name]
            length = role.lengths[0]
            # the pair is sized where it carries the most, so every crossing is in reach
            where = ev.corners[SLOW] if name == "m6" else tt
            per_width = density(ev.found, role, where, role.gm_ids[0], length, vds, vsb).id_w
        # a drawn width within 10 % is kept, so the passes do not flip between finger counts
        old = devices.get(name)
        width = current / per_width
        if old is None or old.l != length or abs(width / old.w - 1) > 0.10:
            devices[name] = drawn(name, roles[name].device, length, width)
    return devices


def evaluate(ev, design, corner, iadj):
    found = side_point(ev, design, corner, design["vcm"])
    m6 = cross_point(ev, design, corner, iadj) if design["cross"] else None
    circuit = half(design, found, m6, iadj)
    ugf, phase = core.unity_crossing(circuit)
    fold = core.pole_frequency(circuit.gm3, circuit.cx)
    return {"found": found, "m6": m6, "circuit": circuit, "ugf": ugf, "pm": phase,
            "fold": fold}


def size_pfb(spec, found, corner_list):
    ev = Evaluator(spec, found, corner_list)
    names = [corner.name for corner in corner_list]
    for needed in ("tt", COLD, SLOW):
        if needed not in names:
            raise SizingError(f"the corners in {spec['corners']} lack {needed}")
    roles, tt, slow = spec["roles"], ev.corners["tt"], ev.corners[SLOW]
    design = {"cell": spec["cell"], "cross": True, "cload": spec["cload"],
              "wiring": spec["wiring"], "core_wiring": spec["core_wiring"], "swing": spec["differential_v"] / 4,
              "vcm": 1.0, "it": spec["tail_ua"] * 1e-6, "resistor": spec["resistor_kohm"] * 1e3,
              "iadj_hot": spec["first_iadj_ua"] * 1e-6, "dac_drop": roles["dac"].extra[
                  "switch_drop_v"], "lsb": 0.5e-6, "copy_width": 0.0, "sense_cgg": 0.0,
              "devices": {}}
    log = []

    # folding source: the least gm/ID under the VDSAT limit, VSD from its worst corner
    gm_id2, per_width2 = pick_m2(ev, spec, tt, slow)
    unit = Device("m2", roles["m2"].device, roles["m2"].lengths[0], 2.0, 1)
    design["vsd2"] = round(worst({corner.name: ev.at_current(unit, corner, per_width2 * unit.w,
                                                             0.2).vdsat
                                  for corner in corner_list}, largest=True)[1]
                           + spec["drain_margin_v"], 3)
    unit5 = density(found, roles["m5"], tt, roles["m5"].gm_ids[0], roles["m5"].lengths[0], 0.2)
    sink = Device("m5", roles["m5"].device, roles["m5"].lengths[0], 2.0, 1)
    design["vy"] = round(worst({corner.name: ev.at_current(sink, corner, unit5.id_w * sink.w,
                                                           0.2).vdsat
                                for corner in corner_list}, largest=True)[1]
                         + spec["y_margin_v"], 3)
    choices = {"m2": per_width2, "m2_l": roles["m2"].lengths[0], "gm_id_m2": gm_id2}
    length3, gm_id3, per_width3 = pick_m3(ev, spec, design, tt, slow)
    choices.update(m3=per_width3, m3_l=length3, gm_id_m3=gm_id3)

    # CMFB tails carry a fixed current
    role = roles["sense_tail"]
    point = density(found, role, tt, role.gm_ids[0], role.lengths[0], 0.15)
    design["devices"]["sense_tail"] = drawn("sense_tail", role.device, role.lengths[0],
                                            design["it"] / point.id_w)
    design["fixed_share"] = spec["fixed_share"]

    # first currents from the UGF target at ss_hot
    gm1 = 2 * math.pi * spec["ugf_mhz"] * 1e6 * spec["ugf_margin"] * spec["cload"] * 1.25
    design["i1"] = gm1 / (0.8 * roles["m1"].gm_ids[0])
    design["i3"] = design["i1"]
    ugf_target = spec["ugf_mhz"] * 1e6 * spec["ugf_margin"]
    for step in range(PASSES):
        design["i2"] = design["i1"] + design["i3"]
        design["devices"] = size_devices(ev, spec, design, choices)
        if step == 0:
            gm_id_s, design["devices"]["sense"] = pick_sense(ev, spec, design, tt)
            choices["gm_id_sense"] = gm_id_s
        sense_point = sense_pair(ev, design, tt, design["vcm"])
        design["sense_cgg"] = ev.at_current(design["devices"]["sense"], tt, design["it"],
                                            sense_point["drain"] - sense_point["sources"]["b"],
                                            sense_point["sources"]["b"]).cgg_w * \
            design["devices"]["sense"].w
        # both pairs fold into one diode, which each side's share of M5 mirrors
        design["gcm"] = 2 * sense_point["gm_eff"] * spec["mirror_ratio"]
        design["vcm"] = choose_vcm(ev, design, spec)[0]

        # crossings, then the trim range and the parts sized from its LSB
        for widening in range(4):
            try:
                crossings = {corner.name: crossing(ev, design, corner,
                                                   side_point(ev, design, corner, design["vcm"]))[0]
                             for corner in corner_list}
                break
            except SizingError as error:
                if "cannot reach" not in str(error) or widening == 3:
                    raise
                m6 = design["devices"]["m6"]
                design["devices"]["m6"] = drawn("m6", m6.device, m6.l, 1.5 * m6.w)
        design["iadj_hot"] = crossings[SLOW]
        ends = place_trim(spec, crossings)
        design["lsb"] = ends["lsb_ua"] * 1e-6
        design["trim"] = ends
        copy = roles["copy"]
        design["copy_from_bit"] = int(copy.extra["from_bit"])
        design["copy_base_units"] = round(ends["base_units"] / 2 ** design["copy_from_bit"])
        design["devices"]["copy"] = Device("copy", copy.device, copy.lengths[0],
                                           copy.extra["finger_um"], 1)
        top_units = design["copy_base_units"] + 2 ** (spec["bits"] - design["copy_from_bit"]) - 1
        design["copy_width"] = top_units * design["devices"]["copy"].w
        dac_role = roles["dac"]
        design["devices"]["dac"] = Device("dac", dac_role.device, dac_role.lengths[0],
                                          dac_role.extra["finger_um"], 1)
        unit = ev.at_current(design["devices"]["dac"], tt, design["lsb"], 0.6)
        design["dac_go_per_a"] = unit.gds_w / unit.id_w

        # dynamics near the crossing at every corner
        results = {corner.name: evaluate(ev, design, corner, 0.97 * crossings[corner.name])
                   for corner in corner_list}
        ratios = {name: result["fold"] / result["ugf"] for name, result in results.items()}
        margins = {name: result["pm"] for name, result in results.items()}
        log.append({"pass": step + 1, "i1_ua": design["i1"] * 1e6, "i3_ua": design["i3"] * 1e6,
                    "vcm": design["vcm"], "ugf_slow_mhz": results[SLOW]["ugf"] / 1e6,
                    "fold_ratio_min": min(ratios.values()), "pm_min": min(margins.values())})
        scale1 = ugf_target / results[SLOW]["ugf"]
        scale3 = max(0.8, min(1.5, spec["fold_pole_ratio"] / worst(ratios, False)[1])) ** 0.6
        # a margin short of the target buys more cascode current, never less gm1 than the UGF needs
        if worst(margins, False)[1] < spec["phase_margin_deg"] + spec["phase_margin_margin_deg"]:
            scale3 = max(scale3, 1.1)
        design["converged"] = abs(scale1 - 1) < 0.03 and abs(scale3 - 1) < 0.03
        if design["converged"] or step == PASSES - 1:
            break
        design["i1"] *= scale1
        design["i3"] *= scale3
    design["passes"] = log
    design["choices"] = choices
    design["crossings"] = crossings
    return ev, design


# predictions per corner

def total_current(spec, design, iadj):
    """Current from VDD and into IBIAS, in amperes."""
    diode = (1 - spec["fixed_share"]) * design["i3"] / spec["mirror_ratio"]
    total = 2 * design["i2"] + 4 * design["it"] + diode + (spec["bias_ua"] + spec["ibias_ua"]) * 1e-6
    if design["cross"]:
        total += iadj + spec["trim_bias_ua"] * 1e-6
    return total


def candidate_codes(code, reach, codes):
    """The codes that loop_gain may read under a crossing code, highest first, never wrapping
    past either end."""
    if code <= 0:
        return []
    top = min(codes, math.ceil(code) - 1)
    return [top - step for step in range(reach) if top - step >= 0]


def keep_code(codes, gains_at, count):
    """The code that loop_gain keeps, read from codes in their order (highest first).

    A code qualifies when its loop gain at every level is negative (the pole in the left
    half-plane). Reading stops once count codes qualify or codes run out; of those that qualified
    the one with the greatest least gain is kept. Returns (code, least, gains) or None, and the
    gains of every code read.
    """
    best = None
    tried = {}
    qualified = 0
    for code in codes:
        if qualified >= count:
            break
        gains = gains_at(code)
        tried[code] = gains
        if all(g < 0 for g in gains.values()):
            qualified += 1
            least = min(abs(g) for g in gains.values())
            if best is None or least > best[1]:
                best = (code, least, gains)
    return best, tried


def predict(ev, spec, design, corner):
    """The figures of one corner, with the code that a loop_gain search would keep."""
    result = {"vdd": corner.vdd}
    levels = sorted({abs(level) for level in spec["levels"]})
    if design["cross"]:
        found = side_point(ev, design, corner, design["vcm"])
        iadj_x, gm6_x = crossing(ev, design, corner, found)
        lsb, base = design["lsb"], design["trim"]["base_units"]
        codes = 2 ** spec["bits"] - 1
        code_x = iadj_x / lsb - base
        result.update(crossing_iadj_ua=iadj_x * 1e6, crossing_gm6_us=gm6_x * 1e6,
                      crossing_code=code_x)

        def gains_at(code):
            iadj = (base + code) * lsb
            m6 = cross_point(ev, design, corner, iadj)
            return {level: level_gain(ev, design, corner, iadj, level, m6) for level in levels}

        best, tried = keep_code(candidate_codes(code_x, spec["candidate_reach"], codes),
                                gains_at, spec["candidate_codes"])
        tried = {code: {f"{level:g}": core.gain_db(g) if g < 0 else None
                        for level, g in gains.items()} for code, gains in tried.items()}
        result["codes_tried"] = tried
        if best is None:
            result.update(trim_code=-1, gain_db=None, gain_min_db=None)
            code = 0
            iadj = base * lsb
        else:
            code, _, gains = best
            iadj = (base + code) * lsb
            result.update(trim_code=code,
                          gain_db=core.gain_db(gains[0.0]) if 0.0 in gains else None,
                          gain_min_db=core.gain_db(min(abs(g) for g in gains.values())),
                          gain_levels_db={f"{level:g}": core.gain_db(g)
                                          for level, g in gains.items()})
        m6 = cross_point(ev, design, corner, iadj)
    else:
        iadj, m6 = 0.0, None
        found = side_point(ev, design, corner, design["vcm"])
        gains = {level: level_gain(ev, design, corner, 0.0, level) for level in levels}
        result.update(gain_db=core.gain_db(gains[0.0]),
                      gain_min_db=core.gain_db(min(abs(g) for g in gains.values())),
                      gain_levels_db={f"{level:g}": core.gain_db(g) for level, g in gains.items()})
    circuit = half(design, found, m6, iadj)
    ugf, phase = core.unity_crossing(circuit)
    x, out, y = capacitances(design, found, m6)
    result.update(
        iadj_ua=iadj * 1e6, ugf_mhz=ugf / 1e6, pm_deg=phase,
        gain_short_db=core.gain_db(core.gain_short(circuit)),
        gain_full_db=core.gain_db(core.gain_full(circuit)),
        fold_pole_mhz=core.pole_frequency(circuit.gm3, circuit.cx) / 1e6,
        go2_us=found["m2"].gds_w * design["devices"]["m2"].w * 1e6,
        go_copy_us=copy_conductance(design, found, iadj) * 1e6 if design["cross"] else 0.0,
        gm1_us=circuit.gm1 * 1e6, gm3_us=circuit.gm3 * 1e6, go3_us=circuit.go3 * 1e6,
        cx_ff={label: value * 1e15 for label, value in x.items()},
        cout_ff={label: value * 1e15 for label, value in out.items()},
        cy_ff={label: value * 1e15 for label, value in y.items()},
        vx=found["vx"], vs=found["vs"],
        headroom_mv={label: 1000 * value for label, value in
                     headroom_rows(ev, design, corner, iadj if design["cross"] else None).items()},
        current_ua=total_current(spec, design, iadj) * 1e6)
    result["bias_v"] = {"vsg2": found["m2"].vgs, "vg3": found["vx"] - found["m3"].vgs,
                        "vg4": design["vy"] + found["m4"].vgs, "vg5": found["m5"].vgs,
                        "vgs1": found["m1"].vgs}
    if design["cross"]:
        result["bias_v"]["vsg_copy"] = found["copy"].vgs
        # the lower bits and the base are not copied, so M3 moves by their share
        result["copy_residual_ua"] = 1e6 * (iadj / 2 - copy_units(design, iadj)
                                            * copy_unit_current(design))
    return result


def flipped(circuit):
    """The half circuit with gm6 taken with the wrong sign, built without the core's own sign."""
    return replace(circuit, go6=circuit.go6 + circuit.gm6, gm6=0.0)


def equation_code(ev, spec, design, corner, gap_db=9.0, error=0.05, spread_db=0.75):
    """The code for the equation test at one corner.

    A wrong sign of gm6 must move the gain by gap_db or more, while a relative error in go2
    moves it by spread_db or less. The lowest code that meets both is kept, because both
    figures grow towards the crossing.
    """
    found = side_point(ev, design, corner, design["vcm"])
    base, lsb = design["trim"]["base_units"], design["lsb"]
    rows = []
    for code in range(2 ** spec["bits"]):
        iadj = (base + code) * lsb
        circuit = half(design, found, cross_point(ev, design, corner, iadj), iadj)
        if not core.in_left_half_plane(circuit):
            break
        clean = core.gain_db(core.gain_full(circuit))
        gap = clean - core.gain_db(core.gain_full(flipped(circuit)))
        spread = abs(core.gain_db(core.gain_full(replace(circuit, go2=circuit.go2 * (1 + error))))
                     - clean)
        rows.append((code, gap, spread))
        if gap >= gap_db and spread <= spread_db:
            return {"code": code, "gap_db": gap, "spread_db": spread, "error": error}
    raise SizingError(f"no code at {corner.name} gives a gap of {gap_db:g} dB with a spread "
                      f"under {spread_db:g} dB")


PREDICTED = {"loop_gain.gain_db": "gain_db", "loop_gain.gain_min_db": "gain_min_db",
             "loop_gain.ugf_mhz": "ugf_mhz", "loop_gain.pm_deg": "pm_deg",
             "loop_gain.idd_ua": "current_ua"}


def limit_rows(path, cell):
    """The specification's rows of one cell, with their bounds; mismatch rows are not predicted."""
    try:
        data = tomllib.loads(Path(path).read_text())
        rows = [entry for entry in data["spec"] if entry["cell"] == cell]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"no specification rows read from {path}: {error}") from None
    return rows


def predicted_rows(rows, predictions):
    """Each predicted row at its worst corner: (name, bound, corner, value, met)."""
    found = []
    for entry in rows:
        if "samples" in entry:
            continue
        if entry["figure"] == "trim_sweep.margin_codes":
            values = {name: min(result["crossing_code"], 127 - result["crossing_code"])
                      for name, result in predictions.items() if "crossing_code" in result}
        elif entry["figure"] in PREDICTED:
            key = PREDICTED[entry["figure"]]
            values = {name: result[key] for name, result in predictions.items()}
        else:
            continue
        if "min" in entry:
            bound, largest = float(entry["min"]), False
        else:
            bound, largest = float(entry["max"]), True
        if any(value is None for value in values.values()):
            missing = [name for name, value in values.items() if value is None]
            found.append((entry["name"], bound, missing[0], None, False, entry))
            continue
        corner, value = worst(values, largest)
        met = value <= bound if largest else value >= bound
        found.append((entry["name"], bound, corner, value, met, entry))
    return found


def sense_check(ev, spec, design):
    """R6: every sense tail above its VDSAT at ss_cold and ss_hot with an output at each end."""
    ends = sorted(set(spec["sense_ends"]) | {design["vcm"] - design["swing"],
                                             design["vcm"] + design["swing"]})
    rows = {}
    for name in (COLD, SLOW):
        for label, value in sense_rows(ev, design, ev.corners[name], ends).items():
            rows[f"{label} ({name})"] = value
    check_sense_tails(rows)
    return {label: 1000 * value for label, value in rows.items()}


def size_fc(ev, spec, pfb):
    """The baseline: no pair, DAC or copy; their current goes to the input pair and folding."""
    moved = pfb["predictions"]["tt"]["iadj_ua"] * 1e-6 + spec["trim_bias_ua"] * 1e-6
    scale = (2 * pfb["i2"] + moved) / (2 * pfb["i2"])
    design = {key: value for key, value in pfb.items() if key not in (
        "predictions", "trim", "crossings", "passes", "sense_rows", "equation")}
    design.update(cell=spec["baseline"], cross=False, i1=pfb["i1"] * scale,
                  i2=pfb["i2"] * scale, i3=pfb["i3"] * scale, copy_width=0.0)
    devices = {name: device for name, device in pfb["devices"].items()
               if name not in ("m6", "copy", "dac")}
    for name in ("m0", "m1", "m2", "m3", "m4", "m5", "share"):
        old = devices[name]
        devices[name] = drawn(name, old.device, old.l, old.w * scale)
    design["devices"] = devices
    design["gcm"] = pfb["gcm"] * scale
    design["predictions"] = {name: predict(ev, spec, design, corner)
                             for name, corner in ev.corners.items()}
    design["sense_rows"] = sense_check(ev, spec, design)
    return design


def size(spec, found, corner_list):
    """Both amplifiers, with every refusal checked."""
    ev, design = size_pfb(spec, found, corner_list)
    design["sense_rows"] = sense_check(ev, spec, design)
    design["predictions"] = {corner.name: predict(ev, spec, design, corner)
                             for corner in corner_list}
    currents = {name: result["current_ua"] for name, result in design["predictions"].items()}
    check_budget(currents, spec["current_budget_ua"])
    check_headroom({f"{label} ({name})": value / 1000
                    for name, result in design["predictions"].items()
                    for label, value in result["headroom_mv"].items()
                    if not label.startswith("sense")})
    design["equation"] = equation_code(ev, spec, design, ev.corners["tt"])
    baseline = size_fc(ev, spec, design)
    check_budget({name: result["current_ua"] for name, result in
                  baseline["predictions"].items()}, spec["current_budget_ua"])
    return design, baseline


# files and the report

def plain(value):
    """A JSON-ready copy of the sizing's nested values."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, Device):
        return {"device": value.device, "l": value.l, "w": value.w, "nf": value.nf,
                "finger_width": value.finger_width}
    if isinstance(value, bool) or value is None or isinstance(value, (str, int)):
        return value
    return float(value)


def record(spec, design, manifest):
    kept = {key: value for key, value in design.items()
            if key not in ("passes", "sense_rows", "predictions")}
    data = {"generated_by": "suction-gain size", "spec": spec["path"], "cell": design["cell"],
            "kit": manifest.get("kit"), "ngspice": manifest.get("ngspice"),
            "models_sha256": manifest.get("models_sha256"),
            "design": plain(kept), "passes": plain(design.get("passes", [])),
            "sense_tails_mv": plain(design["sense_rows"]),
            "predictions": plain(design["predictions"])}
    return data


def row(label, values, form):
    cells = []
    for value in values:
        if value is None:
            cells.append(f"{'-':>9}")
        else:
            cells.append(f"{format(value, form):>9}")
    return f"  {label:<44}" + "".join(cells)


def report(spec, pfb, fc):
    names = list(pfb["predictions"])
    lines = [f"Sizing of {pfb['cell']} and {fc['cell']} from {spec['path']}", ""]

    lines.append("Devices (W and current per device; fc_ota where it differs)")
    lines.append(f"  {'role':<11}{'device':<15}{'L um':>6}{'fingers':>14}{'W um':>9}"
                 f"{'I uA':>9}{'fc W um':>10}{'fc I uA':>9}")
    currents = {"m0": 2 * pfb["i1"], "m1": pfb["i1"], "m2": pfb["i2"], "m3": pfb["i3"],
                "m4": pfb["i3"], "m5": pfb["i3"], "sense": pfb["it"], "sense_tail": pfb["it"],
                "share": (1 - pfb["fixed_share"]) * pfb["i3"],
                "copy": copy_unit_current(pfb), "dac": pfb["lsb"],
                "m6": pfb["predictions"]["tt"]["iadj_ua"] * 1e-6 / 2}
    scale = fc["i2"] / pfb["i2"]
    for name, device in pfb["devices"].items():
        other = fc["devices"].get(name)
        current = currents.get(name)
        fc_current = current * scale if name in ("m0", "m1", "m2", "m3", "m4", "m5",
                                                 "share") else current
        lines.append(
            f"  {name:<11}{device.device:<15}{device.l:>6g}"
            f"{f'{device.nf} x {device.finger_width:g}':>14}{device.w:>9.2f}"
            f"{current * 1e6 if current else 0:>9.2f}"
            + (f"{other.w:>10.2f}{fc_current * 1e6:>9.2f}" if other else f"{'-':>10}{'-':>9}"))
    choices, roles = pfb["choices"], spec["roles"]
    lines.append(f"  M2 at gm/ID {choices['gm_id_m2']:g}: the least whose VDSAT at ss_hot stays "
                 f"under {1000 * roles['m2'].extra['vdsat_max_v']:.0f} mV")
    lines.append(f"  M3 at L = {choices['m3_l']:g} um and gm/ID {choices['gm_id_m3']:g}: the "
                 f"fastest that keeps gm/gds {roles['m3'].extra['gain_min']:g} at the top output "
                 "at ss_hot")
    lines.append(f"  CMFB sense at gm/ID {choices['gm_id_sense']:g}: the most tail headroom "
                 f"with an output at {min(spec['sense_ends']):g} V")
    lines.append("  M6 carries IADJ/2 (tt current shown) and is sized at its ss_hot crossing")
    measured = pfb.get("core_wiring")
    if measured is None:
        lines.append("  No wiring of the drawn core is counted yet")
    else:
        count = fingers_on(pfb)
        lines.append(f"  Wiring of the drawn core per finger: {measured['x_ff_per_finger']:g} fF "
                     f"on X ({count['x']} fingers), {measured['x_coupling_ff_per_finger']:g} fF "
                     f"from XP to XN, counted twice, {measured['out_ff_per_finger']:g} fF on OUT "
                     f"({count['out']}) and {measured['y_ff_per_finger']:g} fF on Y ({count['y']})")
        lines.append(f"  Measured by {measured['run']}")
    passes = pfb["passes"]
    lines.append(f"  {len(passes)} passes; "
                 + ("converged within 3 %." if pfb["converged"] else
                    "NOT converged: the last pass still moved a current by more than 3 %."))
    lines.append("")

    trim = pfb["trim"]
    lines.append("Bias, VCM and trim")
    lines.append(f"  VCM = {pfb['vcm']:.3f} V, chosen in {spec['vcm_min']:g} to "
                 f"{spec['vcm_max']:g} V at ss_cold and ss_hot")
    lines.append(f"  X sits {1000 * pfb['vsd2']:.0f} mV under VDD and Y {1000 * pfb['vy']:.0f} mV "
                 f"over VSS, held by the wide-swing bias")
    lines.append(f"  IADJ = LSB x ({trim['base_units']} + TRIM[6:0]), LSB = IBIAS / "
                 f"{trim['reference_units']} = {trim['lsb_ua']:.4f} uA, {trim['iadj_min_ua']:.2f} "
                 f"to {trim['iadj_max_ua']:.2f} uA")
    lines.append(f"  The IADJ/2 copy beside each M2 follows TRIM[6:{pfb['copy_from_bit']}] in "
                 f"fingers of {1e6 * copy_unit_current(pfb):.3f} uA, with "
                 f"{pfb['copy_base_units']} for the base; the rest, at most "
                 f"{1e6 * (2 ** pfb['copy_from_bit'] - 1) * pfb['lsb'] / 2:.2f} uA, "
                 "comes out of M3")
    lines.extend(trim_lines(spec, trim))
    lines.append("")

    lines.append(f"{'':<46}" + "".join(f"{name:>9}" for name in names))
    for design, title in ((pfb, pfb["cell"]), (fc, fc["cell"])):
        results = [design["predictions"][name] for name in names]
        lines.append(title)
        if design["cross"]:
            lines.append(row("crossing IADJ (uA)", [r["crossing_iadj_ua"] for r in results],
                             ".2f"))
            lines.append(row("crossing code", [r["crossing_code"] for r in results], ".1f"))
            lines.append(row("trim code", [r["trim_code"] for r in results], "d"))
            lines.append(row("IADJ at the code (uA)", [r["iadj_ua"] for r in results], ".2f"))
        for level in sorted({abs(level) for level in spec["levels"]}):
            label = "gain at 0 V (dB)" if level == 0 else f"gain at +-{level:g} V (dB)"
            lines.append(row(label, [(r.get("gain_levels_db") or {}).get(f"{level:g}")
                                     for r in results], ".1f"))
        lines.append(row("least gain over the swing (dB)", [r["gain_min_db"] for r in results],
                         ".1f"))
        lines.append(row("gain, short form (dB)", [r["gain_short_db"] for r in results], ".1f"))
        lines.append(row("UGF at 0.5 pF (MHz)", [r["ugf_mhz"] for r in results], ".1f"))
        lines.append(row("phase margin at 0.5 pF (deg)", [r["pm_deg"] for r in results], ".1f"))
        lines.append(row("folding pole (MHz)", [r["fold_pole_mhz"] for r in results], ".0f"))
        lines.append(row("gm1 (uS)", [r["gm1_us"] for r in results], ".0f"))
        lines.append(row("go2 at its bias (uS)", [r["go2_us"] for r in results], ".2f"))
        if design["cross"]:
            lines.append(row("go of the copy at the code (uS)", [r["go_copy_us"] for r in results],
                             ".2f"))
            lines.append(row("IADJ/2 not copied (uA)", [r["copy_residual_ua"] for r in results],
                             ".2f"))
        for label in results[0]["cx_ff"]:
            lines.append(row(f"Cx: {label} (fF)", [r["cx_ff"][label] for r in results], ".1f"))
        lines.append(row("Cx in all (fF)", [sum(r["cx_ff"].values()) for r in results], ".1f"))
        lines.append(row("output: core wiring (fF)", [r["cout_ff"]["core wiring"] for r in results],
                         ".1f"))
        lines.append(row("output in all (fF)", [sum(r["cout_ff"].values()) for r in results],
                         ".1f"))
        lines.append(row("Y: wiring (fF)", [r["cy_ff"]["wiring"] for r in results], ".1f"))
        lines.append(row("Y in all (fF)", [sum(r["cy_ff"].values()) for r in results], ".1f"))
        for label in results[0]["headroom_mv"]:
            lines.append(row(f"{label} (mV)", [r["headroom_mv"][label] for r in results], ".0f"))
        lines.append(row("VCM (V)", [design["vcm"]] * len(results), ".3f"))
        lines.append(row("total current (uA)", [r["current_ua"] for r in results], ".1f"))
    lines.append("")
    lines.append("Headroom is VDS - VDSAT with the outputs at VCM +- 0.25 V (the swing ends).")
    lines.append("CMFB sense tails at ss_cold and ss_hot, VDS - VDSAT (mV):")
    for label, value in pfb["sense_rows"].items():
        lines.append(f"  {label:<58}{value:>7.0f}")
    for design, path in ((pfb, spec["corners"]), (fc, spec["baseline_limits"])):
        lines.append("")
        lines.append(f"{design['cell']} against the specification ({path}), at the worst corner:")
        for name, bound, corner, value, met, entry in predicted_rows(
                limit_rows(path, design["cell"]), design["predictions"]):
            sense = "max" if "max" in entry else "min"
            shown = "no code in the left half-plane" if value is None else f"{value:.1f}"
            verdict = "met" if met else "MISSED"
            if entry.get("stretch"):
                verdict += " (stretch)"
            lines.append(f"  {name:<18}{sense} {bound:g} {entry.get('unit', '')}: {shown} at "
                         f"{corner}, {verdict}")
    lines.append("")
    ratio = fc["predictions"]["tt"]["current_ua"] / pfb["predictions"]["tt"]["current_ua"]
    lines.append(f"fc_ota draws {100 * (ratio - 1):+.2f} % of the current of pfb_ota at tt.")
    return "\n".join(lines) + "\n"


def run(spec_path, tables_folder="build/tables", out="build/sizing", pdk=None):
    spec = load_spec(spec_path)
    try:
        found = Tables(tables_folder, pdk=pdk)
        corner_list = read_corners(spec["corners"])
    except TableError as error:
        raise SizingError(str(error)) from None
    pfb, fc = size(spec, found, corner_list)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for design in (pfb, fc):
        (out / f"{design['cell']}.json").write_text(
            json.dumps(record(spec, design, found.manifest), indent=1) + "\n")
    text = report(spec, pfb, fc)
    (out / "report.txt").write_text(text)
    return pfb, fc, text
