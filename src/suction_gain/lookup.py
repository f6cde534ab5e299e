"""Lookups in the gm/ID tables: a device's operating point per width at a gm/ID or a VGS."""

import json
import math
import os
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import spice, tables
from .tables import TableError

# Interpolated on a log scale, because they follow powers of L and exponentials of VGS
LOGARITHMIC = ("gm_id", "id_w", "gm_w", "gds_w", "gm_gds", "ft", "cgg_w", "cdd_w", "cjd_w")
EXACT = 1e-9


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = None
    cap: str = None


@dataclass(frozen=True)
class OperatingPoint:
    """Per-width figures in A/um, S/um and F/um; fT in Hz."""
    device: str
    process: str
    temp: float
    l: float
    vds: float
    vsb: float
    vgs: float
    gm_id: float
    id_w: float
    gm_w: float
    gds_w: float
    gmbs_w: float
    gm_gds: float
    ft: float
    vth: float
    vdsat: float
    cgg_w: float
    cgs_w: float
    cgd_w: float
    cdd_w: float
    cjd_w: float


def corners(limits="signoff/ota.limits.toml"):
    """The specification's corners, in its order."""
    try:
        data = tomllib.loads(Path(limits).read_text())
        return [Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                       entry.get("res"), entry.get("cap"))
                for entry in data["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"no corners read from {limits}: {error}") from None


def bracket(axis, value, name, logarithmic=False, cubic=False):
    """Grid indices around a value with their weights; outside the grid is an error.

    Cubic weights come from the four nearest nodes (three at an end of the grid), because
    conductances bend sharply between two VDS steps near saturation. Lengths stay linear in
    log L, because a cubic across the edge of a model bin overshoots.
    """
    axis = np.asarray(axis, dtype=float)
    if not math.isfinite(value) or value < axis[0] - EXACT or value > axis[-1] + EXACT:
        raise TableError(f"{name} = {value:g} is outside the table's grid "
                         f"({axis[0]:g} to {axis[-1]:g})")
    near = np.flatnonzero(np.abs(axis - value) <= EXACT)
    if near.size:
        return [(int(near[0]), 1.0)]
    upper = int(np.searchsorted(axis, value))
    lower = upper - 1
    if logarithmic:
        axis, value = np.log(axis), math.log(value)
    chosen = [lower, upper]
    if cubic:
        chosen = [i for i in range(lower - 1, upper + 2) if 0 <= i < len(axis)]
    return [(i, lagrange(axis, chosen, i, value)) for i in chosen]


def lagrange(axis, chosen, index, value):
    weight = 1.0
    for other in chosen:
        if other != index:
            weight *= (value - axis[other]) / (axis[index] - axis[other])
    return float(weight)


def combine(values, weights, logarithmic):
    if logarithmic:
        return float(math.exp(sum(w * math.log(v) for v, w in zip(values, weights))))
    return float(sum(w * v for v, w in zip(values, weights)))


class DeviceTable:
    """One device at one process corner and temperature."""

    def __init__(self, path, device, process, temp):
        self.device, self.process, self.temp = device, process, temp
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {key: data[key] for key in data.files}
        except Exception as error:
            raise TableError(f"{path} cannot be read as a table: {error}") from None
        missing = [key for key in ("l", "vsb", "vds", "vgs", "width") + tables.STORED
                   if key not in arrays]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")
        self.l, self.vsb, self.vds, self.vgs = (arrays[key] for key in ("l", "vsb", "vds", "vgs"))
        shape = (len(self.l), len(self.vsb), len(self.vds), len(self.vgs))
        for key in tables.STORED:
            if arrays[key].shape != shape:
                raise TableError(f"{path}: {key} has shape {arrays[key].shape}, not {shape}")
        width = float(arrays["width"])
        self.curves = self.derive(arrays, width)

    def derive(self, raw, width):
        with np.errstate(divide="ignore", invalid="ignore"):
            curves = {
                "vgs": np.broadcast_to(self.vgs, raw["id"].shape),
                "gm_id": raw["gm"] / raw["id"],
                "id_w": raw["id"] / width,
                "gm_w": raw["gm"] / width,
                "gds_w": raw["gds"] / width,
                "gmbs_w": raw["gmbs"] / width,
                "gm_gds": raw["gm"] / raw["gds"],
                "ft": raw["gm"] / (2 * math.pi * raw["cgg"]),
                "vth": raw["vth"],
                "vdsat": raw["vdsat"],
            }
            for key in ("cgg", "cgs", "cgd", "cdd", "cjd"):
                curves[f"{key}_w"] = raw[key] / width
        for key in LOGARITHMIC:
            if not np.all(np.isfinite(curves[key])) or np.any(curves[key] <= 0):
                raise TableError(f"{self.device} {self.process} {self.temp:g} C: {key} "
                                 "is not finite and positive everywhere")
        return curves

    def nodes(self, l, vds, vsb):
        return [((i, j, k), wi * wj * wk)
                for i, wi in bracket(self.l, l, "L", logarithmic=True)
                for j, wj in bracket(self.vsb, vsb, "VSB", cubic=True)
                for k, wk in bracket(self.vds, vds, "VDS", cubic=True)]

    def along_vgs(self, node, vgs, keys=None):
        """Quantities of one grid node at a VGS between grid points."""
        weights = bracket(self.vgs, vgs, "VGS", cubic=True)
        indices = [index for index, _ in weights]
        factors = [weight for _, weight in weights]
        values = {}
        for key in keys or self.curves:
            samples = self.curves[key][node][indices]
            if key in LOGARITHMIC:
                values[key] = float(math.exp(np.dot(factors, np.log(samples))))
            else:
                values[key] = float(np.dot(factors, samples))
        return values

    def crossing(self, node, gm_id):
        """The VGS at which gm/ID falls to the target, on the branch past its maximum."""
        curve = self.curves["gm_id"][node]
        start = int(np.argmax(curve))
        branch = curve[start:]
        where = f"{self.device} {self.process} {self.temp:g} C at L = {self.l[node[0]]:g} um, " \
                f"VSB = {self.vsb[node[1]]:g} V, VDS = {self.vds[node[2]]:g} V"
        if not branch.min() <= gm_id <= branch.max():
            raise TableError(f"gm/ID = {gm_id:g} is outside the table: {where} reaches "
                             f"{branch.min():.3g} to {branch.max():.3g}")
        above = branch >= gm_id
        edges = np.flatnonzero(above[:-1] & ~above[1:])
        if not len(edges) and branch[-1] == gm_id:
            return float(self.vgs[-1])
        if len(edges) != 1:
            places = ", ".join(f"{self.vgs[start + e]:.3f}" for e in edges)
            raise TableError(f"gm/ID = {gm_id:g} is reached more than once ({where}, near VGS "
                             f"{places} V); look this point up by VGS")

        # bisection on the interpolated curve, which meets the grid values at both ends
        low, high = float(self.vgs[start + edges[0]]), float(self.vgs[start + edges[0] + 1])
        for _ in range(40):
            middle = 0.5 * (low + high)
            if self.along_vgs(node, middle, ("gm_id",))["gm_id"] >= gm_id:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def level(self, node, id_w):
        """The VGS at which ID/W reaches the target; ID rises with VGS at every node."""
        curve = self.curves["id_w"][node]
        where = f"{self.device} {self.process} {self.temp:g} C at L = {self.l[node[0]]:g} um, " \
                f"VSB = {self.vsb[node[1]]:g} V, VDS = {self.vds[node[2]]:g} V"
        if not math.isfinite(id_w) or not curve[0] <= id_w <= curve[-1]:
            raise TableError(f"ID/W = {id_w:.4g} A/um is outside the table: {where} reaches "
                             f"{curve[0]:.3g} to {curve[-1]:.3g}")
        if np.any(np.diff(curve) <= 0):
            raise TableError(f"ID/W does not rise with VGS everywhere ({where})")
        upper = max(int(np.searchsorted(curve, id_w)), 1)
        low, high = float(self.vgs[upper - 1]), float(self.vgs[upper])
        for _ in range(40):
            middle = 0.5 * (low + high)
            if self.along_vgs(node, middle, ("id_w",))["id_w"] <= id_w:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def point(self, per_node, l, vds, vsb):
        weights = [weight for _, weight in per_node]
        merged = {key: combine([values[key] for values, _ in per_node], weights,
                               key in LOGARITHMIC)
                  for key in self.curves}
        return OperatingPoint(device=self.device, process=self.process, temp=self.temp,
                              l=l, vds=vds, vsb=vsb, **merged)

    def at_vgs(self, vgs, l, vds, vsb=0.0):
        per_node = [(self.along_vgs(node, vgs), weight) for node, weight in self.nodes(l, vds, vsb)]
        return self.point(per_node, l, vds, vsb)

    def at_gm_id(self, gm_id, l, vds, vsb=0.0):
        per_node = [(self.along_vgs(node, self.crossing(node, gm_id)), weight)
                    for node, weight in self.nodes(l, vds, vsb)]
        return replace(self.point(per_node, l, vds, vsb), gm_id=float(gm_id))

    def at_id_w(self, id_w, l, vds, vsb=0.0):
        """The point that carries a current density, as a mirror sets it at every corner."""
        per_node = [(self.along_vgs(node, self.level(node, id_w)), weight)
                    for node, weight in self.nodes(l, vds, vsb)]
        return replace(self.point(per_node, l, vds, vsb), id_w=float(id_w))


class Tables:
    """The table set that `suction-gain tables` wrote, checked against the installed kit."""

    def __init__(self, folder="build/tables", pdk=None, pdk_root=None):
        self.folder = Path(folder)
        pdk = pdk or os.environ.get("PDK", "sky130A")
        path = self.folder / "manifest.json"
        if not path.is_file():
            raise TableError(f"no table manifest at {path}; run `suction-gain tables`")
        try:
            self.manifest = json.loads(path.read_text())
            recorded_kit = self.manifest["kit"]
            recorded_models = self.manifest["models_sha256"]
            self.entries = self.manifest["tables"]
        except (ValueError, KeyError, TypeError) as error:
            raise TableError(f"{path} is not a table manifest: {error}") from None
        if recorded_kit != pdk:
            raise TableError(f"the tables in {self.folder} were built for {recorded_kit}, not {pdk}")
        try:
            library = spice.kit_models(pdk_root, pdk)
        except spice.SpiceError as error:
            raise TableError(str(error)) from None
        if tables.models_digest(library) != recorded_models:
            raise TableError(f"the tables in {self.folder} were built from other models than "
                             f"{library}; run `suction-gain tables` again")
        self.loaded = {}

    def device(self, device, process, temp):
        key = tables.stem(device, process, int(temp) if float(temp).is_integer() else temp)
        if key in self.loaded:
            return self.loaded[key]
        entry = self.entries.get(key)
        if entry is None:
            raise TableError(f"no table for {device} at {process}, {temp:g} C; the tables hold "
                             f"{', '.join(self.manifest.get('devices', []))} at "
                             f"{', '.join(self.manifest.get('processes', []))} and "
                             f"{', '.join(str(t) for t in self.manifest.get('temps', []))} C")
        path = self.folder / entry["file"]
        if not path.is_file():
            raise TableError(f"table {path} is missing; run `suction-gain tables`")
        if tables.file_digest(path) != entry["sha256"]:
            raise TableError(f"table {path} does not match its manifest; it is garbled or stale")
        self.loaded[key] = DeviceTable(path, device, process, float(temp))
        return self.loaded[key]

    def at_corners(self, device, corners_list, l, vds, vsb=0.0, gm_id=None, vgs=None):
        """The same bias at each corner, by corner name."""
        if (gm_id is None) == (vgs is None):
            raise TableError("give exactly one of gm_id and vgs")
        found = {}
        for corner in corners_list:
            table = self.device(device, corner.process, corner.temp)
            found[corner.name] = (table.at_gm_id(gm_id, l, vds, vsb) if vgs is None
                                  else table.at_vgs(vgs, l, vds, vsb))
        return found

    def worst(self, device, corners_list, quantity, largest, l, vds, vsb=0.0, gm_id=None,
              vgs=None):
        return pick(self.at_corners(device, corners_list, l, vds, vsb, gm_id, vgs),
                    quantity, largest)


def pick(points, quantity, largest):
    """The corner whose quantity is the greatest (largest=True) or the least."""
    if not points:
        raise TableError("no corners to pick from")
    values = {}
    for name, found in points.items():
        value = getattr(found, quantity, None)
        if value is None or not math.isfinite(value):
            raise TableError(f"{name} has no finite {quantity}")
        values[name] = value
    chosen = (max if largest else min)(values, key=values.get)
    return chosen, points[chosen]
