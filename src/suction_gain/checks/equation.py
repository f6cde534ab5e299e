"""The equation core against ngspice, on the sized core with ideal bias at tt.

The bench is the differential core of pfb_ota with the sized devices, ideal gate voltages from the
sizing, ideal tail currents and an ideal CMFB. Its outputs return to the inputs of their own side through
large inductors, so the DC point is that of unity feedback while the 1 Hz gain is open loop. The
IADJ/2 copy is drawn bit by bit, and each bit's gate is switched between its bias and VDD, as in
the block.
"""

import json
import sys
from pathlib import Path

from .. import core, netlist, spice
from ..junctions import junctions
from ..sizing import flipped

LIMIT_DB = 1.5
GAP_DB = 6.0
CROSSING_CODES = 2.0
FEEDBACK_H = 1e12
CMFB_GAIN = 100
QUANTITIES = ("gm", "gds", "gmbs")


class EquationError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"no sizing at {path}; run `suction-gain size`")
    try:
        data = json.loads(path.read_text())
        design = data["design"]
        tt = data["predictions"]["tt"]
        for key in ("devices", "trim", "equation", "i1", "i2", "lsb", "vcm", "vsd2", "vy",
                    "copy_from_bit", "copy_base_units", "fixed_share"):
            design[key]
        design["trim"]["bits"]
        for key in ("bias_v", "crossing_code"):
            tt[key]
    except (ValueError, KeyError, TypeError) as error:
        raise EquationError(f"{path} is not a pfb_ota sizing: {error}") from None
    return data


def device_line(name, drain, gate, source, body, device):
    """The netlist writer's line, with the junctions of its finger row."""
    fingers, finger = device["nf"], device["finger_width"]
    drain_area, source_area, drain_edge, source_edge = junctions(fingers, finger)
    line = netlist.mos_line(name, drain, gate, source, body, device["device"], fingers,
                            round(finger * 1000), round(device["l"] * 1000))
    return (f"{line} ad={drain_area:.4f} as={source_area:.4f} pd={drain_edge:.4f} "
            f"ps={source_edge:.4f}")


def probe(name, device, quantity):
    return f"@m.x{name}.m{netlist.KIT_PREFIX}{device['device']}[{quantity}]"


def bits_on(code, bits):
    return [(code >> bit) & 1 for bit in range(bits)]


def deck(data, library, codes, op_code, vdd=1.8):
    """One run: the operating point at op_code, then the 1 Hz gain at every code in codes."""
    design, bias = data["design"], data["predictions"]["tt"]["bias_v"]
    devices, trim = design["devices"], design["trim"]
    bits = int(trim["bits"])
    first = int(design["copy_from_bit"])
    lsb, base = design["lsb"], trim["base_units"]
    vx = vdd - design["vsd2"]
    # M5 is a fixed part biased like M5 and the CMFB's share, as in the block
    fixed = dict(devices["m5"], nf=max(1, round(devices["m5"]["nf"] * design["fixed_share"])))
    lines = [f"* equation test bench: pfb_ota core at tt, ideal bias",
             f'.lib "{library}" tt', ".temp 27",
             f"vdd vdd 0 {vdd}", f"vcm vcm 0 {design['vcm']}",
             f"vbp vbp 0 {vdd - bias['vsg2']:.6f}", f"vbc vbc 0 {bias['vg3']:.6f}",
             f"vbn vbn 0 {bias['vg4']:.6f}", f"vbs vbs 0 {bias['vg5']:.6f}",
             f"vbq vbq 0 {vdd - bias['vsg_copy']:.6f}",
             f"itail s 0 {2 * design['i1']:.6e}",
             f"iadj t 0 {(base + op_code) * lsb:.6e}",
             # ideal CMFB on the lower sinks
             f"bcm g5 0 v = v(vbs) + {CMFB_GAIN} * ((v(oa) + v(ob)) / 2 - v(vcm))",
             # DC closes unity feedback, 1 Hz sees the open loop
             f"lfa oa ina {FEEDBACK_H:g}", f"lfb ob inb {FEEDBACK_H:g}",
             "cina ina pa 1", "cinb inb pb 1",
             "vpa pa 0 dc 0 ac 0.5", "vpb pb 0 dc 0 ac -0.5"]
    for side, other in (("a", "b"), ("b", "a")):
        lines += [device_line(f"m1{side}", f"x{side}", f"in{side}", "s", "0", devices["m1"]),
                  device_line(f"m2{side}", f"x{side}", "vbp", "vdd", "vdd", devices["m2"]),
                  device_line(f"m6{side}", f"x{side}", f"x{other}", "t", "0", devices["m6"]),
                  device_line(f"m3{side}", f"o{side}", "vbc", f"x{side}", "vdd", devices["m3"]),
                  device_line(f"m4{side}", f"o{side}", "vbn", f"y{side}", "0", devices["m4"]),
                  device_line(f"m5{side}", f"y{side}", "vbs", "0", "0", fixed),
                  device_line(f"m5c{side}", f"y{side}", "g5", "0", "0", devices["share"])]
        unit = devices["copy"]
        if design["copy_base_units"]:
            lines.append(device_line(f"q{side}base", f"x{side}", "vbq", "vdd", "vdd",
                                     dict(unit, nf=design["copy_base_units"])))
        for bit in range(first, bits):
            lines.append(device_line(f"q{side}{bit}", f"x{side}", f"gq{bit}", "vdd", "vdd",
                                     dict(unit, nf=2 ** (bit - first))))
    for bit, on in enumerate(bits_on(op_code, bits)):
        if bit >= first:
            lines.append(f"vq{bit} gq{bit} 0 {vdd - bias['vsg_copy'] if on else vdd:.6f}")

    saves = [(name, device, quantity)
             for name, device in (("m1a", devices["m1"]), ("m2a", devices["m2"]),
                                  ("m6a", devices["m6"]), ("m3a", devices["m3"]),
                                  ("m4a", devices["m4"]), ("m5a", devices["m5"]),
                                  ("m5ca", devices["share"]))
             for quantity in QUANTITIES]
    saves += [(f"qa{bit}", unit, "gds") for bit in range(first, bits)]
    if design["copy_base_units"]:
        saves.append(("qabase", unit, "gds"))
    lines += [".control", "op"]
    lines += [f"print {probe(name, device, quantity)}" for name, device, quantity in saves]
    lines += ["print v(xa) v(oa) v(ob) v(ya) v(t) v(s)"]
    for code in codes:
        for bit, on in enumerate(bits_on(code, bits)):
            if bit >= first:
                lines.append(f"alter vq{bit} = {vdd - bias['vsg_copy'] if on else vdd:.6f}")
        lines += [f"alter iadj = {(base + code) * lsb:.6e}", "ac lin 1 1 1",
                  f"let gain_{code} = real(v(oa) - v(ob)) / real(v(ina) - v(inb))",
                  f"print gain_{code}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", bits


def operating_point(found, data, op_code, bits):
    """The half circuit from the simulated operating point of side a."""
    devices = data["design"]["devices"]

    def value(name, device, quantity):
        key = probe(name, device, quantity)
        if key not in found:
            raise EquationError(f"the bench printed no {key}")
        return abs(found[key])

    unit, first = devices["copy"], int(data["design"]["copy_from_bit"])
    copy = value("qabase", unit, "gds") if data["design"]["copy_base_units"] else 0.0
    copy += sum(value(f"qa{bit}", unit, "gds")
                for bit, on in enumerate(bits_on(op_code, bits)) if on and bit >= first)
    return core.HalfCircuit(
        gm1=value("m1a", devices["m1"], "gm"), go1=value("m1a", devices["m1"], "gds"),
        go2=value("m2a", devices["m2"], "gds") + copy,
        go6=value("m6a", devices["m6"], "gds"), gm6=value("m6a", devices["m6"], "gm"),
        gm3=value("m3a", devices["m3"], "gm") + value("m3a", devices["m3"], "gmbs"),
        go3=value("m3a", devices["m3"], "gds"),
        gm4=value("m4a", devices["m4"], "gm") + value("m4a", devices["m4"], "gmbs"),
        go4=value("m4a", devices["m4"], "gds"),
        go5=value("m5a", devices["m5"], "gds") + value("m5ca", devices["share"], "gds"))


def crossing(gains):
    """The code where the 1 Hz gain changes sign, interpolated in 1/gain."""
    codes = sorted(gains)
    for low, high in zip(codes, codes[1:]):
        if gains[low] < 0 < gains[high]:
            inverse_low, inverse_high = 1 / gains[low], 1 / gains[high]
            return low + (high - low) * inverse_low / (inverse_low - inverse_high)
    return None


def run(sizing_path, folder, codes=None):
    data = load(sizing_path)
    chosen = int(data["design"]["equation"]["code"])
    predicted = float(data["predictions"]["tt"]["crossing_code"])
    if codes is None:
        around = int(round(predicted))
        codes = sorted({chosen} | set(range(max(0, around - 8), min(127, around + 8) + 1)))
    text, bits = deck(data, spice.kit_models(), codes, chosen)
    try:
        log = spice.run(text, folder, name="equation")
    except spice.SpiceError as error:
        raise EquationError(str(error)) from None
    found = spice.figures(log)
    gains = {}
    for code in codes:
        if f"gain_{code}" not in found:
            raise EquationError(f"the bench printed no gain at code {code}")
        gains[code] = found[f"gain_{code}"]
    circuit = operating_point(found, data, chosen, bits)
    simulated = gains[chosen]
    if simulated >= 0:
        raise EquationError(f"code {chosen} is past the crossing in simulation")
    if core.gain_full(circuit) >= 0:
        raise EquationError(f"the core puts code {chosen} past the crossing, where the "
                            "simulation is not")
    result = {"code": chosen, "simulated_db": core.gain_db(simulated),
              "core_db": core.gain_db(core.gain_full(circuit)),
              "flipped_db": core.gain_db(core.gain_full(flipped(circuit))),
              "crossing_simulated": crossing(gains), "crossing_predicted": predicted,
              "gains": gains}
    result["error_db"] = result["core_db"] - result["simulated_db"]
    result["gap_db"] = result["simulated_db"] - result["flipped_db"]
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    sizing_path = argv[0] if argv else "build/sizing/pfb_ota.json"
    folder = argv[1] if len(argv) > 1 else "build/equation"
    try:
        result = run(sizing_path, folder)
    except (EquationError, spice.SpiceError) as error:
        print(f"equation core: {error}")
        return 1
    print(f"code = {result['code']}")
    print(f"simulated_db = {result['simulated_db']:.3f}")
    print(f"core_db = {result['core_db']:.3f}")
    print(f"error_db = {result['error_db']:.3f}")
    print(f"flipped_db = {result['flipped_db']:.3f}")
    print(f"gap_db = {result['gap_db']:.3f}")
    if result["crossing_simulated"] is None:
        print("equation core: the simulated codes show no crossing")
        return 1
    print(f"crossing_simulated = {result['crossing_simulated']:.2f}")
    print(f"crossing_predicted = {result['crossing_predicted']:.2f}")
    crossing_error = result["crossing_predicted"] - result["crossing_simulated"]
    print(f"crossing_error_codes = {crossing_error:.2f}")
    status = 0
    if abs(crossing_error) > CROSSING_CODES:
        print(f"equation core: the predicted crossing lies {crossing_error:+.2f} codes from the "
              f"simulated one, more than {CROSSING_CODES:g}")
        status = 1
    if abs(result["error_db"]) > LIMIT_DB:
        print(f"equation core: gain off by {result['error_db']:+.2f} dB at code "
              f"{result['code']}, more than {LIMIT_DB:g} dB")
        status = 1
    if result["gap_db"] < GAP_DB:
        print(f"equation core: a flipped gm6 moves the gain by only {result['gap_db']:.2f} dB")
        status = 1
    return status
