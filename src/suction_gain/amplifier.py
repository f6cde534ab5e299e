"""Netlists of pfb_ota and fc_ota from the sizing, with their bias, CMFB, trim DAC and copy."""

import json
import math
from pathlib import Path

from . import netlist
from .lookup import Tables
from .tables import TableError

SWITCH = {"device": "nfet_01v8", "l": 0.15, "nf": 1, "finger_width": 2.0}
BALANCE_LIMIT = 0.05
# Servo of the CMFB: its folds are long and wide, because their matching sets the offset of the
# output common mode, and its node is integrated on a MOS capacitor
SERVO_FOLD = 1.25
SERVO_FOLD_FINGERS = 200
SERVO_FOLD_COPIES = 4
SERVO_PFET = {"device": "pfet_01v8", "l": 4.0, "nf": SERVO_FOLD_FINGERS, "finger_width": 2.0}
# about 8 pF, so the servo's integrator crosses the fast path far below the CM loop's UGF and
# leaves no phase dip under it
SERVO_CAP = {"device": "nfet_01v8", "l": 4.0, "nf": 120, "finger_width": 2.0}
SERVO_MIRROR = {"device": "nfet_01v8", "l": 4.0, "nf": 8, "finger_width": 2.0}
PULL_UP = {"device": "pfet_01v8", "l": 0.15, "nf": 1, "finger_width": 2.0}


class AmplifierError(RuntimeError):
    pass


def unit(device, fingers):
    """A device of the same kind and finger as a sized one, with its own finger count."""
    if fingers < 1:
        raise AmplifierError(f"{device['device']} needs at least one finger, not {fingers}")
    return {"device": device["device"], "l": device["l"], "nf": int(fingers),
            "finger_width": device["finger_width"]}


def per_finger(design, role, current):
    return current / design["devices"][role]["nf"]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise AmplifierError(f"no sizing at {path}; run `suction-gain size`")
    try:
        data = json.loads(path.read_text())
        design = data["design"]
        data["predictions"]["tt"]["vdd"]
        for key in ("devices", "i1", "i2", "i3", "vsd2", "vy", "vcm", "it", "resistor", "cross"):
            design[key]
        for role in ("m0", "m1", "m2", "m3", "m4", "m5", "sense", "sense_tail"):
            design["devices"][role]["nf"]
        if design["cross"]:
            for key in ("lsb", "trim", "copy_from_bit", "copy_base_units"):
                design[key]
            for role in ("m6", "copy", "dac"):
                design["devices"][role]["nf"]
            design["trim"]["bits"], design["trim"]["base_units"]
            design["trim"]["reference_units"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AmplifierError(f"{path} is not a sizing of the amplifier: {error}") from None
    return data


# bias plan: every current is a whole-finger ratio of IBIAS

def plan(data, cmfb, tables=None):
    """Finger counts and currents of every branch, from the sizing and the spec's CMFB."""
    design = data["design"]
    devices = design["devices"]
    ibias = cmfb["ibias_ua"] * 1e-6
    found = {"ibias": ibias}

    # references: M5-type sinks on IBIAS, M2-type sources on the PMOS reference
    found["n_ref"] = max(1, round(ibias / per_finger(design, "m5", design["i3"])))
    unit_n = ibias / found["n_ref"]
    found["p_ref"] = max(1, round(ibias / per_finger(design, "m2", design["i2"])))
    unit_p = ibias / found["p_ref"]
    found.update(unit_n=unit_n, unit_p=unit_p)
    found["m2"] = max(1, round(design["i2"] / unit_p))
    i2 = found["m2"] * unit_p

    # input tail from a replica of M1 over M0 with its gate at VCM
    found["m1_replica"] = max(1, round(ibias / per_finger(design, "m1", design["i1"])))
    found["m0_replica"] = max(1, round(ibias / per_finger(design, "m0", 2 * design["i1"])))
    found["m0"] = found["m0_replica"] * max(2, round(2 * design["i1"] / ibias))
    i1 = found["m0"] * ibias / found["m0_replica"] / 2

    # CMFB: split tails from a replica of a sense device over its tail
    found["tail_source"] = max(1, round(design["it"] / unit_p))
    it = found["tail_source"] * unit_p
    residual = 0.0
    if design["cross"]:
        # the copy leaves the base and the bits under from_bit in M3, half an LSB on average each
        low = 2 ** design["copy_from_bit"]
        residual = design["lsb"] / 2 * (design["trim"]["base_units"] + (low - 1) / 2)
    i3 = i2 - i1 - residual
    best = None
    target = float(cmfb["mirror_ratio"])
    for diode_units in (1, 2, 3):
        for share_units in range(max(diode_units, math.ceil(diode_units * (target - 0.5))),
                                 math.floor(diode_units * (target + 0.5)) + 1):
            ratio = share_units / diode_units
            for fixed in range(1, max(2, math.ceil(i3 / unit_n))):
                load_fingers = round(((i3 - fixed * unit_n) / ratio + 2 * it) / unit_p)
                diode = load_fingers * unit_p - 2 * it
                if diode < cmfb["diode_min_ua"] * 1e-6:
                    continue
                error = fixed * unit_n + ratio * diode - i3
                score = (abs(fixed * unit_n / i3 - cmfb["fixed_share"]) > 0.15,
                         round(abs(error) * 1e8), abs(ratio - target))
                if best is None or score < best[0]:
                    best = (score, fixed, load_fingers, diode, error, diode_units, share_units)
    if best is None or abs(best[4]) > BALANCE_LIMIT * i3:
        raise AmplifierError("no split of M5 between its fixed part and the CMFB fits within "
                             f"{100 * BALANCE_LIMIT:g} % of the cascode current")
    (_, found["m5_fixed"], found["fold_source"], diode, error, found["diode_units"],
     found["share_units"]) = best
    ratio = found["share_units"] / found["diode_units"]
    found.update(i1=i1, i2=i2, i3=i3, it=it, diode=diode, balance_error=error, ratio=ratio,
                 copy_residual=residual)

    # servo: pairs of half the size on half the tail current, and long folds whose gate
    # line comes from IBIAS
    found["servo_reference"] = SERVO_FOLD_FINGERS // SERVO_FOLD_COPIES
    found["servo_sink"] = max(1, round(SERVO_FOLD * it / SERVO_FOLD_COPIES / unit_n))
    found["servo_fold"] = found["servo_sink"] * unit_n * SERVO_FOLD_COPIES
    found["servo_cascode"] = found["servo_fold"] - it
    if found["servo_cascode"] < 0.15 * it:
        raise AmplifierError("the servo folds leave their cascodes no current")

    # Cascode gate generators: a device like M3 (M4) over a poly resistor. The M3 diode runs
    # several times denser than M3, so most of the drain headroom of M2 comes from the PMOS
    # overdrive and follows it over corners; a resistor alone moves it with its own corner,
    # which sent the crossing past the top code at ss, 1.62 V, 125 C with low resistors.
    diode_density = cmfb["cascode_diode_density"] * per_finger(design, "m3", design["i3"])
    found["vbc_sink"] = max(2, math.ceil(diode_density / unit_n - 1e-9))
    found["vbc_diode"] = max(1, round(found["vbc_sink"] * unit_n / diode_density))
    found["vbn_source"] = max(1, round(per_finger(design, "m4", design["i3"]) / unit_p))
    found["vbn_diode"] = max(1, round(found["vbn_source"] * unit_p /
                                      per_finger(design, "m4", design["i3"])))
    found.update(resistors(data, found, tables))

    if design["cross"]:
        trim = design["trim"]
        found["dac_source"] = found["p_ref"]
        found["dac_reference"] = int(trim["reference_units"])
        found["lsb"] = ibias / found["dac_reference"]
        copy_unit = 2 ** design["copy_from_bit"] * found["lsb"] / 2
        found["copy_reference"] = max(1, round((cmfb["trim_bias_ua"] * 1e-6 - ibias) / copy_unit))
        found["copy_sink"] = found["copy_reference"] * 2 ** design["copy_from_bit"] // 2
        found["copy_unit"] = copy_unit
        # the DAC's cascode is sized for the middle of the range
        found["dac_cascode_ua"] = 1e6 * found["lsb"] * (trim["base_units"] + 2 ** trim["bits"] / 2)
    found["currents_ua"] = currents(found, design)
    return found


def resistors(data, found, tables):
    """Resistors that put the cascode gates at VX - VSG3 and VY + VGS4 at tt."""
    design = data["design"]
    devices = design["devices"]
    vx = data["predictions"]["tt"]["vdd"] - design["vsd2"]
    vcm = design["vcm"]
    if tables is None:
        tables = Tables()
    try:
        pfet = tables.device(devices["m3"]["device"], "tt", 27)
        nfet = tables.device(devices["m4"]["device"], "tt", 27)
        width3 = devices["m3"]["nf"] * devices["m3"]["finger_width"]
        width4 = devices["m4"]["nf"] * devices["m4"]["finger_width"]
        vsg3 = pfet.at_id_w(design["i3"] / width3, devices["m3"]["l"], vx - vcm,
                            design["vsd2"]).vgs
        vgs4 = nfet.at_id_w(design["i3"] / width4, devices["m4"]["l"], vcm - design["vy"],
                            design["vy"]).vgs
        current_c = found["vbc_sink"] * found["unit_n"]
        current_n = found["vbn_source"] * found["unit_p"]
        # the diode's VSD is its VSG and its source sits the resistor's drop under VDD
        diode_c, drop_c = vsg3 + 0.05, design["vsd2"]
        for _ in range(3):
            diode_c = pfet.at_id_w(current_c / (found["vbc_diode"] *
                                                devices["m3"]["finger_width"]),
                                   devices["m3"]["l"], diode_c, max(drop_c, 0.0)).vgs
            drop_c = design["vsd2"] - (diode_c - vsg3)
        diode_n = nfet.at_id_w(current_n / (found["vbn_diode"] * devices["m4"]["finger_width"]),
                               devices["m4"]["l"], vgs4, design["vy"]).vgs
    except TableError as error:
        raise AmplifierError(f"bias resistors: {error}") from None
    drop_n = design["vy"] - (diode_n - vgs4)
    if drop_c <= 0 or drop_n <= 0:
        raise AmplifierError("a cascode gate generator needs a negative resistor")
    return {"vbc_ohm": drop_c / current_c, "vbn_ohm": drop_n / current_n,
            "vbc_v": vx - vsg3, "vbn_v": design["vy"] + vgs4}


def currents(found, design):
    """Nominal branch currents in uA, at the middle of the copy's residual."""
    rows = {"IBIAS reference": found["ibias"], "PMOS reference": found["ibias"],
            "M3 gate generator": found["vbc_sink"] * found["unit_n"],
            "start-up mirror of the M4 gate generator": found["ibias"],
            "M4 gate generator": found["vbn_source"] * found["unit_p"],
            "input tail replica": found["ibias"], "sense tail replica": found["it"],
            "input tail M0": 2 * found["i1"], "folding sources M2": 2 * found["i2"],
            "CMFB sense tails": 4 * found["it"],
            "CMFB fold source": found["fold_source"] * found["unit_p"] - 2 * found["it"],
            "CMFB servo tails": 2 * found["it"],
            "CMFB servo folds": 2 * found["servo_fold"] - 2 * found["it"],
            "CMFB servo gate line": found["servo_sink"] * found["unit_n"]}
    if design["cross"]:
        rows["DAC reference"] = found["ibias"]
        rows["copy reference"] = found["copy_reference"] * found["copy_unit"]
    return {label: value * 1e6 for label, value in rows.items()}


# the subcircuit

def subckt(data, found):
    """The block; every mirror output is made of whole copies of its reference device.

    The kit's sf, fs, ss and ff models move the current per finger with nf (0.9 % between
    8 and 64 fingers of a pfet at L = 0.5 um, 7 % between 1 and 8), so a ratio drawn as one
    device of each size would move between corners. Only a remainder of fewer fingers than
    the reference is drawn as a device of its own.
    """
    design = data["design"]
    devices = design["devices"]
    cross = design["cross"]
    bits = int(design["trim"]["bits"]) if cross else 0
    name = design["cell"]
    pins = netlist.PINS + (netlist.trim_pins(bits) if cross else ())
    lines = [f".subckt {name} {' '.join(pins)}"]

    def add(label, drain, gate, source, body, device):
        lines.append(netlist.kit_line(label, drain, gate, source, body, device))

    def units(label, drain, gate, source, body, device, count, size):
        whole, rest = divmod(int(count), int(size))
        pieces = [size] * whole + ([rest] if rest else [])
        for index, fingers in enumerate(pieces):
            add(f"{label}_{index}", drain, gate, source, body, unit(device, fingers))

    n5, n4, p2, p3 = (devices["m5"], devices["m4"], devices["m2"], devices["m3"])
    # a mirror's output is made of whole copies of its reference device
    size_n, size_p = found["n_ref"], found["p_ref"]
    size_0, size_d = found["m0_replica"], found["diode_units"]
    density3 = per_finger(design, "m3", design["i3"])
    density4 = per_finger(design, "m4", design["i3"])

    def cascode(current, device, density):
        return unit(device, max(1, round(current / density)))

    def sink(label, top, fingers, current):
        units(f"{label}_sink", f"{label}_s", "IBIAS", "VSS", "VSS", n5, fingers, size_n)
        add(f"{label}_casc", top, "vbn", f"{label}_s", "VSS", cascode(current, n4, density4))

    def source(label, bottom, fingers, current):
        units(f"{label}_src", f"{label}_s", "vbp", "VDD", "VDD", p2, fingers, size_p)
        add(f"{label}_casc", bottom, "vbc", f"{label}_s", "VDD", cascode(current, p3, density3))

    lines.append("* bias from IBIAS")
    add("mr_casc", "IBIAS", "vbn", "r_s", "VSS", cascode(found["ibias"], n4, density4))
    units("mr", "r_s", "IBIAS", "VSS", "VSS", n5, found["n_ref"], size_n)
    sink("pr", "vbp", found["n_ref"], found["ibias"])
    add("mp_casc", "vbp", "vbc", "p_s", "VDD", cascode(found["ibias"], p3, density3))
    units("mp", "p_s", "vbp", "VDD", "VDD", p2, found["p_ref"], size_p)

    # The cascode gate generators run on plain mirrors, so IBIAS alone starts every branch
    units("gc_sink", "vbc", "IBIAS", "VSS", "VSS", n5, found["vbc_sink"], size_n)
    add("dc", "vbc", "vbc", "c_s", "VDD", unit(p3, found["vbc_diode"]))
    lines.append(netlist.resistor_line("rc", "VDD", "c_s", "VSS", found["vbc_ohm"]))
    units("pu_sink", "vbpu", "IBIAS", "VSS", "VSS", n5, found["n_ref"], size_n)
    units("pu", "vbpu", "vbpu", "VDD", "VDD", p2, found["p_ref"], size_p)
    units("gn_src", "vbn", "vbpu", "VDD", "VDD", p2, found["vbn_source"], size_p)
    add("dn", "vbn", "vbn", "n_s", "VSS", unit(n4, found["vbn_diode"]))
    lines.append(netlist.resistor_line("rn", "n_s", "VSS", "VSS", found["vbn_ohm"]))
    source("g0", "vb0", found["p_ref"], found["ibias"])
    add("m1_rep", "vb0", "VCM", "r0_s", "VSS", unit(devices["m1"], found["m1_replica"]))
    units("m0_rep", "r0_s", "vb0", "VSS", "VSS", devices["m0"], found["m0_replica"], size_0)
    source("gt", "vbt", found["tail_source"], found["it"])
    add("ms_rep", "vbt", "VCM", "rt_s", "VSS", devices["sense"])
    add("mt_rep", "rt_s", "vbt", "VSS", "VSS", devices["sense_tail"])

    lines.append("* input pair, folding, cascodes")
    units("m0", "tail", "vb0", "VSS", "VSS", devices["m0"], found["m0"], size_0)
    for side, gate, out, other in (("a", "INP", "OUTN", "b"), ("b", "INN", "OUTP", "a")):
        add(f"m1{side}", f"x{side}", gate, "tail", "VSS", devices["m1"])
        units(f"m2{side}", f"x{side}", "vbp", "VDD", "VDD", p2, found["m2"], size_p)
        add(f"m3{side}", out, "vbc", f"x{side}", "VDD", p3)
        add(f"m4{side}", out, "vbn", f"y{side}", "VSS", n4)
        units(f"m5{side}", f"y{side}", "servo", "VSS", "VSS", n5, found["m5_fixed"], size_n)
        units(f"m5c{side}", f"y{side}", "cmfb", "VSS", "VSS", devices["cmfb"],
              found["share_units"], size_d)
        if cross:
            add(f"m6{side}", f"x{side}", f"x{other}", "t", "VSS", devices["m6"])
            first = int(design["copy_from_bit"])
            if design["copy_base_units"]:
                add(f"q{side}_base", f"x{side}", "vbq", "VDD", "VDD",
                    unit(devices["copy"], design["copy_base_units"]))
            for bit in range(first, bits):
                add(f"q{side}{bit}", f"x{side}", f"gq{bit}", "VDD", "VDD",
                    unit(devices["copy"], 2 ** (bit - first)))

    # The fast pairs fold into the diode of the M5 share. The slow pairs, at half the size
    # and current, feed two matched folds whose difference is integrated on the servo
    # node, which sets the fixed part of M5, so the offset that the fast path leaves is nulled.
    lines.append("* CMFB: split-tail sense pairs, fast fold into the M5 share, slow servo")
    for pair, sense in (("a", "SENSEP"), ("b", "SENSEN")):
        add(f"ms{pair}1", "VDD", sense, f"s{pair}1", "VSS", devices["sense"])
        add(f"ms{pair}2", "fold", "VCM", f"s{pair}2", "VSS", devices["sense"])
        add(f"mt{pair}1", f"s{pair}1", "vbt", "VSS", "VSS", devices["sense_tail"])
        add(f"mt{pair}2", f"s{pair}2", "vbt", "VSS", "VSS", devices["sense_tail"])
        lines.append(netlist.resistor_line(f"rs{pair}", f"s{pair}1", f"s{pair}2", "VSS",
                                           design["resistor"]))
    units("mf", "fold", "vbp", "VDD", "VDD", p2, found["fold_source"], size_p)
    add("mf_casc", "cmfb", "vbc", "fold", "VDD", cascode(found["diode"], p3, density3))
    add("md_casc", "cmfb", "vbn", "d_s", "VSS", cascode(found["diode"], n4, density4))
    units("md", "d_s", "cmfb", "VSS", "VSS", devices["cmfb"], found["diode_units"], size_d)

    small = unit(devices["sense"], devices["sense"]["nf"] // 2)
    small_tail = unit(devices["sense_tail"], devices["sense_tail"]["nf"] // 2)
    for pair, sense in (("a", "SENSEP"), ("b", "SENSEN")):
        add(f"mv{pair}1", "servo_o", sense, f"v{pair}1", "VSS", small)
        add(f"mv{pair}2", "servo_v", "VCM", f"v{pair}2", "VSS", small)
        add(f"mu{pair}1", f"v{pair}1", "vbt", "VSS", "VSS", small_tail)
        add(f"mu{pair}2", f"v{pair}2", "vbt", "VSS", "VSS", small_tail)
        lines.append(netlist.resistor_line(f"rv{pair}", f"v{pair}1", f"v{pair}2", "VSS",
                                           2 * design["resistor"]))
    units("ml_sink", "vbl", "IBIAS", "VSS", "VSS", n5, found["servo_sink"], size_n)
    add("ml", "vbl", "vbl", "VDD", "VDD", unit(SERVO_PFET, found["servo_reference"]))
    reference = unit(SERVO_PFET, found["servo_reference"])
    units("mso", "servo_o", "vbl", "VDD", "VDD", reference, SERVO_FOLD_FINGERS,
          found["servo_reference"])
    units("msv", "servo_v", "vbl", "VDD", "VDD", reference, SERVO_FOLD_FINGERS,
          found["servo_reference"])
    add("mso_casc", "servo_d", "vbc", "servo_o", "VDD",
        cascode(found["servo_cascode"], p3, density3))
    add("msv_casc", "servo", "vbc", "servo_v", "VDD",
        cascode(found["servo_cascode"], p3, density3))
    add("mnd", "servo_d", "servo_d", "VSS", "VSS", SERVO_MIRROR)
    add("mns", "servo", "servo_d", "VSS", "VSS", SERVO_MIRROR)

    add("mcs", "VSS", "servo", "VSS", "VSS", SERVO_CAP)

    if cross:
        lines.append("* trim: DAC under the cross-coupled pair, switched copy of IADJ/2")
        dac = devices["dac"]
        # the DAC, its reference and the copy's sink all sit under cascodes on vbn, so the
        # units see the same VDS whatever the code and the source voltage of the pair
        source("gd", "vdac", found["dac_source"], found["ibias"])
        add("mdr_casc", "vdac", "vbn", "dr_s", "VSS", cascode(found["ibias"], n4, density4))
        add("md_ref", "dr_s", "vdac", "VSS", "VSS", unit(dac, found["dac_reference"]))
        add("mdac_casc", "t", "vbn", "tc", "VSS",
            cascode(found["dac_cascode_ua"] * 1e-6, n4, density4))
        base = int(design["trim"]["base_units"])
        add("sw_base", "tc", "VDD", "t_base", "VSS", SWITCH)
        add("mdac_base", "t_base", "vdac", "VSS", "VSS", unit(dac, base))
        for bit in range(bits):
            add(f"sw{bit}", "tc", f"TRIM[{bit}]", f"t{bit}", "VSS", SWITCH)
            add(f"mdac{bit}", f"t{bit}", "vdac", "VSS", "VSS", unit(dac, 2 ** bit))
        copy_current = found["copy_reference"] * found["copy_unit"]
        add("mq_casc_n", "vbq", "vbn", "qs_s", "VSS", cascode(copy_current, n4, density4))
        add("mq_sink", "qs_s", "vdac", "VSS", "VSS", unit(dac, found["copy_sink"]))
        add("mq_casc", "vbq", "vbc", "q_s", "VDD", cascode(copy_current, p3, density3))
        add("mq", "q_s", "vbq", "VDD", "VDD", unit(devices["copy"], found["copy_reference"]))
        for bit in range(int(design["copy_from_bit"]), bits):
            add(f"sq{bit}", f"gq{bit}", f"TRIM[{bit}]", "vbq", "VSS", SWITCH)
            add(f"pq{bit}", f"gq{bit}", f"TRIM[{bit}]", "VDD", "VDD", PULL_UP)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def share_unit(design):
    """One finger of the CMFB share of M5; its diode and both shares are made of it."""
    share = design["devices"]["share"]
    return {"device": share["device"], "l": share["l"], "nf": 1,
            "finger_width": share["finger_width"]}


def build(spec, sizing_folder="build/sizing", out="build/netlist", tables=None):
    """Both netlists and their plans; returns the paths written."""
    cmfb = {key: spec[key] for key in ("ibias_ua", "trim_bias_ua", "mirror_ratio",
                                       "fixed_share", "diode_min_ua", "cascode_diode_density")}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in (spec["cell"], spec["baseline"]):
        data = load(Path(sizing_folder) / f"{cell}.json")
        if "share" not in data["design"]["devices"]:
            raise AmplifierError(f"the sizing of {cell} has no CMFB share of M5")
        data["design"]["devices"]["cmfb"] = share_unit(data["design"])
        found = plan(data, cmfb, tables)
        text = (f"* {cell}: written by suction-gain netlist from {sizing_folder}/{cell}.json\n"
                + subckt(data, found))
        (out / f"{cell}.spice").write_text(text)
        (out / f"{cell}.json").write_text(json.dumps(
            {"generated_by": "suction-gain netlist", "cell": cell, "plan": found},
            indent=1) + "\n")
        written.append(out / f"{cell}.spice")
    return written
