"""The matched pair cells and their schematics."""

import json
from pathlib import Path

from .. import netlist
from .matched import Device, PairSpec, draw_pair


def input_pair(name, fingers, finger_width, length):
    return PairSpec(
        cell=name, group="M1", model="nfet_01v8",
        fingers=fingers, finger_width=finger_width, length=length,
        a=Device("M1a", "DA", "GA", "S"), b=Device("M1b", "DB", "GB", "S"),
        body="VSS", ports=["DA", "DB", "GA", "GB", "S", "VSS"], quiet=["DA", "DB"])


def cross_pair(name, fingers, finger_width, length):
    return PairSpec(
        cell=name, group="M6", model="nfet_01v8",
        fingers=fingers, finger_width=finger_width, length=length,
        a=Device("M6a", "XP", "XN", "T"), b=Device("M6b", "XN", "XP", "T"),
        body="VSS", ports=["XP", "XN", "T", "VSS"], quiet=["XP", "XN"])


def fold_pair(name, fingers, finger_width, length):
    return PairSpec(
        cell=name, group="M2", model="pfet_01v8",
        fingers=fingers, finger_width=finger_width, length=length,
        a=Device("M2a", "XP", "VBP", "VDD"), b=Device("M2b", "XN", "VBP", "VDD"),
        body="VDD", ports=["XP", "XN", "VBP", "VDD"], quiet=["XP", "XN"])


# Placeholder sizes until the sizing step writes them; the variants bound the generator's range.
# The drains are quiet, as the folding nodes are in the core.
PAIR_CELLS = [
    input_pair("input_pair", 8, 2500, 500),
    cross_pair("cross_pair", 4, 1000, 2000),
    input_pair("input_pair_min", 2, 420, 150),
    cross_pair("cross_pair_max", 8, 5000, 4000),
    fold_pair("fold_pair", 8, 2000, 500),
]


def build(out="build"):
    gds_dir = Path(out) / "gds"
    net_dir = Path(out) / "netlist"
    gds_dir.mkdir(parents=True, exist_ok=True)
    net_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for spec in PAIR_CELLS:
        drawn = draw_pair(spec)
        drawn.drawing.write(gds_dir / f"{spec.cell}.gds")
        (gds_dir / f"{spec.cell}.groups.json").write_text(
            json.dumps({"cell": spec.cell, "groups": [drawn.group]}, indent=2) + "\n")
        (net_dir / f"{spec.cell}.spice").write_text(netlist.pair_subckt(spec))
        written.append(spec.cell)
    return written
