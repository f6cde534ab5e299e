"""Corner crossings of pfb_ota and fc_ota on the schematic, outside CI: runs/crossings.md and .csv.

At every point the four benches run on the nominal die and trim_search on the mismatch seeds; then
loop_gain runs on the same seeds at the two points whose trim crossing reaches lowest and highest.

    python3 runs/crossings.py [--workers N]    run every bench, then write the report
    python3 runs/crossings.py --resume         reuse the finished runs of an earlier start
"""

import argparse
import csv
import itertools
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "runs"))

from suction_gain import benches, spice  # noqa: E402
from suction_gain.lookup import Corner  # noqa: E402

import schematic  # noqa: E402
import trim_ends  # noqa: E402

COMMAND = "python3 runs/crossings.py"
FOLDER = ROOT / "build" / "crossings"
CSV_OUT = ROOT / "runs" / "crossings.csv"
MD_OUT = ROOT / "runs" / "crossings.md"
SPEC = ROOT / "specs" / "pfb_ota.toml"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "ota" / "spec" / "values.csv"
SIGNOFF_NETLIST = ROOT / "build" / "signoff" / "ota" / "netlists" / "pfb_ota.schematic.spice"
# the same deck, netlist and models: the figures agree to the printed digits
SIGNOFF_TOLERANCE = 1e-3
LIMITS = {"ota": ("signoff/ota.limits.toml", "signoff/ota.toml"),
          "baseline": ("signoff/baseline.limits.toml", "signoff/baseline.toml")}

# the four benches, each on its own cell's netlist
BENCHES = {
    "loop_gain": ("benches/loop_gain.sp", "build/netlist/pfb_ota.spice",
                  ("trim_code", "gain_db", "gain_min_db", "ugf_mhz", "pm_deg", "cm_pm_deg",
                   "idd_ua", "candidate_codes", "search_valid")),
    "trim_search": ("benches/trim_search.sp", "build/netlist/pfb_ota.spice",
                    ("crossing_code", "margin_codes", "reads", "search_valid")),
    "unity_step": ("benches/unity_step.sp", "build/netlist/pfb_ota.spice",
                   ("crossing_code", "overshoot_pct", "settled", "settled_rhp", "search_valid")),
    "loop_gain_fc": ("benches/loop_gain_fc.sp", "build/netlist/fc_ota.spice",
                     ("gain_db", "gain_min_db", "ugf_mhz", "pm_deg", "cm_pm_deg", "idd_ua",
                      "search_valid")),
}
FIGURES = tuple(dict.fromkeys(name for _, _, names in BENCHES.values() for name in names))
# crossed: for loop_gain, the levels at which candidate codes held a right-half-plane pole
FIELDS = ("bench", "corner", "seed", "error") + FIGURES + ("crossed",)
# output levels of each candidate code
LEVELS = 5
READ = re.compile(r"^read code = (\S+) level = (\S+) t_dm = (\S+) t_cm = (\S+) icm_off = (\S+)$")

# the bench that stands for each of the specification's benches here; trim_search reads the
# same crossing as trim_sweep (held within 0.05 codes by a test), in about a fifteenth of the time
STANDS_FOR = {"ota": {"loop_gain": "loop_gain", "unity_step": "unity_step",
                      "trim_sweep": "trim_search", "trim_search": "trim_search"},
              "baseline": {"loop_gain": "loop_gain_fc"}}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40.0, 125.0)
# resistors and capacitors move together; None is the kit's typical pair
PASSIVES = ("low", None, "high")
NOMINAL_SUPPLY = 1.80

# a row's misses are named up to this many, and counted past it
LISTED = 6
# apart from sign-off's 1 to 30, as runs/trim_ends.py
SEEDS = tuple(range(101, 131))


class CrossingsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    config: str
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    stretch: bool = False
    samples: int = 0
    unit: str = ""

    def met(self, value):
        return ((self.low is None or value >= self.low)
                and (self.high is None or value <= self.high))

    def slack(self, value):
        """How far a value lies inside the limit, in the row's unit; negative when missed."""
        return value - self.low if self.low is not None else self.high - value

    @property
    def limit(self):
        return (f"min {self.low:g}" if self.low is not None else f"max {self.high:g}") + (
            f" {self.unit}" if self.unit else "")


# the crossings

def label(process, vdd, temp, passives):
    """A crossing's name, such as ss_1v98_m40_rchigh."""
    volts = f"{vdd:.2f}".replace(".", "v")
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{volts}_{degrees}_rc{passives or 'nom'}"


def same(first, second):
    return (first.process, first.vdd, first.temp, first.res, first.cap) == (
        second.process, second.vdd, second.temp, second.res, second.cap)


def crossings(spec_corners):
    """Every process at both supply ends, both temperature ends and the three passive corners,
    and tt at its nominal supply with low and high passives at both ends; the specification's
    own corners are left out, because sign-off runs them."""
    found = []
    grid = itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES)
    extra = itertools.product(("tt",), (NOMINAL_SUPPLY,), TEMPERATURES, ("low", "high"))
    for process, vdd, temp, passives in itertools.chain(grid, extra):
        where = Corner(label(process, vdd, temp, passives), process, temp, vdd, passives,
                       passives)
        if not any(same(where, corner) for corner in spec_corners):
            found.append(where)
    return found


def spec_corners():
    return [benches.corner(corner.name) for corner in benches.read_corners(benches.LIMITS)]


def points():
    """The specification's corners first, for reference, then the crossings."""
    own = spec_corners()
    return own + crossings(own)


# the runs

def nominal_jobs(where):
    return [(bench, corner.name, 0) for corner in where for bench in BENCHES]


def sampled_jobs(names):
    return [("trim_search", name, seed) for name in names for seed in SEEDS]


def end_jobs(reach):
    """loop_gain on every seed at the points of the lowest and the highest reach."""
    names = dict.fromkeys((reach["low"][0], reach["high"][0]))
    return [("loop_gain", name, seed) for name in names for seed in SEEDS]


def place(job, by_name):
    bench, name, seed = job
    deck, netlist, _ = BENCHES[bench]
    folder = FOLDER / bench / name / ("nominal" if seed == 0 else f"seed_{seed}")
    text = benches.compose(ROOT / deck, [ROOT / netlist], by_name[name], seed=seed or None)
    return folder, Path(deck).stem, text


def level_text(level):
    return "0 V" if level == 0 else f"{level:+g} V"


def crossed_levels(log, figures):
    """Per level, from -0.5 V up, how many candidate codes of loop_gain held a right-half-plane
    pole, such as '+0.25 V at 1 code, +0.5 V at 5 codes', or 'none'. The candidate reads follow
    the bisection's; a garbled read line or a count of reads other than the bench printed fails."""
    reads = []
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("read "):
            continue
        match = READ.match(line)
        if not match:
            raise CrossingsError(f"garbled read line {line!r}")
        code, level, t_dm = (number(value, f"read line {line!r}") for value in match.groups()[:3])
        reads.append((int(code), level, t_dm))
    for name in ("bisection_reads", "candidate_codes", "reads"):
        if name not in figures:
            raise CrossingsError(f"loop_gain printed no {name}")
    if len(reads) != figures["reads"]:
        raise CrossingsError(f"loop_gain printed reads = {figures['reads']:g} and "
                             f"{len(reads)} read lines")
    bisection = int(figures["bisection_reads"])
    candidates = reads[bisection:]
    if not 0 <= bisection <= len(reads) or len(candidates) != LEVELS * figures["candidate_codes"]:
        raise CrossingsError(f"loop_gain printed bisection_reads = {bisection}, candidate_codes = "
                             f"{figures['candidate_codes']:g} and {len(reads)} read lines")
    counts = {}
    for code, level, t_dm in candidates:
        if t_dm <= 0:
            counts.setdefault(level, set()).add(code)
    if not counts:
        return "none"
    return ", ".join(f"{level_text(level)} at {len(codes)} code{'s' * (len(codes) != 1)}"
                     for level, codes in sorted(counts.items()))


def row_of(job, figures, error="", crossed=""):
    bench, name, seed = job
    row = dict.fromkeys(FIELDS, "")
    row.update(bench=bench, corner=name, seed=seed, error=error, crossed=crossed)
    missing = [key for key in BENCHES[bench][2] if key not in figures]
    if missing and not error:
        row["error"] = f"printed no {', '.join(missing)}"
    for key in BENCHES[bench][2]:
        if key in figures:
            row[key] = figures[key]
    return row


def finished(folder, stem, text):
    """The log of an earlier run with the very deck that this run would write, when neither
    netlist was rebuilt since; else None."""
    saved, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    if not saved.is_file() or not log.is_file() or saved.read_text() != text:
        return None
    if any((ROOT / netlist).stat().st_mtime > saved.stat().st_mtime
           for _, netlist, _ in BENCHES.values()):
        return None
    return trim_ends.clean_log(log)


def row_of_log(job, log):
    figures = spice.figures(log)
    if job[0] != "loop_gain":
        return row_of(job, figures)
    try:
        return row_of(job, figures, crossed=crossed_levels(log, figures))
    except CrossingsError as error:
        return row_of(job, figures, str(error))


def run_one(task):
    job, by_name, resume = task
    folder, stem, text = place(job, by_name)
    if resume:
        log = finished(folder, stem, text)
        if log is not None:
            return row_of_log(job, log), True
    try:
        log = spice.run(text, folder, name=stem)
    except spice.SpiceError as error:
        return row_of(job, {}, str(error)), False
    return row_of_log(job, log), False


def run_jobs(jobs, by_name, workers, resume, stage=""):
    for _, netlist, _ in BENCHES.values():
        if not (ROOT / netlist).is_file():
            raise CrossingsError(f"no netlist at {netlist}: run make netlist first")
    progress = trim_ends.Progress(f"crossings{stage}", len(jobs))
    done = trim_ends.run_in_pool(run_one, [(job, by_name, resume) for job in jobs], workers,
                                 progress, lambda result: (bool(result[0]["error"]), result[1]))
    return [row for row, _ in done], sum(reused for _, reused in done)


def write_rows(rows, path=CSV_OUT):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)


# reading

def number(text, where):
    try:
        return trim_ends.number(text, where)
    except trim_ends.TrimEndsError as error:
        raise CrossingsError(str(error)) from None


def read_rows(path=CSV_OUT, names=None):
    """Figures per (bench, corner, seed); a run that failed keeps its error and no figures.

    A missing file or column, a run of an unknown bench or crossing, a run listed twice, a
    garbled figure, or a nominal run missing for any crossing is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"no runs at {path}: run {COMMAND} first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != FIELDS:
            raise CrossingsError(f"{path}: columns {reader.fieldnames} are not {list(FIELDS)}")
        rows = list(reader)
    names = names if names is not None else [corner.name for corner in points()]
    found = {}
    for index, row in enumerate(rows, start=2):
        where = f"{path} line {index}"
        bench = row["bench"]
        if bench not in BENCHES:
            raise CrossingsError(f"{where}: unknown bench {bench!r}")
        if row["corner"] not in names:
            raise CrossingsError(f"{where}: unknown crossing {row['corner']!r}")
        key = (bench, row["corner"], int(number(row["seed"], where)))
        if key in found:
            raise CrossingsError(f"{where}: {key} is listed twice")
        entry = {"error": row["error"].strip()}
        if not entry["error"]:
            for name in BENCHES[bench][2]:
                entry[name] = number(row[name], f"{where}, {name}")
            if bench == "loop_gain":
                if not row["crossed"].strip():
                    raise CrossingsError(f"{where}: loop_gain without its crossed levels")
                entry["crossed"] = row["crossed"].strip()
        found[key] = entry
    missing = [(bench, name, 0) for name in names for bench in BENCHES
               if (bench, name, 0) not in found]
    if missing:
        raise CrossingsError(f"{path} lacks {len(missing)} nominal runs, the first {missing[0]}")
    return found


def read_limits(config, paths):
    """The rows of one configuration that a bench of ours stands for."""
    rows = []
    for path in paths:
        try:
            data = tomllib.loads((ROOT / path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingsError(f"no rows read from {path}: {error}") from None
        for spec in data.get("spec", []):
            try:
                bench, figure = spec["figure"].split(".")
                low, high = spec.get("min"), spec.get("max")
            except (KeyError, ValueError, AttributeError) as error:
                raise CrossingsError(f"{path}: row {spec.get('name')!r} is garbled ({error})") \
                    from None
            if low is None and high is None:
                raise CrossingsError(f"{path}: row {spec['name']} has no limit")
            ours = STANDS_FOR[config].get(bench)
            if ours is None:
                continue
            rows.append(Row(config, spec["name"], ours, figure,
                            None if low is None else float(low),
                            None if high is None else float(high),
                            bool(spec.get("stretch", False)), int(spec.get("samples", 0)),
                            spec.get("unit", "")))
    if not rows:
        raise CrossingsError(f"no rows of {config} for these benches")
    return rows


def all_limits():
    return [row for config, paths in LIMITS.items() for row in read_limits(config, paths)]


# judging

def judge(found, rows, names):
    """Per row of the nominal die: the value at each crossing, the crossings that miss it, and
    the worst one. A run that failed misses every row of its bench."""
    verdicts = []
    for row in rows:
        if row.samples:
            continue
        values, failed = {}, []
        for name in names:
            entry = found[(row.bench, name, 0)]
            if entry["error"]:
                failed.append(name)
            else:
                values[name] = entry[row.figure]
        missed = [name for name, value in values.items() if not row.met(value)] + failed
        worst = min(values, key=lambda name: row.slack(values[name])) if values else None
        verdicts.append({"row": row, "values": values, "failed": failed, "missed": missed,
                         "worst": worst})
    return verdicts


def sampled(found, lsb):
    """Per crossing with mismatch samples: the least margin and the spread of the crossing."""
    result = {}
    for name in dict.fromkeys(key[1] for key in found if key[0] == "trim_search" and key[2]):
        samples = {seed: found.get(("trim_search", name, seed)) for seed in SEEDS}
        absent = [seed for seed, entry in samples.items() if entry is None]
        if absent:
            raise CrossingsError(f"{name} lacks {trim_ends.seed_list(absent)} of trim_search")
        bad = sorted(seed for seed, entry in samples.items()
                     if entry["error"] or not entry["search_valid"])
        good = {seed: entry for seed, entry in samples.items() if seed not in bad}
        try:
            mean, sigma, three = trim_ends.spread([entry["crossing_code"]
                                                   for entry in good.values()])
        except trim_ends.TrimEndsError as error:
            raise CrossingsError(f"{name}: {error}") from None
        least = min(good, key=lambda seed: good[seed]["margin_codes"])
        result[name] = {"mean_code": mean, "sigma_code": sigma, "three_sigma_code": three,
                        "three_sigma_ua": three * lsb, "least_seed": least,
                        "least_margin": good[least]["margin_codes"], "invalid": bad,
                        "valid": len(good)}
    return result


def end_dies(found, reach):
    """Per end point of the trim with loop_gain samples: each die's figures, the die of least gain
    over the swing, the dies that kept no code and the runs that failed. A missing sample fails."""
    result = {}
    for side in ("low", "high"):
        name = reach[side][0]
        if name in result:
            result[name]["sides"].append(side)
            continue
        dies = {seed: found.get(("loop_gain", name, seed)) for seed in SEEDS}
        absent = [seed for seed, entry in dies.items() if entry is None]
        if absent:
            raise CrossingsError(f"{name} lacks {trim_ends.seed_list(absent)} of loop_gain")
        failed = sorted(seed for seed, entry in dies.items() if entry["error"])
        good = {seed: entry for seed, entry in dies.items() if not entry["error"]}
        no_code = sorted(seed for seed, entry in good.items()
                         if entry["trim_code"] < 0 or not entry["search_valid"])
        least = min(good, key=lambda seed: good[seed]["gain_min_db"]) if good else None
        result[name] = {"sides": [side], "dies": dies, "failed": failed, "no_code": no_code,
                        "least_seed": least,
                        "least_gain": None if least is None else good[least]["gain_min_db"]}
    return result


def sampled_misses(spreads, rows):
    """The sampled trim_search rows that a sample misses, that an invalid sample leaves
    unjudged, or that no sample judged."""
    missed = []
    for row in rows:
        if not row.samples or row.bench != "trim_search" or row.stretch:
            continue
        if not spreads or any(spread["invalid"] or not row.met(spread["least_margin"])
                              for spread in spreads.values()):
            missed.append(row)
    return missed


def dies_under(end, row):
    """The seeds of one end point whose least gain over the swing misses a sampled row."""
    return [seed for seed, entry in end["dies"].items()
            if not entry["error"] and not row.met(entry["gain_min_db"])]


def gain_misses(ends_found, rows):
    """The sampled loop_gain rows that a die at an end point misses."""
    return [row for row in rows
            if row.samples and row.bench == "loop_gain" and not row.stretch
            and any(dies_under(end, row) for end in ends_found.values())]


def design_ends(path=SPEC):
    """The low and high ends of the design spec's second pass, in uA with their allowances."""
    try:
        measured = tomllib.loads(Path(path).read_text())["trim"]["measured"]
        return {"low": (measured["low_corner"], float(measured["low_crossing_ua"]),
                        float(measured["low_allowance_ua"])),
                "high": (measured["high_corner"], float(measured["high_crossing_ua"]),
                         float(measured["high_allowance_ua"]))}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CrossingsError(f"no measured trim ends in {path}: {error}") from None


def trim_extremes(found, names, spreads, lsb, base):
    """The crossing reaching lowest (nominal less three sigma, where sampled) and highest."""
    reach = {}
    for name in names:
        entry = found[("trim_search", name, 0)]
        if entry["error"] or not entry["search_valid"]:
            continue
        current = lsb * (base + entry["crossing_code"])
        three = spreads[name]["three_sigma_ua"] if name in spreads else 0.0
        reach[name] = (current, three)
    if not reach:
        raise CrossingsError("no crossing gave a valid trim_search")
    low = min(reach, key=lambda name: reach[name][0] - reach[name][1])
    high = max(reach, key=lambda name: reach[name][0] + reach[name][1])
    return {"low": (low,) + reach[low], "high": (high,) + reach[high]}


def against_signoff(found, path=SIGNOFF_VALUES, used=SIGNOFF_NETLIST,
                    netlist=ROOT / BENCHES["loop_gain"][1]):
    """Our loop_gain at the specification's corners beside sign-off's own run of the same rows:
    (row, corner, ours, sign-off's). Sign-off must have simulated the netlist that we ran."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"no sign-off values at {path}: run signoff run signoff/ota.toml "
                             "first")
    if not Path(used).is_file() or schematic.devices(used) != schematic.devices(netlist):
        raise CrossingsError(f"sign-off's values at {path} are of another netlist than "
                             f"{netlist}: run signoff run signoff/ota.toml again")
    compared = []
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("netlist") != "schematic" or line.get("row") not in AGAINST:
                continue
            key = ("loop_gain", line["where"], 0)
            if key not in found or found[key]["error"]:
                continue
            ours = found[key][AGAINST[line["row"]]]
            compared.append((line["row"], line["where"], ours,
                             number(line["value"], f"{path}, {line['row']}")))
    if not compared:
        raise CrossingsError(f"{path} holds no loop_gain row at a corner that was run here")
    return compared


def signoff_gaps(compared, tolerance=SIGNOFF_TOLERANCE):
    """The comparisons whose two figures part by more than the tolerance, relative."""
    return [item for item in compared
            if abs(item[2] - item[3]) > tolerance * max(abs(item[2]), abs(item[3]), 1e-12)]


AGAINST = {"supply_current": "idd_ua", "dc_gain": "gain_db", "gain_over_swing": "gain_min_db",
           "ugf": "ugf_mhz", "phase_margin": "pm_deg", "cm_phase_margin": "cm_pm_deg"}


# the report

def describe(where):
    passives = where.res or "typical"
    return f"{where.process}, {where.vdd:.2f} V, {where.temp:g} C, R and C {passives}"


def value_text(value, digits=1):
    return "failed" if value is None else f"{value:.{digits}f}"


def crossing_table(found, points_list, spec_names):
    header = ("| Point | process, supply, temperature, passives | least gain over swing (dB) | "
              "gain at 0 V (dB) | UGF (MHz) | PM (deg) | CM PM (deg) | current (uA) | "
              "kept code | crossing (code) | trim margin (codes) | unity overshoot (%) | "
              "settles | settles past crossing |")
    lines = [header, "|" + "---|" * (header.count("|") - 1)]
    for where in points_list:
        gain = found[("loop_gain", where.name, 0)]
        search = found[("trim_search", where.name, 0)]
        step = found[("unity_step", where.name, 0)]
        name = where.name + (" (corner)" if where.name in spec_names else "")

        def get(entry, key, digits=1):
            return "failed" if entry["error"] else f"{entry[key]:.{digits}f}"
        lines.append(
            f"| {name} | {describe(where)} | {get(gain, 'gain_min_db')} | {get(gain, 'gain_db')} "
            f"| {get(gain, 'ugf_mhz')} | {get(gain, 'pm_deg')} | {get(gain, 'cm_pm_deg')} | "
            f"{get(gain, 'idd_ua')} | {get(gain, 'trim_code', 0)} | "
            f"{get(search, 'crossing_code', 2)} | {get(search, 'margin_codes', 2)} | "
            f"{get(step, 'overshoot_pct', 2)} | {get(step, 'settled', 0)} | "
            f"{get(step, 'settled_rhp', 0)} |")
    return lines


def fc_table(found, points_list, spec_names):
    lines = ["| Point | least gain over swing (dB) | gain at 0 V (dB) | UGF (MHz) | PM (deg) | "
             "CM PM (deg) | current (uA) |", "|---|---|---|---|---|---|---|"]
    for where in points_list:
        entry = found[("loop_gain_fc", where.name, 0)]
        name = where.name + (" (corner)" if where.name in spec_names else "")
        if entry["error"]:
            lines.append(f"| {name} | failed | | | | | |")
            continue
        lines.append(f"| {name} | {entry['gain_min_db']:.1f} | {entry['gain_db']:.1f} | "
                     f"{entry['ugf_mhz']:.1f} | {entry['pm_deg']:.1f} | "
                     f"{entry['cm_pm_deg']:.1f} | {entry['idd_ua']:.1f} |")
    return lines


def verdict_lines(verdicts, scope):
    lines = ["| Row | bench here | limit | worst point | figure there | inside the limit by | "
             "points missing it |", "|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        row = verdict["row"]
        worst = verdict["worst"]
        value = verdict["values"].get(worst)
        kind = " (stretch)" if row.stretch else ""
        missed = verdict["missed"]
        count = len(verdict["values"]) + len(verdict["failed"])
        missed = (", ".join(missed) if len(missed) <= LISTED else
                  f"{len(missed)} of {count}") if missed else "none"
        lines.append(f"| {row.config}:{row.name}{kind} | {row.bench} | {row.limit} | "
                     f"{worst or 'none ran'} | {value_text(value, 2)} | "
                     f"{value_text(None if value is None else row.slack(value), 2)} | "
                     f"{missed} |")
    lines.append("")
    lines.append(f"The table judges {scope}.")
    return lines


def end_die_lines(ends_found, rows):
    """The loop_gain samples at the trim's end points, per die, and against the sampled row."""
    sampled_rows = [row for row in rows if row.samples and row.bench == "loop_gain"]
    lines = ["| Point | seed | kept code | codes read | least gain over swing (dB) | "
             "gain at 0 V (dB) | levels that crossed at a code read |",
             "|---|---|---|---|---|---|---|"]
    for name, end in ends_found.items():
        for seed, entry in end["dies"].items():
            if entry["error"]:
                lines.append(f"| {name} | {seed} | failed: {entry['error']} | | | | |")
                continue
            lines.append(f"| {name} | {seed} | {entry['trim_code']:.0f} | "
                         f"{entry['candidate_codes']:.0f} | {entry['gain_min_db']:.2f} | "
                         f"{entry['gain_db']:.2f} | {entry['crossed']} |")
    for name, end in ends_found.items():
        lines.append("")
        sides = " and ".join(end["sides"])
        if end["least_seed"] is None:
            lines.append(f"At {name} ({sides} end) every run failed.")
            continue
        text = (f"At {name} ({sides} end) the least gain over the swing is "
                f"{end['least_gain']:.2f} dB at seed {end['least_seed']}")
        for row in sampled_rows:
            under = dies_under(end, row)
            text += (f"; against the row `{row.name}` ({row.limit}) "
                     + (f"{len(under)} of {len(SEEDS)} dies miss it ("
                        f"{trim_ends.seed_list(under)})" if under else "every die meets it"))
        if end["no_code"]:
            text += f"; {trim_ends.seed_list(end['no_code'])} kept no code"
        if end["failed"]:
            text += f"; {trim_ends.seed_list(end['failed'])} failed"
        lines.append(text + ".")
    return lines


def report(found, where, lsb, base, passed, reused=0, compared=None, ends=None):
    points_list = points()
    names = [corner.name for corner in points_list]
    spec_names = {corner.name for corner in spec_corners()}
    rows = all_limits()
    verdicts = judge(found, rows, names)
    spreads = sampled(found, lsb)
    ends = ends or design_ends()
    reach = trim_extremes(found, names, spreads, lsb, base)
    crossing_count = len(points_list) - len(spec_names)
    runs = len(found)
    lines = [f"Generated by `{COMMAND}`; edit the generator, not this file.", "",
             f"# Corner crossings on the schematic of {where}", "",
             f"Runs of `{COMMAND}` at {where}, on build/netlist/pfb_ota.spice and fc_ota.spice "
             f"as built from build/sizing, with the {passed}-pass DAC (LSB {lsb:.4f} uA, "
             f"IADJ = LSB x ({base} + TRIM[6:0])). The {crossing_count} crossings are every "
             "process at 1.62 V and 1.98 V, at -40 C and 125 C, with low, typical and high "
             "resistors and capacitors, and tt at 1.80 V with low and high passives at both "
             "temperature ends. The specification's seven corners were run again beside them "
             "for reference. At each point `loop_gain`, `trim_search` and `unity_step` ran on "
             "pfb_ota and `loop_gain_fc` on fc_ota, each in its own folder under build/crossings "
             "with one ngspice thread. At every point `trim_search` also ran on the mismatch "
             f"seeds {SEEDS[0]} to {SEEDS[-1]}, and at the points of the lowest and the highest "
             "trim reach `loop_gain` ran on the same seeds. "
             f"There were {runs} runs in all, listed in "
             "runs/crossings.csv."
             + (f" {reused} of them were made by an earlier start of the runner and reused, each "
                "with the same deck and with neither netlist rebuilt since." if reused else ""),
             "", "The trim margin is read by `trim_search`, which stands in here for the "
             "specification's `trim_sweep` (the two agree within 0.05 codes in a test). The "
             "Monte Carlo row `mc_trimmed_gain` is run only at the two end points of the trim.",
             "",
             "## pfb_ota per point", ""]
    lines += crossing_table(found, points_list, spec_names)
    failed = [(key, entry["error"]) for key, entry in found.items() if entry["error"]]
    invalid = [key for key, entry in found.items()
               if not entry["error"] and not entry["search_valid"] and key[2] == 0]
    if failed or invalid:
        lines.append("")
        for (bench, name, seed), error in failed:
            lines.append(f"- {bench} at {name}" + (f", seed {seed}" if seed else "")
                         + f" failed: {error}")
        for bench, name, _ in invalid:
            lines.append(f"- {bench} at {name} printed search_valid = 0")
    lines += ["", "## pfb_ota against its rows", ""]
    lines += verdict_lines([v for v in verdicts if v["row"].config == "ota"],
                           "every point, corners and crossings, at the code that loop_gain "
                           "keeps on the nominal die")
    lines += ["", "## fc_ota per point", ""]
    lines += fc_table(found, points_list, spec_names)
    lines += ["", "## fc_ota against its rows", ""]
    lines += verdict_lines([v for v in verdicts if v["row"].config == "baseline"],
                           "every point on the nominal die")
    lines += ["", "## Trim margin over mismatch", ""]
    if spreads:
        lines += ["| Point | nominal margin (codes) | mean crossing (code) | sigma (codes) | "
                  "3 sigma (codes) | 3 sigma (uA) | least margin (codes) | at seed | "
                  "valid samples |", "|---|---|---|---|---|---|---|---|---|"]
        for name, spread in spreads.items():
            nominal = found[("trim_search", name, 0)]
            lines.append(f"| {name} | {value_text(None if nominal['error'] else nominal['margin_codes'], 2)} | "
                         f"{spread['mean_code']:.2f} | {spread['sigma_code']:.2f} | "
                         f"{spread['three_sigma_code']:.2f} | {spread['three_sigma_ua']:.3f} | "
                         f"{spread['least_margin']:.2f} | {spread['least_seed']} | "
                         f"{spread['valid']} of {len(SEEDS)} |")
        for name, spread in spreads.items():
            if spread["invalid"]:
                lines.append("")
                lines.append(f"At {name}, {trim_ends.seed_list(spread['invalid'])} failed or "
                             "printed search_valid = 0 and are left out of the spread.")
        margin_rows = [row for row in rows if row.samples and row.bench == "trim_search"]
        for row in margin_rows:
            least = min(spreads, key=lambda name: spreads[name]["least_margin"])
            value = spreads[least]["least_margin"]
            lines.append("")
            lines.append(f"Against the project's row `{row.name}` ({row.limit}), the least "
                         f"sample margin is {value:.2f} codes at {least}, seed "
                         f"{spreads[least]['least_seed']}, so the row is "
                         f"{'met' if row.met(value) else 'MISSED'} at these points.")
    else:
        lines.append("No point was sampled.")
    ends_found = end_dies(found, reach)
    lines += ["", "## Trimmed gain over mismatch at the trim's end points", "",
              "`loop_gain` on each seed, trimmed by its own search, at the points whose crossing "
              "reaches lowest and highest. The levels that crossed are counted over the codes "
              "that the candidate rule read under the bisection's top.", ""]
    lines += end_die_lines(ends_found, rows)
    low_name, low_ua, low_three = reach["low"]
    high_name, high_ua, high_three = reach["high"]
    spec_low, spec_high = ends["low"], ends["high"]
    lines += ["", "## Trim ends", "",
              "The design spec's second pass places the DAC from its measured ends: low "
              f"{spec_low[1]:.3f} uA less {spec_low[2]:.3f} uA at {spec_low[0]}, high "
              f"{spec_high[1]:.3f} uA plus {spec_high[2]:.3f} uA at {spec_high[0]}. Over every "
              f"point here, the lowest reach is {low_ua:.3f} uA less {low_three:.3f} uA at "
              f"{low_name} and the highest {high_ua:.3f} uA plus {high_three:.3f} uA at "
              f"{high_name} (the nominal crossing less or plus three sigma of its samples).", ""]
    below = (spec_low[1] - spec_low[2]) - (low_ua - low_three)
    above = (high_ua + high_three) - (spec_high[1] + spec_high[2])
    lines.append(f"The low reach lies {abs(below):.3f} uA "
                 f"{'under' if below > 0 else 'inside'} the spec's low end, and the high reach "
                 f"{abs(above):.3f} uA {'over' if above > 0 else 'inside'} its high end.")
    if below > 0 or above > 0:
        lines += ["", "Where a reach lies outside, the second pass of `make size` can take it from "
                  "[trim.measured] of specs/pfb_ota.toml in place of that end:", "", "```toml"]
        if below > 0:
            lines += [f'low_corner = "{low_name}"', f"low_crossing_ua = {low_ua:.3f}",
                      f"low_allowance_ua = {low_three:.3f}"]
        if above > 0:
            lines += [f'high_corner = "{high_name}"', f"high_crossing_ua = {high_ua:.3f}",
                      f"high_allowance_ua = {high_three:.3f}"]
        lines.append("```")
    if compared:
        lines += ["", "## Against sign-off", "",
                  "Our loop_gain at the specification's corners beside sign-off's schematic run "
                  "of the same rows (build/signoff/ota/spec/values.csv), as a check that the "
                  "runner loads the same models, supply and temperature. The runner fails "
                  f"where a figure parts by more than {100 * SIGNOFF_TOLERANCE:g} %:", "",
                  "| Row | corners compared | largest difference | at |", "|---|---|---|---|"]
        for name in dict.fromkeys(item[0] for item in compared):
            pairs = [item for item in compared if item[0] == name]
            largest = max(pairs, key=lambda item: abs(item[2] - item[3]))
            lines.append(f"| {name} | {len(pairs)} | {abs(largest[2] - largest[3]):.3g} | "
                         f"{largest[1]} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--resume", action="store_true",
                        help="reuse the finished runs of an earlier start")
    args = parser.parse_args(argv)
    try:
        where = trim_ends.commit()
        lsb, base, passed = trim_ends.dac()
        points_list = points()
        by_name = {corner.name: corner for corner in points_list}
        names = list(by_name)
        rows, reused = run_jobs(nominal_jobs(points_list), by_name, args.workers, args.resume,
                                " (nominal)")
        write_rows(rows)
        found = read_rows(names=names)
        more, again = run_jobs(sampled_jobs(names), by_name, args.workers, args.resume,
                               " (trim_search samples)")
        write_rows(rows + more)
        found = read_rows(names=names)
        reach = trim_extremes(found, names, sampled(found, lsb), lsb, base)
        last, once_more = run_jobs(end_jobs(reach), by_name, args.workers, args.resume,
                                   " (loop_gain samples at the trim ends)")
        write_rows(rows + more + last)
        found = read_rows(names=names)
        compared = against_signoff(found)
        MD_OUT.write_text(report(found, where, lsb, base, passed, reused + again + once_more,
                                 compared))
        failed = [key for key, entry in found.items() if entry["error"]]
        missed = [verdict["row"] for verdict in judge(found, all_limits(), names)
                  if verdict["missed"] and not verdict["row"].stretch]
        missed += sampled_misses(sampled(found, lsb), all_limits())
        gaps = signoff_gaps(compared)
        missed += gain_misses(end_dies(found, reach), all_limits())
    except (CrossingsError, trim_ends.TrimEndsError, benches.BenchError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    written = MD_OUT.relative_to(ROOT) if MD_OUT.is_relative_to(ROOT) else MD_OUT
    print(f"crossings: wrote {written}")
    for row, where, ours, theirs in gaps:
        print(f"crossings: {row} at {where} is {ours:g} here and {theirs:g} in sign-off",
              file=sys.stderr)
    if failed or missed or gaps:
        print(f"crossings: {len(failed)} runs failed, {len(missed)} rows are missed at some "
              f"point and {len(gaps)} figures part from sign-off; see the report",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
