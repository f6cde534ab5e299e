"""Schematic sign-off figures beside the sizing's predictions, written to runs/schematic.md."""

import csv
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "runs" / "schematic.md"
COMMAND = "python3 runs/schematic.py"
CONFIGS = ("signoff/ota.toml", "signoff/baseline.toml")
BENCH = "loop_gain"
SWEEP = "trim_sweep"
STEP = "unity_step"
NETLIST = "schematic"
ICM_LIMIT_MV = 10
AGREEMENT_CODES = 1
AGREEMENT_CORNERS = ("tt", "ss_hot")

# the sizing's key for each bench figure; the sizing does not predict the CM loop
PREDICTED = {"idd_ua": "current_ua", "gain_db": "gain_db", "gain_min_db": "gain_min_db",
             "ugf_mhz": "ugf_mhz", "pm_deg": "pm_deg", "cm_pm_deg": None}
RELATIVE_UNITS = ("uA", "MHz")

# figures of the two new benches, printed per corner beside the rows
ROW_FORMATS = {"margin_codes": ".1f", "overshoot_pct": ".2f", "settled": ".0f",
               "settled_rhp": ".0f"}

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
RECORD_FIELDS = {"read": ("code", "level", "t_dm", "t_cm", "icm_off"),
                 "search": ("code", "t_dm", "inv_dm", "t_cm", "icm_off"),
                 "point": ("code", "gain", "pole_hz", "t_cm", "icm_off_mv"),
                 "step": ("code", "overshoot", "settled", "cm_ramp_mv", "cm_step_mv")}
RECORDS = {kind: re.compile("^" + kind + "".join(rf" {name} = (\S+)" for name in names) + "$")
           for kind, names in RECORD_FIELDS.items()}
SAMPLE = re.compile(r"^tt sample (\d+)$")
CORNER_SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
SEARCH = "trim_search"
MAX_READS = 9
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
LEVEL = re.compile(r"^\s*let levels\[(\d+)\]\s*=\s*(\S+)\s*$", re.MULTILINE)


class ReportError(RuntimeError):
    pass


# reading

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{shown(path)} is missing")
    return path.read_text()


def load_toml(path):
    try:
        return tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{shown(path)} is not valid TOML: {error}") from None


def load_json(path):
    try:
        return json.loads(text_of(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{shown(path)} is not valid JSON: {error}") from None


def records(path):
    """The figures that a bench printed into its log, and its read, point and step lines."""
    figures, found = {}, {kind: [] for kind in RECORDS}
    for index, line in enumerate(text_of(path).splitlines(), 1):
        line = line.strip()
        where = f"{shown(path)}, line {index}"
        kind = line.split(" ", 1)[0]
        if kind in RECORDS and line.startswith(kind + " "):
            match = RECORDS[kind].match(line)
            if not match:
                raise ReportError(f"{where}: garbled {kind} line '{line}'")
            entry = dict(zip(RECORD_FIELDS[kind],
                             (number(value, where) for value in match.groups())))
            entry["code"] = int(entry["code"])
            found[kind].append(entry)
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), where)
    return figures, found


def read_log(path):
    """The figures and the trim reads that a bench printed into its log."""
    figures, found = records(path)
    return figures, found["read"]


def figure(figures, name, where):
    if name not in figures:
        raise ReportError(f"{where} has no figure {name}")
    return figures[name]


def read_values(path):
    """Schematic values of values.csv, by row and place."""
    text = text_of(path)
    found = {}
    rows = csv.DictReader(text.splitlines())
    wanted = {"row", "where", "value", "unit", "netlist"}
    if not rows.fieldnames or not wanted <= set(rows.fieldnames):
        raise ReportError(f"{shown(path)}: the header is not {','.join(sorted(wanted))}")
    for index, row in enumerate(rows, 2):
        if None in row.values():
            raise ReportError(f"{shown(path)}, line {index}: too few fields")
        if row["netlist"] == NETLIST:
            found[row["row"], row["where"]] = number(row["value"], f"{shown(path)}, line {index}")
    return found


def value_at(values, row, where, path):
    if (row, where) not in values:
        raise ReportError(f"{shown(path)} has no {NETLIST} value of {row} at {where}")
    return values[row, where]


def seed(path):
    match = SEED.search(text_of(path))
    if not match:
        raise ReportError(f"{shown(path)} sets no seed")
    return int(match.group(1))


def levels(deck):
    found = {int(index): number(value, deck) for index, value in LEVEL.findall(text_of(deck))}
    if not found or sorted(found) != list(range(len(found))):
        raise ReportError(f"{deck}: no output levels found")
    return [found[index] for index in range(len(found))]


def prediction(predictions, corner, key, path):
    if corner not in predictions:
        raise ReportError(f"{shown(path)} has no predictions at {corner}")
    if key not in predictions[corner]:
        raise ReportError(f"{shown(path)} has no prediction {key} at {corner}")
    # the sizing writes no figure where none of its candidate codes keeps the pole in the left
    # half-plane
    value = predictions[corner][key]
    return None if value is None else float(value)


# statistics

def worst(values, bound):
    """The place nearest failing and its value: the least under 'min', the greatest under 'max'."""
    if not values:
        raise ReportError("no values to take the worst of")
    if bound not in ("min", "max"):
        raise ReportError(f"unknown bound {bound}")
    pick = min if bound == "min" else max
    where = pick(values, key=values.get)
    return where, values[where]


def failure(figures, reads, where):
    """Why a sample printed failing figures, or None when it did not."""
    code = figure(figures, "trim_code", where)
    if figure(figures, "search_valid", where) != 1:
        return "a read or the final sweep missed a validity rule"
    if code >= 0:
        return None
    if not reads:
        return "no read in the log"
    if reads[0]["t_dm"] <= 0:
        return "code 0 is already past the crossing"
    candidates = sorted({read["code"] for read in reads if read["level"] != 0}, reverse=True)
    crossed = []
    for candidate in candidates:
        found = sorted({read["level"] for read in reads
                        if read["code"] == candidate and read["t_dm"] <= 0})
        if found:
            crossed.append(f"code {candidate} at "
                           + " and ".join(level_name(level) for level in found))
    if not crossed:
        return "no candidate qualified"
    return "right half-plane reads: " + ", ".join(crossed)


# for --check: corners where unity_step and trim_sweep were compared, and where they part
COMPARED = []
CROSSING_MISSES = []


def agreement(sweep_code, step_code):
    """unity_step's crossing code minus trim_sweep's, and whether the two agree.

    unity_step prints -1 when its search found no crossing, and then there is no difference.
    """
    if step_code < 0:
        return None, False
    difference = step_code - sweep_code
    return difference, abs(difference) <= AGREEMENT_CODES


def spread(values):
    """Mean, sigma (n - 1) and 3 sigma of at least two values."""
    values = list(values)
    if len(values) < 2:
        raise ReportError(f"a spread needs two values or more, got {len(values)}")
    sigma = statistics.stdev(values)
    return {"count": len(values), "mean": statistics.fmean(values), "sigma": sigma,
            "three_sigma": 3 * sigma}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot read the git commit: {error}") from None
    return head + (" + uncommitted changes" if changes.strip() else "")


# formatting

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def level_name(level):
    return "0 V" if level == 0 else f"{level:+g} V"


def limit_text(spec):
    bound = "min" if "min" in spec else "max"
    text = f"at least {spec['min']:g}" if bound == "min" else f"at most {spec['max']:g}"
    return text + (" (stretch)" if spec.get("stretch") else ""), bound


def error_text(simulated, predicted, unit):
    if unit in RELATIVE_UNITS:
        if predicted == 0:
            return "n/a"
        return f"{100 * (simulated - predicted) / predicted:+.1f}"
    return f"{simulated - predicted:+.2f}"


# one sign-off configuration

def setup(config):
    data = load_toml(ROOT / config)
    # a drawn block that names our own extraction is not the amplifier that the benches measure
    cells = [entry for entry in data.get("cell", []) if "extracted" not in entry]
    decks = [entry for entry in data.get("bench", []) if entry.get("name") == BENCH]
    if len(cells) != 1 or len(decks) != 1 or "include" not in data:
        raise ReportError(f"{config}: expected one cell, one {BENCH} bench and an include")
    pattern = data.get("library", {}).get("schematic")
    if not pattern:
        raise ReportError(f"{config}: no [library] schematic")
    name, cell = Path(config).stem, cells[0]["name"]
    benches = [entry.get("name") for entry in data.get("bench", [])]
    if (SWEEP in benches) != (STEP in benches):
        raise ReportError(f"{config}: {SWEEP} and {STEP} are compared, so list both or neither")
    return {"config": config, "name": name, "cell": cell, "steps": STEP in benches,
            "deck": ROOT / decks[0]["deck"], "limits": ROOT / data["include"],
            "folder": ROOT / "build" / "signoff" / name / "spec",
            "netlist": ROOT / pattern.format(cell=cell),
            "used": ROOT / "build" / "signoff" / name / "netlists" / f"{cell}.schematic.spice",
            "sizing": ROOT / "build" / "sizing" / f"{cell}.json"}


def devices(path):
    return [line.split() for line in text_of(path).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def stale(run):
    """True when sign-off simulated another netlist than the one in build/ now."""
    return devices(run["used"]) != devices(run["netlist"])


def section(config):
    run = setup(config)
    limits = load_toml(run["limits"])
    corners = [entry["name"] for entry in limits.get("corner", [])]
    if not corners:
        raise ReportError(f"{shown(run['limits'])} has no corners")
    specs = [spec for spec in limits.get("spec", [])
             if spec.get("figure", "").startswith(BENCH + ".")]
    rows = [spec for spec in specs if "samples" not in spec]
    sampled = [spec for spec in specs if "samples" in spec]
    csv_path = run["folder"] / "values.csv"
    values = read_values(csv_path)
    sizing = load_json(run["sizing"])
    predictions = sizing.get("predictions", {})
    trim = sizing.get("design", {}).get("trim")
    logs = {corner: read_log(run["folder"] / BENCH / corner / "run.log")[0] for corner in corners}
    log_names = {corner: f"{BENCH}/{corner}/run.log" for corner in corners}

    lines = [f"## {run['cell']}", "",
             f"From `signoff run {config}`, {NETLIST} netlist, with the sizing's prediction for "
             f"the same corner in parentheses.", ""]
    if stale(run):
        # a stale run is reported, not refused, so that the other configuration still shows
        note = (f"Note that this sign-off run simulated a netlist of {run['cell']} that differs "
                f"from {run['netlist'].relative_to(ROOT)}, so its figures are out of date until "
                f"`signoff run {config}` is repeated.")
        print(f"runs/schematic.py: {run['cell']}: sign-off simulated another netlist than "
              f"{run['netlist'].relative_to(ROOT)}; repeat signoff run {config}", file=sys.stderr)
        lines += [note, ""]

    # figures beside predictions
    header = ["Row", "Limit", "Unit"] + corners + ["Worst"]
    body, errors = [], []
    for spec in rows:
        bench_figure = spec["figure"].split(".", 1)[1]
        if bench_figure not in PREDICTED:
            raise ReportError(f"{shown(run['limits'])}: no sizing key is known for "
                              f"{spec['figure']}")
        key = PREDICTED[bench_figure]
        limit, bound = limit_text(spec)
        unit = spec.get("unit", "")
        simulated = {corner: value_at(values, spec["name"], corner, csv_path) for corner in corners}
        cells, misses = [], []
        for corner in corners:
            if key is None:
                cells.append(f"{simulated[corner]:.1f}")
                misses.append("not predicted")
                continue
            predicted = prediction(predictions, corner, key, run["sizing"])
            if predicted is None:
                cells.append(f"{simulated[corner]:.1f} (no code)")
                misses.append("no code predicted")
                continue
            cells.append(f"{simulated[corner]:.1f} ({predicted:.1f})")
            misses.append(error_text(simulated[corner], predicted, unit))
        where, value = worst(simulated, bound)
        body.append([spec["name"], limit, unit] + cells + [f"{value:.1f} at {where}"])
        errors.append([spec["name"], "%" if unit in RELATIVE_UNITS else unit] + misses)
    lines += table(header, body)

    lines += ["Prediction error, simulated minus predicted, relative for currents and "
              "frequencies:", ""]
    lines += table(["Row", "Unit"] + corners, errors)

    # per corner
    lines += ["Other figures of the same runs, per corner:", ""]
    body = []
    if trim is not None:
        body.append(["trim code kept"]
                    + [f"{figure(logs[corner], 'trim_code', log_names[corner]):.0f}"
                       for corner in corners])
        body.append(["predicted crossing code"]
                    + [f"{prediction(predictions, corner, 'crossing_code', run['sizing']):.1f}"
                       for corner in corners])
        body.append(["predicted trim code"]
                    + [f"{prediction(predictions, corner, 'trim_code', run['sizing']):.0f}"
                       for corner in corners])
    for label, name, form in (("search_valid", "search_valid", ".0f"),
                              ("CM loop gain at 1 Hz (dB)", "cm_gain_db", ".1f"),
                              ("idd_ua (uA)", "idd_ua", ".1f"),
                              ("fom (MHz pF/mA)", "fom", ".0f")):
        body.append([label] + [format(figure(logs[corner], name, log_names[corner]), form)
                               for corner in corners])
    lines += table(["Figure"] + corners, body)

    if run["steps"]:
        lines += trim_and_step(run, corners, limits, values, csv_path, predictions, logs)
    for spec in sampled:
        lines += monte_carlo(run, spec, values, csv_path, sizing)
    own = [spec for spec in load_toml(ROOT / config).get("spec", [])
           if spec.get("figure", "").startswith(SEARCH + ".") and "samples" in spec]
    for spec in own:
        lines += trim_margin(run, spec, values, csv_path, sizing)
    return lines


# trim sweep and unity step

def counted_log(path, kind, count):
    """A bench's figures, with its lines of one kind counted against the count it printed."""
    figures, found = records(path)
    expected = figure(figures, count, shown(path))
    if len(found[kind]) != expected:
        raise ReportError(f"{shown(path)} has {len(found[kind])} {kind} lines but "
                          f"{count} = {expected:g}")
    return figures


def sweep_log(path):
    return counted_log(path, "point", "points")


def search_log(path):
    return counted_log(path, "search", "reads")


def step_log(path):
    """unity_step's figures, with its step lines checked against the two codes."""
    figures, found = records(path)
    codes = [figure(figures, name, shown(path)) for name in ("code_below", "code_above")]
    stepped = [entry["code"] for entry in found["step"]]
    if stepped != codes:
        raise ReportError(f"{shown(path)} stepped codes {stepped}, not code_below and "
                          f"code_above {[int(code) for code in codes]}")
    return figures


def trim_and_step(run, corners, limits, values, csv_path, predictions, logs):
    sweeps = {corner: sweep_log(run["folder"] / SWEEP / corner / "run.log") for corner in corners}
    steps = {corner: step_log(run["folder"] / STEP / corner / "run.log") for corner in corners}
    sweep_names = {corner: f"{SWEEP}/{corner}/run.log" for corner in corners}
    step_names = {corner: f"{STEP}/{corner}/run.log" for corner in corners}

    def sweep_figure(corner, name):
        return figure(sweeps[corner], name, sweep_names[corner])

    def step_figure(corner, name):
        return figure(steps[corner], name, step_names[corner])

    lines = [f"## {run['cell']}, trim sweep and unity step", "",
             f"From the {SWEEP} and {STEP} runs of `signoff run {run['config']}`, {NETLIST} "
             f"netlist. Both benches interpolate the crossing code between the last code with the "
             f"dominant pole in the left half-plane and the next one.", ""]

    # rows
    specs = [spec for spec in limits.get("spec", [])
             if spec.get("figure", "").split(".", 1)[0] in (SWEEP, STEP)]
    body = []
    for spec in specs:
        bench_figure = spec["figure"].split(".", 1)[1]
        form = ROW_FORMATS.get(bench_figure, ".1f")
        limit, bound = limit_text(spec)
        simulated = {corner: value_at(values, spec["name"], corner, csv_path) for corner in corners}
        where, value = worst(simulated, bound)
        if len(set(simulated.values())) == 1:
            where = "every corner"
        body.append([spec["name"], limit, spec.get("unit", "")]
                    + [format(simulated[corner], form) for corner in corners]
                    + [f"{value:{form}} at {where}"])
    lines += table(["Row", "Limit", "Unit"] + corners + ["Worst"], body)

    # crossing codes
    body = [["crossing code, trim_sweep"]
            + [f"{sweep_figure(corner, 'crossing_code'):.2f}" for corner in corners]]
    predicted = {corner: prediction(predictions, corner, "crossing_code", run["sizing"])
                 for corner in corners}
    body.append(["predicted crossing code"] + [f"{predicted[corner]:.1f}" for corner in corners])
    body.append(["trim_sweep minus predicted"]
                + [f"{sweep_figure(corner, 'crossing_code') - predicted[corner]:+.1f}"
                   for corner in corners])
    for label, name in (("points", "points"), ("sweep_valid", "sweep_valid")):
        body.append([label] + [f"{sweep_figure(corner, name):.0f}" for corner in corners])
    agreed = {corner: agreement(sweep_figure(corner, "crossing_code"),
                                step_figure(corner, "crossing_code")) for corner in corners}
    body.append(["crossing code, unity_step"]
                + ["none" if agreed[corner][0] is None
                   else f"{step_figure(corner, 'crossing_code'):.2f}" for corner in corners])
    body.append(["unity_step minus trim_sweep"]
                + ["n/a" if agreed[corner][0] is None else f"{agreed[corner][0]:+.2f}"
                   for corner in corners])
    body.append([f"within {AGREEMENT_CODES} code"]
                + ["yes" if agreed[corner][1] else "no" for corner in corners])

    # codes and steps
    body.append(["trim code kept, loop_gain"]
                + [f"{figure(logs[corner], 'trim_code', f'{BENCH}/{corner}/run.log'):.0f}"
                   for corner in corners])
    for label, name, form in (("code_below", "code_below", ".0f"),
                              ("code_above", "code_above", ".0f"),
                              ("sign_above", "sign_above", "+.0f"),
                              ("overshoot past the crossing (%)", "overshoot_rhp_pct", ".2f"),
                              ("CM after the ramp, code_below (mV)", "cm_after_ramp_below_mv",
                               ".2f"),
                              ("CM after the step, code_below (mV)", "cm_after_step_below_mv",
                               ".2f"),
                              ("CM after the ramp, code_above (mV)", "cm_after_ramp_above_mv",
                               ".2f"),
                              ("CM after the step, code_above (mV)", "cm_after_step_above_mv",
                               ".2f"),
                              ("bisection_reads", "bisection_reads", ".0f"),
                              ("reads", "reads", ".0f"),
                              ("transients", "transients", ".0f"),
                              ("search_valid", "search_valid", ".0f")):
        body.append([label] + [format(step_figure(corner, name), form) for corner in corners])
    lines += ["Other figures of the same runs, per corner. The output common mode is given "
              "against VCM, after each supply ramp and at the end of each step.", ""]
    lines += table(["Figure"] + corners, body)

    # the 1-code agreement
    held = [corner for corner in AGREEMENT_CORNERS if corner in corners]
    if not held:
        raise ReportError(f"{shown(run['limits'])} has none of the corners "
                          f"{', '.join(AGREEMENT_CORNERS)}")
    missed = [corner for corner in held if not agreed[corner][1]]
    COMPARED.extend(held)
    CROSSING_MISSES.extend(missed)
    wanted = (f"{STEP} and {SWEEP} should find the same crossing within {AGREEMENT_CODES} code "
              f"at {' and '.join(held)}")
    if missed:
        lines += [f"{wanted}, but they do not at {' and '.join(missed)}.", ""]
    else:
        lines += [f"{wanted}, and they do.", ""]
    return lines


# Monte Carlo

def trim_allowances(sizing, run):
    """The allowances of the sizing pass that placed the trim ends, with the DAC's LSB and base."""
    trim = sizing.get("design", {}).get("trim") or {}
    sizing_spec = load_toml(ROOT / sizing["spec"])
    try:
        lsb, base = float(trim["lsb_ua"]), float(trim["base_units"])
        if trim.get("pass") == "second":
            measured = sizing_spec["trim"]["measured"]
            return {"pass": "second", "lsb": lsb, "base": base,
                    "low": float(measured["low_allowance_ua"]),
                    "high": float(measured["high_allowance_ua"]),
                    "low_where": f" (3 sigma at {measured['low_corner']})",
                    "high_where": f" (3 sigma at {measured['high_corner']})",
                    "measured": measured}
        return {"pass": "first", "lsb": lsb, "base": base,
                "low": float(sizing_spec["trim"]["allowance_low_ua"]),
                "high": float(sizing_spec["trim"]["allowance_high_ua"]),
                "low_where": "", "high_where": "", "measured": None}
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{sizing['spec']} or {shown(run['sizing'])}: no trim allowance or LSB "
                          f"({error})") from None


def monte_carlo(run, spec, values, csv_path, sizing):
    trim = sizing.get("design", {}).get("trim")
    if trim is None or "spec" not in sizing:
        raise ReportError(f"{shown(run['sizing'])} has no design.trim or spec for the Monte "
                          f"Carlo section")
    numbers = sorted(int(match.group(1)) for row, where in values if row == spec["name"]
                     for match in [SAMPLE.match(where)] if match)
    if len(numbers) != spec["samples"]:
        raise ReportError(f"{shown(csv_path)} has {len(numbers)} samples of {spec['name']}, "
                          f"the specification asks for {spec['samples']}")
    bench_levels = levels(run["deck"])
    allowances = trim_allowances(sizing, run)
    lsb, base = allowances["lsb"], allowances["base"]

    samples = []
    for sample in numbers:
        folder = run["folder"] / BENCH / f"tt_sample_{sample}"
        where = f"{BENCH}/tt_sample_{sample}/run.log"
        figures, reads = read_log(folder / "run.log")
        offsets = [figure(figures, f"input_cm_off_mv_{index}", where)
                   for index in range(len(bench_levels))]
        samples.append({
            "sample": sample, "seed": seed(folder / "run.sp"),
            "code": int(figure(figures, "trim_code", where)),
            "valid": int(figure(figures, "search_valid", where)),
            "gain_min_db": figure(figures, "gain_min_db", where),
            "offsets": offsets, "reason": failure(figures, reads, where),
            "worst_offset_mv": max([abs(value) for value in offsets]
                                   + [1000 * read["icm_off"] for read in reads]),
            "least_cm_db": min((20 * math.log10(read["t_cm"]) for read in reads
                                if read["t_cm"] > 0), default=None)})
    kept = [entry for entry in samples if entry["valid"] == 1 and entry["code"] >= 0]
    failed = [entry for entry in samples if entry["valid"] != 1 or entry["code"] < 0]

    lines = [f"## {run['cell']}, Monte Carlo at tt", "",
             f"From the {len(samples)} samples of `{spec['name']}` in "
             f"`signoff run {run['config']}` (mismatch at tt). Each sample runs its own trim "
             f"search. The input common-mode offset is read at the kept code, or at code 0 when "
             f"no code was kept.", ""]
    header = ["Sample", "Seed", "trim_code", "search_valid", "gain_min_db (dB)"] + [
        f"input CM offset at {level_name(level)} (mV)" for level in bench_levels]
    lines += table(header, [[entry["sample"], entry["seed"], entry["code"], entry["valid"],
                             f"{entry['gain_min_db']:.1f}"]
                            + [f"{value:.1f}" for value in entry["offsets"]]
                            for entry in samples])

    # kept code
    lines += ["### Kept code", ""]
    if len(kept) < 2:
        lines += [f"Only {len(kept)} of {len(samples)} samples kept a code with a valid search, "
                  f"so no spread is given.", ""]
    else:
        stats = spread(entry["code"] for entry in kept)
        lines += [f"Over the {stats['count']} of {len(samples)} samples that kept a code with a "
                  f"valid search. A code is worth {lsb:.4f} uA (the LSB), and IADJ is the LSB "
                  f"times {base:g} plus the code.", ""]
        lines += table(["Figure", "codes", "uA"], [
            ["mean (IADJ at the mean code)", f"{stats['mean']:.1f}",
             f"{lsb * (base + stats['mean']):.2f}"],
            ["sigma", f"{stats['sigma']:.2f}", f"{lsb * stats['sigma']:.3f}"],
            ["3 sigma", f"{stats['three_sigma']:.2f}", f"{lsb * stats['three_sigma']:.3f}"],
            ["least and greatest kept code (not the measure of spread)",
             f"{min(entry['code'] for entry in kept)} and "
             f"{max(entry['code'] for entry in kept)}", ""],
            [f"{allowances['pass']}-pass allowance at the low end{allowances['low_where']}",
             f"{allowances['low'] / lsb:.1f}", f"{allowances['low']:g}"],
            [f"{allowances['pass']}-pass allowance at the high end{allowances['high_where']}",
             f"{allowances['high'] / lsb:.1f}", f"{allowances['high']:g}"],
            ["room under the mean code, to code 0", f"{stats['mean']:.1f}",
             f"{lsb * stats['mean']:.2f}"],
            ["room over the mean code, to code 127", f"{127 - stats['mean']:.1f}",
             f"{lsb * (127 - stats['mean']):.2f}"]])
        three = stats["three_sigma"] * lsb
        lines += [f"Three sigma of the kept code at tt, {three:.3f} uA, is "
                  f"{three / allowances['low']:.0%} of the low-end allowance and "
                  f"{three / allowances['high']:.0%} of the high-end allowance of the "
                  f"{allowances['pass']} pass of the sizing. At tt the range leaves "
                  f"{stats['mean'] - stats['three_sigma']:.1f} codes under the mean less three "
                  f"sigma and {127 - stats['mean'] - stats['three_sigma']:.1f} codes over the "
                  f"mean plus three sigma.", ""]

    # gain
    lines += ["### Gain over the swing", ""]
    lowest = worst({entry["sample"]: entry["gain_min_db"] for entry in samples}, "min")
    lines += [f"The worst sample as sign-off judges the row is sample {lowest[0]} with "
              f"gain_min_db = {lowest[1]:.1f} dB, counting the failing figures."]
    if kept:
        lowest = worst({entry["sample"]: entry["gain_min_db"] for entry in kept}, "min")
        lines += [f"Among the samples that kept a code with a valid search, the worst is sample "
                  f"{lowest[0]} with {lowest[1]:.1f} dB."]
    lines += [""]

    # failing samples
    lines += ["### Samples with failing figures", ""]
    if not failed:
        lines += ["Every sample kept a code with a valid search.", ""]
    else:
        lines += [f"{len(failed)} of {len(samples)} samples printed failing figures (trim_code "
                  f"-1 or search_valid 0). The offset column is the largest input common-mode "
                  f"offset of the sample's reads and final sweep, and the CM column the least CM "
                  f"loop gain of its reads.", ""]
        lines += table(["Sample", "Seed", "trim_code", "search_valid",
                        "largest input CM offset (mV)", "least CM loop gain (dB)", "Reason"],
                       [[entry["sample"], entry["seed"], entry["code"], entry["valid"],
                         f"{entry['worst_offset_mv']:.1f}",
                         "no read" if entry["least_cm_db"] is None
                         else f"{entry['least_cm_db']:.1f}", entry["reason"]]
                        for entry in failed])

    # input common mode
    lines += ["### Input common-mode offset", ""]
    lines += [f"Over all {len(samples)} samples, per output level.", ""]
    body = []
    for index, level in enumerate(bench_levels):
        column = [entry["offsets"][index] for entry in samples]
        stats = spread(column)
        beyond = sum(abs(value) > ICM_LIMIT_MV for value in column)
        body.append([level_name(level), f"{stats['mean']:.2f}", f"{stats['sigma']:.2f}",
                     f"{min(column):.1f}", f"{max(column):.1f}", beyond])
    lines += table(["Output level", "mean (mV)", "sigma (mV)", "least (mV)", "greatest (mV)",
                    f"samples beyond {ICM_LIMIT_MV} mV"], body)
    return lines


def trim_margin(run, spec, values, csv_path, sizing):
    """The project's row of trim margin over mismatch, per corner, beside the second pass."""
    allowances = trim_allowances(sizing, run)
    lsb, base = allowances["lsb"], allowances["base"]
    samples = {}
    for (row, where), value in values.items():
        match = CORNER_SAMPLE.match(where)
        if row == spec["name"] and match:
            samples.setdefault(match.group(1), {})[int(match.group(2))] = value
    corners = spec.get("corners") or []
    if sorted(samples) != sorted(corners):
        raise ReportError(f"{shown(csv_path)} has samples of {spec['name']} at "
                          f"{sorted(samples)}, the row names {sorted(corners)}")
    lines = [f"## {run['cell']}, trim margin over mismatch at the end corners", "",
             f"From the project row `{spec['name']}` in `signoff run {run['config']}`: "
             f"{spec['samples']} mismatch samples at each corner (sign-off's seeds 1 to "
             f"{spec['samples']}), each running `trim_search`, a bisection of at most "
             f"{MAX_READS} reads. The row wants every margin at least {spec['min']:g} codes. "
             f"A code is worth {lsb:.4f} uA here.", ""]
    body, failing, sigmas = [], [], {}
    for corner in corners:
        found = samples[corner]
        if sorted(found) != list(range(1, spec["samples"] + 1)):
            raise ReportError(f"{shown(csv_path)} has samples {sorted(found)} of "
                              f"{spec['name']} at {corner}, not 1 to {spec['samples']}")
        logs = {}
        for number_ in found:
            folder = run["folder"] / SEARCH / f"{corner}_sample_{number_}"
            logs[number_] = search_log(folder / "run.log")
            logs[number_]["seed"] = seed(folder / "run.sp")
        valid = [n for n in found if logs[n]["search_valid"] == 1 and
                 logs[n]["margin_codes"] > -128]
        least = worst(found, "min")
        crossings = [logs[n]["crossing_code"] for n in valid]
        stats = spread(crossings) if len(crossings) >= 2 else None
        if stats is not None:
            sigmas[corner] = stats["three_sigma"] * lsb
        nominal = sweep_log(run["folder"] / SWEEP / corner / "run.log")["crossing_code"]
        body.append([corner, len(found), f"{least[1]:.2f} (sample {least[0]}, seed "
                     f"{logs[least[0]]['seed']})",
                     f"{nominal:.2f}",
                     "" if stats is None else f"{stats['mean']:.2f}",
                     "" if stats is None else f"{stats['sigma']:.2f}",
                     "" if stats is None else f"{stats['three_sigma']:.2f}",
                     "" if stats is None else f"{stats['three_sigma'] * lsb:.3f}",
                     f"{max(logs[n]['reads'] for n in found):.0f}",
                     len(found) - len(valid)])
        failing += [(corner, n, logs[n]["seed"], found[n]) for n in sorted(found)
                    if found[n] < spec["min"]]
    lines += table(["Corner", "samples", "least margin (codes)", "nominal crossing, trim_sweep "
                    "(code)", "mean crossing (code)", "sigma (codes)", "3 sigma (codes)",
                    "3 sigma (uA)", "most reads", "invalid searches"], body)
    measured = allowances["measured"]
    if measured is not None:
        lines += [f"The second pass of the sizing took the low end at {measured['low_corner']} "
                  f"({measured['low_crossing_ua']:g} uA, allowance "
                  f"{measured['low_allowance_ua']:g} uA) and the high end at "
                  f"{measured['high_corner']} ({measured['high_crossing_ua']:g} uA, allowance "
                  f"{measured['high_allowance_ua']:g} uA), from {measured['run']}. Those "
                  f"allowances are {measured['low_allowance_ua'] / lsb:.1f} and "
                  f"{measured['high_allowance_ua'] / lsb:.1f} codes of this DAC."]
        for end in ("low", "high"):
            corner = measured[f"{end}_corner"]
            if corner in sigmas:
                allowance = measured[f"{end}_allowance_ua"]
                lines[-1] += (f" At {corner} three sigma of these samples is "
                              f"{sigmas[corner]:.3f} uA, {sigmas[corner] / allowance:.2f} times "
                              f"the {end}-end allowance.")
        lines += [""]
    if failing:
        lines += [f"{len(failing)} samples miss the row:", ""]
        lines += table(["Corner", "Sample", "Seed", "margin_codes"],
                       [[corner, n, seed_, f"{value:.2f}"] for corner, n, seed_, value in failing])
    else:
        lines += ["Every sample at every corner meets the row.", ""]
    return lines


def report():
    COMPARED.clear()
    CROSSING_MISSES.clear()
    runs = " and ".join(f"`signoff run {config}`" for config in CONFIGS)
    lines = [f"Generated by `{COMMAND}`; edit the generator, not this file.", "",
             "# Schematic figures against the sizing", "",
             f"Read from the outputs of {runs} and from build/sizing, at commit {commit()}.", ""]
    for config in CONFIGS:
        lines += section(config)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        text = report()
    except ReportError as error:
        sys.exit(f"runs/schematic.py: {error}")
    OUT.write_text(text)
    print(f"wrote {OUT.relative_to(ROOT)}")
    if "--check" in argv:
        try:
            problems = check_problems()
        except ReportError as error:
            sys.exit(f"runs/schematic.py: {error}")
        if problems:
            sys.exit("runs/schematic.py: " + "; ".join(problems))


def check_problems():
    """Why --check fails: a sign-off run of another netlist than build/ holds, no corner where
    the two benches' crossings were compared, or a corner where they part."""
    problems = []
    for config in CONFIGS:
        run = setup(config)
        if stale(run):
            problems.append(f"signoff run {config} simulated another netlist than "
                            f"{shown(run['netlist'])}; repeat it")
    if not COMPARED:
        problems.append(f"no corner was compared: no configuration names both {SWEEP} and "
                        f"{STEP}")
    if CROSSING_MISSES:
        problems.append(f"{STEP} and {SWEEP} part by more than {AGREEMENT_CODES} code at "
                        f"{', '.join(CROSSING_MISSES)}")
    return problems


if __name__ == "__main__":
    main()
