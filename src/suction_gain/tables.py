"""gm/ID tables from batch ngspice sweeps over the kit's process corners and temperatures."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .junctions import STRIP, junctions

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
# Besides the edges of the kit's length bins, one length inside each bin, because the figures
# bend sharply between two edges
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)
VSBS = (0.0, 0.2, 0.4)
# The cross-coupled pair's sources sit 0.7 to 1.2 V above VSS and the CMFB sense sources up to
# 0.7 V, so the NMOS tables reach further in VSB
NMOS_VSBS = (0.0, 0.2, 0.4, 0.6, 0.9, 1.2)
VGS_STEP = 0.025
VDS_STEP = 0.05
VGS_STOP = 1.8
VDS_START = 0.05
VDS_STOP = 1.8
FORMAT = 4

# The kit shifts VTH at the corners by an amount that depends on the total width, so the
# table device has several fingers, as the blocks' devices do
FINGERS = 4
FINGER_WIDTH = 2.0

SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "capbd",
         "cgso", "cgdo", "cgbo")
STORED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cjd")

# The intrinsic cgd of a short device in saturation can outweigh its overlap by a few aF
POSITIVE = ("id", "gm", "gds", "cgg", "cdd", "cjd")


class TableError(RuntimeError):
    pass


def vgs_grid():
    return np.round(np.arange(0, round(VGS_STOP / VGS_STEP) + 1) * VGS_STEP, 6)


def vds_grid():
    count = round((VDS_STOP - VDS_START) / VDS_STEP) + 1
    return np.round(VDS_START + np.arange(count) * VDS_STEP, 6)


def vsbs(device):
    return VSBS if device.startswith("pfet") else NMOS_VSBS


def grid():
    return {"l": list(LENGTHS), "vsb": {device: list(vsbs(device)) for device in DEVICES},
            "vds": vds_grid().tolist(), "vgs": vgs_grid().tolist()}


def stem(device, process, temp):
    return f"{device}_{process}_{temp}"


def jobs():
    return [(device, process, temp) for device in DEVICES for process in PROCESSES
            for temp in TEMPS]


def model_files(library):
    """The model library and every file that it reads, each once."""
    library = Path(library).resolve()
    seen = []
    pending = [library]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise TableError(f"{path} is named by the kit's models but is missing")
        seen.append(path)
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".include" and len(words) >= 2 or keyword == ".lib" and len(words) >= 3:
                pending.append((path.parent / words[1].strip("\"'")).resolve())
    return sorted(seen)


def models_digest(library):
    library = Path(library).resolve()
    root = library.parents[3]
    digest = hashlib.sha256()
    for path in model_files(library):
        digest.update(os.path.relpath(path, root).encode() + b"\0")
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def instance(device, length, vsb_index):
    return f"xl{LENGTHS.index(length)}b{vsb_index}"


def probe(device, length, vsb_index, quantity):
    return f"@m.{instance(device, length, vsb_index)}.msky130_fd_pr__{device}[{quantity}]"


def deck(device, process, temp, library):
    """One sweep of VGS and VDS for every length and body bias, with the device's own polarity."""
    pmos = device.startswith("pfet")
    drain_area, source_area, drain_edge, source_edge = junctions(FINGERS, FINGER_WIDTH)
    lines = [f"* gm/ID table: {device} {process} {temp} C",
             f'.lib "{library}" {process}',
             f".temp {temp}"]

    # sources, polarity flipped for the pfet so that the swept values are VSG and VSD
    if pmos:
        lines += ["vg 0 g 0", f"vd 0 d {VDS_START}"]
    else:
        lines += ["vg g 0 0", f"vd d 0 {VDS_START}"]
    for index, vsb in enumerate(vsbs(device)):
        lines.append(f"vb{index} b{index} 0 {vsb if pmos else -vsb}")

    for length in LENGTHS:
        for index in range(len(vsbs(device))):
            lines.append(f"{instance(device, length, index)} d g 0 b{index} sky130_fd_pr__{device} "
                         f"w={FINGERS * FINGER_WIDTH:g} l={length} nf={FINGERS} "
                         f"ad={drain_area:.4f} as={source_area:.4f} "
                         f"pd={drain_edge:.4f} ps={source_edge:.4f}")

    saves = ["v(g)", "v(d)"] + [probe(device, length, index, quantity) for length in LENGTHS
                                for index in range(len(vsbs(device))) for quantity in SAVED]
    lines += [".control", "save " + " ".join(saves[:2])]
    lines += [f"save {name}" for name in saves[2:]]
    lines += [f"dc vg 0 {VGS_STOP} {VGS_STEP} vd {VDS_START} {VDS_STOP} {VDS_STEP}",
              "set filetype=binary", "write table.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def convert(device, vectors):
    """Arrays over (L, VSB, VDS, VGS) from one sweep, as magnitudes in the device's own sense."""
    vgs = vgs_grid()
    vds = vds_grid()
    rows = len(vgs) * len(vds)
    swept_gate = np.abs(vectors.get("v(g)", np.array([])))
    swept_drain = np.abs(vectors.get("v(d)", np.array([])))
    if len(swept_gate) != rows or len(swept_drain) != rows:
        raise TableError(f"{device}: the sweep has {len(swept_gate)} points, not {rows}")
    if (np.abs(swept_gate.reshape(len(vds), len(vgs)) - vgs[None, :]).max() > 1e-6
            or np.abs(swept_drain.reshape(len(vds), len(vgs)) - vds[:, None]).max() > 1e-6):
        raise TableError(f"{device}: the swept voltages are not the table's grid")

    shape = (len(LENGTHS), len(vsbs(device)), len(vds), len(vgs))
    raw = {quantity: np.empty(shape) for quantity in SAVED}
    for i, length in enumerate(LENGTHS):
        for j in range(len(vsbs(device))):
            for quantity in SAVED:
                name = probe(device, length, j, quantity)
                values = vectors.get(name)
                if values is None:
                    raise TableError(f"{device}: {name} is missing from the sweep")
                raw[quantity][i, j] = values.reshape(len(vds), len(vgs))

    # gate and drain capacitances with overlap and junction, as an AC admittance sees them
    stored = {
        "id": np.abs(raw["id"]), "gm": raw["gm"], "gds": raw["gds"], "gmbs": raw["gmbs"],
        "vth": np.abs(raw["vth"]), "vdsat": np.abs(raw["vdsat"]),
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": raw["cgso"] - raw["cgs"],
        "cgd": raw["cgdo"] - raw["cgd"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
        "cjd": raw["capbd"],
    }
    for quantity, values in stored.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{device}: {quantity} has values that are not finite")
    for quantity in POSITIVE:
        if np.any(stored[quantity] <= 0):
            raise TableError(f"{device}: {quantity} is not positive everywhere")
    return stored


def write_table(path, device, process, temp, arrays):
    path = Path(path)
    np.savez(path, device=np.str_(device), process=np.str_(process), temp=np.float64(temp),
             width=np.float64(FINGERS * FINGER_WIDTH), l=np.array(LENGTHS),
             vsb=np.array(vsbs(device)),
             vds=vds_grid(), vgs=vgs_grid(), **{q: arrays[q] for q in STORED})
    return path


def build_one(job, out, library):
    """Write, run and convert one deck in its own folder; return its stem and seconds."""
    device, process, temp = job
    name = stem(device, process, temp)
    folder = Path(out) / "run" / name
    if folder.exists():
        shutil.rmtree(folder)
    start = time.perf_counter()
    spice.run(deck(device, process, temp, library), folder, name="sweep")
    arrays = convert(device, spice.read_raw(folder / "table.raw"))
    (folder / "table.raw").unlink()
    write_table(Path(out) / f"{name}.npz", device, process, temp, arrays)
    return name, time.perf_counter() - start


def workers():
    return len(os.sched_getaffinity(0))


def ngspice_version():
    executable = shutil.which("ngspice")
    if executable is None:
        raise TableError("ngspice is not on PATH")
    text = subprocess.run([executable, "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-\S+", text)
    if match is None:
        raise TableError("ngspice -v printed no version")
    return match.group(0)


def manifest_for(library, pdk):
    return {"format": FORMAT, "kit": pdk, "models": "$PDK_ROOT/" + str(
                Path(library).relative_to(Path(library).parents[3])),
            "models_sha256": models_digest(library), "ngspice": ngspice_version(),
            "fingers": FINGERS, "finger_width_um": FINGER_WIDTH, "strip_um": STRIP,
            "devices": list(DEVICES), "processes": list(PROCESSES), "temps": list(TEMPS),
            "grid": grid(), "quantities": list(STORED)}


def up_to_date(out, expected):
    path = Path(out) / "manifest.json"
    if not path.is_file():
        return False
    try:
        recorded = json.loads(path.read_text())
        tables = recorded.pop("tables")
        recorded.pop("seconds", None)
        recorded.pop("workers", None)
    except (ValueError, KeyError, AttributeError):
        return False
    if recorded != expected or set(tables) != {stem(*job) for job in jobs()}:
        return False
    return all((Path(out) / entry["file"]).is_file()
               and file_digest(Path(out) / entry["file"]) == entry["sha256"]
               for entry in tables.values())


def build(out="build/tables", pdk=None, pdk_root=None, selected=None, force=False, pool=None):
    """Build every table with one ngspice process per core; return the manifest."""
    pdk = pdk or os.environ.get("PDK", "sky130A")
    try:
        library = spice.kit_models(pdk_root, pdk)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    out = Path(out)
    expected = manifest_for(library, pdk)
    chosen = selected or jobs()
    if selected is None and not force and up_to_date(out, expected):
        return dict(json.loads((out / "manifest.json").read_text()), reused=True)

    out.mkdir(parents=True, exist_ok=True)
    (out / "manifest.json").unlink(missing_ok=True)
    start = time.perf_counter()
    count = pool or workers()
    with ProcessPoolExecutor(max_workers=count) as executor:
        futures = [executor.submit(build_one, job, str(out), str(library)) for job in chosen]
        try:
            results = [future.result() for future in futures]
        except spice.SpiceError as error:
            raise TableError(str(error)) from None

    manifest = dict(expected, workers=count, seconds=round(time.perf_counter() - start, 2))
    manifest["tables"] = {
        name: {"file": f"{name}.npz", "sha256": file_digest(out / f"{name}.npz"),
               "seconds": round(seconds, 2)} for name, seconds in results}
    if selected is None:
        (out / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return manifest


def points_per_deck(device):
    return len(LENGTHS) * len(vsbs(device)) * len(vds_grid()) * len(vgs_grid())


def bench(out="build/bench-tables", pdk=None):
    """One deck alone, then the whole set on the pool, in one run."""
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    single = build(out / "one", pdk=pdk, selected=[jobs()[0]], pool=1)
    whole = build(out / "all", pdk=pdk, force=True)
    one = single["seconds"]
    decks = len(jobs())
    return {"decks": decks, "points_per_deck": points_per_deck(jobs()[0][0]),
            "points": sum(points_per_deck(device) for device, _, _ in jobs()),
            "workers": whole["workers"],
            "one_deck_s": one, "all_decks_s": whole["seconds"],
            "ratio": round(whole["seconds"] / one, 2),
            "speedup": round(sum(entry["seconds"] for entry in whole["tables"].values())
                             / whole["seconds"], 2)}
