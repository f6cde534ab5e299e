"""Area estimate of pfb_ota's blocks for the layout notes, from the netlist and the drawn core.

Run `python3 doc/area.py` after `make layout`; it prints the table that doc/layout.rst quotes.
"""

import re
import sys
from pathlib import Path

import klayout.db as db

NETLIST = Path("build/netlist/pfb_ota.spice")
CORE_GDS = Path("build/gds/pfb_core.gds")
BLOCKS = ("pfb_core", "pfb_cmfb", "pfb_bias", "pfb_trim")
# a strip between two gates, and the bar, pads and buses above and below a row of 2 um fingers
STRIP_UM = 0.28
ROW_EXTRA_UM = 2.6
RESISTOR_WIDTH_UM = 0.35


def value(line, key):
    found = re.search(rf"\b{key}=([0-9.eE+-]+)", line)
    if not found:
        raise ValueError(f"no {key} in: {line.strip()}")
    return float(found.group(1))


def blocks(text):
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = {"devices": 0, "fingers": 0, "gate": 0.0, "rows": 0.0,
                              "resistor": 0.0}
        elif words[0].startswith(".ends"):
            current = None
        elif current and words[0][0] in "Xx" and "sky130_fd_pr__" in line:
            entry = found[current]
            entry["devices"] += 1
            length = value(line, "l")
            if "res_" in line:
                entry["resistor"] += RESISTOR_WIDTH_UM * length
                continue
            width, fingers = value(line, "w"), int(value(line, "nf"))
            entry["fingers"] += fingers
            entry["gate"] += width * length
            entry["rows"] += fingers * (length + STRIP_UM) * (width / fingers + ROW_EXTRA_UM)
    missing = [name for name in BLOCKS if name not in found]
    if missing:
        raise ValueError(f"{NETLIST} has no subcircuit {', '.join(missing)}")
    return found


def drawn_area(path):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def main():
    try:
        found = blocks(NETLIST.read_text())
        core = drawn_area(CORE_GDS)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    factor = core / found["pfb_core"]["rows"]
    print(f"drawn pfb_core: {core:,.0f} um2, {factor:.2f} times its rows")
    print("| block | devices | fingers | gate um2 | rows um2 | resistors um2 | at the core's overhead um2 |")
    print("|---|---|---|---|---|---|---|")
    total = {"gate": 0.0, "rows": 0.0, "estimate": 0.0}
    for name in BLOCKS:
        entry = found[name]
        estimate = core if name == "pfb_core" else (entry["rows"] + entry["resistor"]) * factor
        total["gate"] += entry["gate"]
        total["rows"] += entry["rows"] + entry["resistor"]
        total["estimate"] += estimate
        print(f"| {name} | {entry['devices']} | {entry['fingers']} | {entry['gate']:,.0f} | "
              f"{entry['rows']:,.0f} | {entry['resistor']:,.0f} | {estimate:,.0f} |")
    print(f"| all | | | {total['gate']:,.0f} | {total['rows']:,.0f} (with resistors) | | "
          f"{total['estimate']:,.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
