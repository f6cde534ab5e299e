"""SPICE subcircuits written from the same parameters as the layout."""

KIT_PREFIX = "sky130_fd_pr__"
MODELS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")


def um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text or "0"


def mos_line(name, drain, gate, source, body, model, fingers, finger_width, length):
    """One kit transistor; the models take w as the total width over all fingers."""
    if model not in MODELS:
        raise ValueError(f"unknown device {model}")
    total = fingers * finger_width
    return (f"X{name} {drain} {gate} {source} {body} {KIT_PREFIX}{model} "
            f"w={um(total)} l={um(length)} nf={fingers}")


def pair_subckt(spec):
    lines = [f".subckt {spec.cell} {' '.join(spec.ports)}"]
    for device in (spec.a, spec.b):
        lines.append(mos_line(device.name, device.drain, device.gate, device.source, spec.body,
                              spec.model, spec.fingers, spec.finger_width, spec.length))
    lines.append(".ends")
    return "\n".join(lines) + "\n"
