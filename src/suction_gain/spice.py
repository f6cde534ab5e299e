"""Batch ngspice runs in their own folders, and the binary raw files they write."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

# The kit's spinit sets hsa, and without it a device with nf > 1 is modelled 14 to 26 % off
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    pass


def kit_models(pdk_root=None, pdk=None):
    """The combined model library of the kit; a kit that is not installed is an error."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    kit = pdk or os.environ.get("PDK", "sky130A")
    if not str(root):
        raise SpiceError("PDK_ROOT is not set")
    library = root / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"no kit {kit} under {root}: {library} is missing")
    return library


def run(deck, folder, name="deck"):
    """Run one deck with one thread in its own folder; return the log text."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed on {folder / name}.sp: {detail}")
    return log


def figures(log):
    """Every 'name = value' line that a deck printed."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_raw(path):
    """Vectors of a real-valued binary raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    try:
        fields = {}
        names = []
        for index, line in enumerate(header):
            if line.startswith("Variables:"):
                names = [row.split()[1] for row in header[index + 1:] if row.strip()]
                break
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError, IndexError) as error:
        raise SpiceError(f"{path}: unreadable header ({error})") from None
    if "complex" in fields.get("Flags", ""):
        raise SpiceError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise SpiceError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {unwrap(name): values[:, column].copy() for column, name in enumerate(names)}


def unwrap(name):
    """A device vector by its saved name; ngspice writes i(@m...[id]) and v(@m...[vth])."""
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name
