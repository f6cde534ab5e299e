"""loop_gain on pfb_ota with the drawn core extracted, outside CI: runs/extracted_core.md and .csv.

    python3 runs/extracted_core.py [--workers N] [--corners tt,ss_cold,ss_hot]
        [--ci-report build/signoff/ota/report.json --ci-seconds S] [--rows runs/extracted_core.csv]

--rows writes the report again from the runs of an earlier start, for a projection on a CI run
that ended after them.
"""

import argparse
import csv
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "runs"))

from suction_gain import benches  # noqa: E402

from trim_ends import commit  # noqa: E402

COMMAND = "python3 runs/extracted_core.py"
FOLDER = ROOT / "build" / "extracted_core"
CSV_OUT = ROOT / "runs" / "extracted_core.csv"
MD_OUT = ROOT / "runs" / "extracted_core.md"
DECK = ROOT / "benches" / "loop_gain.sp"
TOP = ROOT / "build" / "netlist" / "pfb_ota.spice"
SCHEMATIC_CORE = ROOT / "build" / "netlist" / "pfb_core.spice"

# the core of each netlist; None keeps the schematic's
NETLISTS = {"schematic": None,
            "magic": ROOT / "build" / "extracted" / "pfb_core.spice",
            "merged": ROOT / "build" / "merged" / "pfb_core.spice"}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")
FIGURES = ("trim_code", "gain_db", "gain_min_db", "ugf_mhz", "pm_deg", "cm_pm_deg", "idd_ua")
FIELDS = ("netlist", "corner", "seconds", "devices", "error") + FIGURES + ("commit", "workers")
CORE = re.compile(r"^\.subckt pfb_core .*?^\.ends pfb_core\n", re.S | re.M | re.I)
DEVICE = re.compile(r"^x\S*\s.*\bsky130_fd_pr__.*$", re.I | re.M)
NF = re.compile(r"\bnf=(\d+)", re.I)

# the specification's limits on the figures shown
PM_MIN = 60.0
UGF_MIN = 100.0
# sign-off's checks whose time grows with the netlist the benches read
BENCH_CHECKS = ("spec",)
FAULT_CHECKS = ("faults",)


class RunError(RuntimeError):
    pass


def devices(text):
    return len(DEVICE.findall(text))


def fingers(text):
    return sum(int(match.group(1)) if (match := NF.search(line)) else 1
               for line in DEVICE.findall(text))


def swapped(top, core):
    """The top netlist with its pfb_core subcircuit replaced by another netlist's."""
    if not CORE.search(top):
        raise RunError(f"{TOP} has no pfb_core subcircuit")
    body = core.read_text()
    if not CORE.search(body):
        raise RunError(f"{core} has no pfb_core subcircuit")
    return CORE.search(body).group(0) + "\n" + CORE.sub("", top)


def write_netlists(names):
    if not TOP.is_file():
        raise RunError(f"no netlist at {TOP}: run make netlist")
    top = TOP.read_text()
    written = {}
    for name in names:
        core = NETLISTS[name]
        if core is not None and not core.is_file():
            raise RunError(f"no netlist at {core}: run make extract merge-extraction")
        text = top if core is None else swapped(top, core)
        path = FOLDER / f"pfb_ota_{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written[name] = (path, devices(text))
    return written


def one(job):
    name, path, count, corner = job
    start = time.monotonic()
    row = {"netlist": name, "corner": corner, "devices": count, "error": ""}
    try:
        found, _ = benches.run(DECK, [path], corner, FOLDER / f"{name}_{corner}")
        missing = [figure for figure in FIGURES + ("search_valid",) if figure not in found]
        if missing:
            raise benches.BenchError(f"loop_gain printed no {missing[0]}")
        if found["search_valid"] != 1 or found["trim_code"] < 0:
            # the bench prints zeros for the figures then
            raise benches.BenchError(f"loop_gain kept no valid code (trim_code = "
                                     f"{found['trim_code']:g}, search_valid = "
                                     f"{found['search_valid']:g})")
        row.update({figure: found[figure] for figure in FIGURES})
    except benches.BenchError as error:
        row["error"] = str(error)
    row["seconds"] = round(time.monotonic() - start, 1)
    return row


def rows_verdict(least_pm, least_ugf):
    """met, or which of the two rows the least figures miss."""
    missed = [name for name, value, low in (("phase_margin", least_pm, PM_MIN),
                                            ("ugf", least_ugf, UGF_MIN)) if value < low]
    return "MISSED " + " and ".join(missed) if missed else "met"


def read_rows(path):
    """The runs of an earlier start, as the CSV holds them."""
    try:
        with Path(path).open(newline="") as handle:
            found = list(csv.DictReader(handle))
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if not found or set(found[0]) != set(FIELDS):
        raise RunError(f"{path} is not a CSV of these runs")
    rows = []
    for number, row in enumerate(found, start=2):
        try:
            converted = {"netlist": row["netlist"], "corner": row["corner"],
                         "error": row["error"], "seconds": float(row["seconds"]),
                         "devices": int(row["devices"]), "commit": row["commit"],
                         "workers": int(row["workers"])}
            if not row["error"]:
                converted.update({figure: float(row[figure]) for figure in FIGURES})
        except (TypeError, ValueError):
            raise RunError(f"{path}:{number}: a figure is not a number") from None
        if converted["netlist"] not in NETLISTS:
            raise RunError(f"{path}:{number}: unknown netlist {converted['netlist']}")
        rows.append(converted)
    return rows


# projection

def fit(points):
    """Seconds against device count through two or more points, least squares."""
    if len({count for count, _ in points}) < 2:
        raise RunError("the projection needs runs on two netlists of different size")
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_y = sum(y for _, y in points) / n
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum(
        (x - mean_x) ** 2 for x, _ in points)
    return mean_y - slope * mean_x, slope


def check_seconds(report, names):
    try:
        checks = json.loads(Path(report).read_text())["checks"]
        return sum(float(checks[name]["seconds"]) for name in names)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RunError(f"{report} gives no time for {', '.join(names)}: {error}") from None


def projection(rows, written, ci_report, ci_seconds):
    """The whole block's extracted device count, its bench time, and the CI on two cores."""
    at_tt = {row["netlist"]: row for row in rows if row["corner"] == "tt" and not row["error"]}
    if "schematic" not in at_tt or "magic" not in at_tt:
        raise RunError("the projection needs loop_gain at tt on the schematic and Magic's core")
    top = TOP.read_text()
    core = SCHEMATIC_CORE.read_text()
    magic = NETLISTS["magic"].read_text()
    per_finger = devices(magic) / fingers(core)
    whole = round(fingers(top) * per_finger)
    intercept, slope = fit([(row["devices"], row["seconds"]) for row in at_tt.values()
                            if row["netlist"] in ("schematic", "magic")])
    schematic = at_tt["schematic"]["seconds"]
    factor = (intercept + slope * whole) / schematic
    result = {"per_finger": per_finger, "whole": whole, "fingers": fingers(top),
              "slope": slope, "intercept": intercept, "factor": factor,
              "schematic_devices": devices(top)}
    if "merged" in at_tt:
        result["merged_factor"] = at_tt["merged"]["seconds"] / schematic
    if ci_report:
        bench = check_seconds(ci_report, BENCH_CHECKS)
        faults = check_seconds(ci_report, FAULT_CHECKS)
        result.update(ci=ci_seconds, bench=bench, faults=faults,
                      low=ci_seconds + bench * (factor - 1),
                      high=ci_seconds + (bench + faults) * (factor - 1))
        if "merged_factor" in result:
            result["merged"] = ci_seconds + (bench + faults) * max(
                0.0, result["merged_factor"] - 1)
    return result


# report

def cell(value, form):
    return "" if value in (None, "") else format(float(value), form)


def write(rows, written, projected, workers):
    names = list(written)
    ran = rows[0].get("commit") or commit() if rows else commit()
    workers = rows[0].get("workers") or workers if rows else workers
    lines = [f"Generated by `{COMMAND}`; edit the generator, not this file.", "",
             "# pfb_ota with the extracted core", "",
             f"Runs of `{COMMAND}` at {ran}, with {workers} workers, one ngspice thread each. "
             "Each netlist is build/netlist/pfb_ota.spice with its pfb_core taken from the "
             "schematic, from Magic's netlist of `signoff extract` (one device per finger, "
             "build/extracted/pfb_core.spice) or from our own merged netlist (the fingers of each "
             "device merged back into one device of the schematic's nf, build/merged/"
             "pfb_core.spice). The other blocks are the schematic's. `loop_gain` ran once per "
             "netlist and corner, in its own folder.", ""]
    header = ("| Corner | netlist | devices | trim code | gain at 0 V (dB) | least gain (dB) "
              "| UGF (MHz) | PM (deg) | CM PM (deg) | current (uA) | time (s) |")
    lines += [header, "|" + "---|" * 11]
    for row in rows:
        if row["error"]:
            lines.append(f"| {row['corner']} | {row['netlist']} | {row['devices']} | "
                         f"failed: {row['error']} |||||||| {row['seconds']} |")
            continue
        lines.append(
            f"| {row['corner']} | {row['netlist']} | {row['devices']} | {row['trim_code']:.0f} "
            f"| {row['gain_db']:.2f} | {row['gain_min_db']:.2f} | {row['ugf_mhz']:.1f} "
            f"| {row['pm_deg']:.2f} | {row['cm_pm_deg']:.2f} | {row['idd_ua']:.1f} "
            f"| {row['seconds']:.1f} |")
    lines.append("")

    # least margin per netlist
    lines += ["## Least DM phase margin and UGF", "",
              f"Against the specification's phase_margin (min {PM_MIN:g} deg) and ugf (min "
              f"{UGF_MIN:g} MHz), over the corners run.", "",
              "| netlist | least PM (deg) | at | least UGF (MHz) | at | rows |",
              "|---|---|---|---|---|---|"]
    for name in names:
        done = [row for row in rows if row["netlist"] == name and not row["error"]]
        if not done:
            lines.append(f"| {name} | no run finished |||| MISSED |")
            continue
        pm = min(done, key=lambda row: row["pm_deg"])
        ugf = min(done, key=lambda row: row["ugf_mhz"])
        verdict = rows_verdict(pm["pm_deg"], ugf["ugf_mhz"])
        lines.append(f"| {name} | {pm['pm_deg']:.2f} | {pm['corner']} | {ugf['ugf_mhz']:.1f} "
                     f"| {ugf['corner']} | {verdict} |")
    lines.append("")

    if "magic" in names and "merged" in names:
        lines += ["## Merged against Magic's netlist", "",
                  "Each figure of our own merged core less the same figure on Magic's. The two "
                  "carry the same wiring, widths and junctions (`make merge-extraction` compares "
                  "them). At the other process corners the kit's models "
                  "shift the threshold by an amount that depends on the instance's w, so one "
                  "device of nf fingers and nf devices of one finger carry different currents "
                  "(the finger-count case of tests/test_bench_cases.py), and the trim code and "
                  "the current move with it, most at sf and fs. The merged netlist keeps the "
                  "schematic's devices, so it follows the schematic there.", "",
                  "| Corner | trim code | gain at 0 V (dB) | least gain (dB) | UGF (%) | PM (deg) "
                  "| CM PM (deg) | current (uA) |", "|---|---|---|---|---|---|---|---|"]
        by = {(row["netlist"], row["corner"]): row for row in rows if not row["error"]}
        for corner in dict.fromkeys(row["corner"] for row in rows):
            a, b = by.get(("magic", corner)), by.get(("merged", corner))
            if a is None or b is None:
                continue
            lines.append(
                f"| {corner} | {b['trim_code'] - a['trim_code']:+.0f} "
                f"| {b['gain_db'] - a['gain_db']:+.2f} | {b['gain_min_db'] - a['gain_min_db']:+.2f} "
                f"| {100 * (b['ugf_mhz'] / a['ugf_mhz'] - 1):+.2f} "
                f"| {b['pm_deg'] - a['pm_deg']:+.2f} | {b['cm_pm_deg'] - a['cm_pm_deg']:+.2f} "
                f"| {b['idd_ua'] - a['idd_ua']:+.1f} |")
        lines.append("")

    if projected:
        p = projected
        lines += ["## Bench time and the CI on two cores", "",
                  f"A line through the two runs at tt (schematic and Magic's core) gives "
                  f"{p['slope']:.3f} s per device and {p['intercept']:.1f} s at none. Magic "
                  f"gives {p['per_finger']:.3f} devices per finger of the core (dummies "
                  f"included), so the whole block, {p['fingers']} fingers in "
                  f"{p['schematic_devices']} schematic devices, would extract to about "
                  f"{p['whole']} devices and run `loop_gain` {p['factor']:.1f} times as long as "
                  f"the schematic."]
        if "merged_factor" in p:
            lines[-1] += (f" Our merged core ran {p['merged_factor']:.2f} times as long as the "
                          "schematic.")
        if "ci" in p:
            lines += ["", f"The CI run given here, on two pinned cores, took {p['ci'] / 60:.1f} "
                      f"minutes, of which sign-off's spec check took {p['bench'] / 60:.1f} and the "
                      f"faults check {p['faults'] / 60:.1f}. Once every block is extracted, the "
                      "spec rows run on the extracted netlist. On Magic's netlists the run would "
                      f"take {p['low'] / 60:.0f} minutes with only the spec check slower, and "
                      f"{p['high'] / 60:.0f} minutes with the faults check slower too."]
            if "merged" in p:
                lines[-1] += (f" On merged netlists that run as the core did, "
                              f"{p['merged'] / 60:.0f} minutes.")
        lines.append("")
    MD_OUT.write_text("\n".join(lines))
    with CSV_OUT.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in FIELDS})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--netlists", default=",".join(NETLISTS))
    parser.add_argument("--ci-report", help="report.json of a sign-off run on two cores")
    parser.add_argument("--ci-seconds", type=float, help="that CI run's whole time")
    parser.add_argument("--rows", help="the CSV of an earlier start, instead of running again")
    args = parser.parse_args(argv)
    if bool(args.ci_report) != (args.ci_seconds is not None):
        parser.error("--ci-report and --ci-seconds go together")
    corners = [name for name in args.corners.split(",") if name]
    names = [name for name in args.netlists.split(",") if name]
    unknown = [name for name in names if name not in NETLISTS]
    if unknown or not corners:
        parser.error(f"unknown netlist {unknown[0]}" if unknown else "no corner given")
    try:
        for corner in corners:
            benches.corner(corner)
        if args.rows:
            rows = read_rows(args.rows)
            names = list(dict.fromkeys(row["netlist"] for row in rows))
            corners = list(dict.fromkeys(row["corner"] for row in rows))
            written = write_netlists(names)
        else:
            written = write_netlists(names)
            jobs = [(name, path, count, corner) for corner in corners
                    for name, (path, count) in written.items()]
            with ProcessPoolExecutor(max_workers=max(1, args.workers)) as pool:
                rows = list(pool.map(one, jobs))
            ran = commit()
            for row in rows:
                row.update(commit=ran, workers=args.workers)
        failed = [row for row in rows if row["error"]]
        missed = [name for name in names
                  if (done := [row for row in rows if row["netlist"] == name
                               and not row["error"]])
                  and rows_verdict(min(row["pm_deg"] for row in done),
                                   min(row["ugf_mhz"] for row in done)) != "met"]
        projected = (projection(rows, written, args.ci_report, args.ci_seconds)
                     if "tt" in corners and {"schematic", "magic"} <= set(names) else None)
        write(rows, written, projected, args.workers)
    except (RunError, benches.BenchError) as error:
        print(f"extracted core: {error}", file=sys.stderr)
        return 2
    for row in failed:
        print(f"extracted core: {row['netlist']} at {row['corner']} failed: {row['error']}",
              file=sys.stderr)
    for name in missed:
        print(f"extracted core: {name} misses phase_margin or ugf at some corner",
              file=sys.stderr)
    print(f"wrote {MD_OUT.relative_to(ROOT)} and {CSV_OUT.relative_to(ROOT)}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
