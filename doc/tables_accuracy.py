"""Lookup error against direct ngspice operating points at fixed-seed random biases (make tables-accuracy)."""

import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from suction_gain import spice, tables
from suction_gain.lookup import Tables, corners
from suction_gain.tables import TableError

SEED = 7
PER_RUN = 24
FINGER_COUNTS = (1, 2, 4, 8, 16)


def draws(device, corner_index):
    """Half the lengths on the grid and half between, and the folding-source bias for the pfet."""
    rng = np.random.default_rng([SEED, tables.DEVICES.index(device), corner_index])
    points = []
    for index in range(PER_RUN):
        on_grid = index % 2 == 0
        length = (float(rng.choice(tables.LENGTHS)) if on_grid
                  else float(np.exp(rng.uniform(np.log(0.15), np.log(4.0)))))
        if device == "pfet_01v8" and index % 3 == 0:
            vds, gm_id = float(rng.uniform(0.15, 0.25)), float(rng.uniform(8, 14))
        else:
            vds, gm_id = float(rng.uniform(0.1, 1.2)), float(rng.uniform(5, 22))
        points.append((on_grid, length, vds, float(rng.uniform(0, 0.4)), gm_id))
    return points


def deck(device, corner, devices):
    """One instance for each (point, fingers), each with its own sources."""
    sign = -1 if device.startswith("pfet") else 1
    lines = [f"* lookup accuracy: {device} {corner.name}",
             f'.lib "{spice.kit_models()}" {corner.process}', f".temp {corner.temp:g}"]
    for index, (point, fingers) in enumerate(devices):
        lines += [f"vg{index} g{index} 0 {sign * point.vgs}",
                  f"vd{index} d{index} 0 {sign * point.vds}",
                  f"vb{index} b{index} 0 {-sign * point.vsb}",
                  f"x{index} d{index} g{index} 0 b{index} sky130_fd_pr__{device} "
                  f"w={fingers * tables.FINGER_WIDTH:g} l={point.l:.4f} nf={fingers}"]
    lines += [".control", "op"]
    for index in range(len(devices)):
        node = f"@m.x{index}.msky130_fd_pr__{device}"
        lines.append(f"print {node}[id] {node}[gm] {node}[gds]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def errors(device, found, devices):
    """Relative error of the table's ID/W and gm/gds against each direct operating point."""
    rows = []
    for index, (point, fingers) in enumerate(devices):
        node = f"@m.x{index}.msky130_fd_pr__{device}"
        current, gm, gds = (abs(found[f"{node}[{key}]"]) for key in ("id", "gm", "gds"))
        rows.append((point.id_w / (current / (fingers * tables.FINGER_WIDTH)) - 1,
                     point.gm_gds / (gm / gds) - 1, gm / gds))
    return rows


def run(job):
    device, corner_index, folder = job
    corner = corners()[corner_index]
    table = Tables().device(device, corner.process, corner.temp)
    looked_up, kept, refused = [], [], 0
    for on_grid, length, vds, vsb, gm_id in draws(device, corner_index):
        try:
            looked_up.append((table.at_gm_id(gm_id, length, vds, vsb), tables.FINGERS))
            kept.append(on_grid)
        except TableError:
            refused += 1
    found = spice.figures(spice.run(deck(device, corner, looked_up), Path(folder), "accuracy"))
    rows = [(on_grid, corner.name, point, *error) for on_grid, (point, _), error
            in zip(kept, looked_up, errors(device, found, looked_up))]
    return device, rows, refused


def finger_counts(folder):
    """ID/W of rows of 1 to 16 fingers against the table's four, at ss and 125 C."""
    table = Tables().device("nfet_01v8", "ss", 125)
    point = table.at_gm_id(12.0, 0.5, 0.6, 0.0)
    corner = next(corner for corner in corners() if corner.name == "ss_hot")
    devices = [(point, fingers) for fingers in FINGER_COUNTS]
    found = spice.figures(spice.run(deck("nfet_01v8", corner, devices), Path(folder), "fingers"))
    return [(fingers, row[0]) for fingers, row in zip(FINGER_COUNTS, errors("nfet_01v8", found,
                                                                            devices))]


def summary(label, values):
    values = np.abs(np.asarray(values)) * 100
    return (f"{label:<46} {len(values):>4} {np.median(values):>8.2f} "
            f"{np.percentile(values, 95):>8.2f} {values.max():>8.2f}")


def main():
    count = len(corners())
    with tempfile.TemporaryDirectory() as scratch:
        jobs = [(device, index, f"{scratch}/{device}_{index}") for device in tables.DEVICES
                for index in range(count)]
        with ProcessPoolExecutor(max_workers=tables.workers()) as pool:
            results = list(pool.map(run, jobs))
        widths = finger_counts(f"{scratch}/fingers")

    print(f"seed = {SEED}, {PER_RUN} draws for each device and corner, {tables.FINGERS} fingers "
          f"of {tables.FINGER_WIDTH:g} um")
    print(f"{'|error| in %':<46} {'n':>4} {'median':>8} {'95th':>8} {'max':>8}")
    for device in tables.DEVICES:
        rows = [row for name, found, _ in results if name == device for row in found]
        refused = sum(count for name, _, count in results if name == device)
        for on_grid, label in ((True, "L on the grid"), (False, "L between grid points")):
            chosen = [row for row in rows if row[0] == on_grid]
            print(summary(f"{device} ID/W, {label}", [row[3] for row in chosen]))
            print(summary(f"{device} gm/gds, {label}", [row[4] for row in chosen]))
        if device == "pfet_01v8":
            low = [row for row in rows if row[0] and row[2].vds <= 0.25]
            print(summary("pfet_01v8 gm/gds, VSD up to 0.25 V, L on the grid",
                          [row[4] for row in low]))
        worst = max((row for row in rows if not row[0]), key=lambda row: abs(row[4]))
        point = worst[2]
        print(f"{device}: worst gm/gds between grid points at {worst[1]}, L = {point.l:.3f} um, "
              f"VDS = {point.vds:.3f} V, VSB = {point.vsb:.3f} V, gm/ID = {point.gm_id:.2f}: "
              f"table {point.gm_gds:.1f}, ngspice {worst[5]:.1f}")
        print(f"{device}: {refused} draws refused as gm/ID reached more than once or off the table")
    print("nfet_01v8 at ss_hot, L = 0.5 um, VDS = 0.6 V, gm/ID = 12, ID/W against the table:")
    for fingers, error in widths:
        print(f"  {fingers:>2} fingers of {tables.FINGER_WIDTH:g} um: {100 * error:+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
