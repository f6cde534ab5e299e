"""Our own runs of the benches in benches/, outside sign-off: one corner, the kit's models."""

import re
from pathlib import Path

from . import spice
from .lookup import corners as read_corners
from .tables import TableError

LIMITS = "signoff/ota.limits.toml"
CLOAD = 0.5e-12
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)


RES_CAP = {None: "nom", "high": "high", "low": "low"}


class BenchError(RuntimeError):
    pass


def corner(name, limits=LIMITS):
    """A corner of the specification, with its resistor and capacitor models."""
    try:
        found = {entry.name: entry for entry in read_corners(limits)}
    except TableError as error:
        raise BenchError(str(error)) from None
    if name not in found:
        raise BenchError(f"no corner {name} in {limits}")
    where = found[name]
    if where.res not in RES_CAP or where.cap not in RES_CAP or (where.res is None) != (
            where.cap is None):
        raise BenchError(f"corner {name} in {limits} has res {where.res!r} and cap {where.cap!r}")
    return where


def model_lines(library, where, seed=None):
    """The kit's model files for a corner, as sign-off loads them, resistors and caps included.

    A seed (1 or more) switches on the kit's mismatch models and fixes the draw with
    .option seed, so that the same seed gives the same sample.
    """
    root = Path(library).parent
    res, cap = RES_CAP[where.res], RES_CAP[where.cap]
    rescap = ("res_typical__cap_typical" if res == "nom"
              else f"res_{res}__cap_{cap}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise BenchError(f"seed {seed!r} is not a whole number of 1 or more")
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    files = [f"continuous/parameters_fet_{where.process}.spice",
             f"continuous/parameters_res_{res}.spice", f"continuous/parameters_cap_{cap}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{where.process}.spice", f"corners/{where.process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (root / name).is_file():
            raise BenchError(f"the kit has no {root / name}")
        lines.append(f".include {root / name}")
    return lines


def deck_body(path):
    """A deck without its title line; a missing or empty deck is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no deck at {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{path} has no title line")
    return "\n".join(lines[1:]) + "\n"


def compose(deck, netlists, where, params=None, title=None, pdk_root=None, pdk=None, seed=None):
    """A runnable deck: the kit's models at one corner (one mismatch sample with a seed), the
    cells, then the bench."""
    try:
        library = spice.kit_models(pdk_root, pdk)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    values = {"vdd": where.vdd, "cload": CLOAD}
    values.update(params or {})
    head = [f"* {title or Path(deck).stem} at {where.name}"] + model_lines(library, where, seed) + [
            f".temp {where.temp:g}",
            ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())]
    for path in netlists:
        if not Path(path).is_file():
            raise BenchError(f"no netlist at {path}")
        head.append(f".include {Path(path).resolve()}")
    body = deck_body(deck)
    # a value given here replaces the deck's own
    kept = []
    for line in body.splitlines():
        match = PARAM.match(line)
        if match:
            pairs = [item for item in match.group(1).split() if item.split("=")[0] not in values]
            if not pairs:
                continue
            line = ".param " + " ".join(pairs)
        kept.append(line)
    return "\n".join(head + kept) + "\n"


def run(deck, netlists, corner_name, folder, params=None, limits=LIMITS, seed=None):
    """Figures that a bench printed at one corner (one mismatch sample with a seed), and its log."""
    return run_at(deck, netlists, corner(corner_name, limits), folder, params, seed)


def run_at(deck, netlists, where, folder, params=None, seed=None):
    """The same at a corner of our own, such as a crossing of the specification's ranges."""
    text = compose(deck, netlists, where, params, seed=seed)
    try:
        log = spice.run(text, folder, name=Path(deck).stem)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return spice.figures(log), log
