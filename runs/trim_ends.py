"""Characterisation of the trim ends, outside CI: where the dominant pole crosses at each end corner
and how far mismatch spreads it, written to runs/trim_ends.md and runs/trim_ends.csv.

    python3 runs/trim_ends.py [--workers N]    run every bench, then write the report
    python3 runs/trim_ends.py --resume         reuse the finished runs of an earlier start

trim_search runs at 0 V on the nominal die and on 30 mismatch samples at each corner of
END_CORNERS, and at tt at the output levels of LEVELS on the seeds of LEVEL_SEEDS, for the spread
of the crossing over the swing, which the first candidate codes of loop_gain should span. Each run has its
own folder under build/trim_ends/ and one ngspice thread. The netlist is the one that `make netlist`
built, and the report names the commit and the seeds.
"""

import argparse
import csv
import json
import math
import os
import statistics
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from suction_gain import benches, spice  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "pfb_ota.spice"
SIZING = ROOT / "build" / "sizing" / "pfb_ota.json"
FOLDER = ROOT / "build" / "trim_ends"
CSV_OUT = ROOT / "runs" / "trim_ends.csv"
MD_OUT = ROOT / "runs" / "trim_ends.md"
SEARCH = ROOT / "benches" / "trim_search.sp"
COMMAND = "python3 runs/trim_ends.py"

# The plan names ff_cold and ss_hot as the ends; the schematic sign-off of the first pass put the
# lowest crossing at ss_cold and the highest at ff_hot, so all four are measured.
END_CORNERS = ("ss_cold", "ff_cold", "ss_hot", "ff_hot")
# Seeds apart from sign-off's 1 to 30, so that mc_trim_margin judges samples that the
# allowances were not taken from.
SEEDS = tuple(range(101, 131))
# a read is cheap, so the spread over the swing takes 100 seeds for its tail
LEVEL_SEEDS = tuple(range(101, 201))
LEVEL_CORNER = "tt"
LEVELS = (-0.5, 0.0, 0.5)
FIELDS = ("bench", "corner", "seed", "level", "crossing_code", "margin_codes", "valid", "lsb_ua",
          "base_units")


class TrimEndsError(RuntimeError):
    pass


def jobs():
    """Every run, nominal first: (bench, corner, seed or 0 for the nominal die, level)."""
    found = []
    # trim_search serves the end corners as well: it reads the crossing of trim_sweep within
    # 0.05 codes (a bench case holds the two together) in about a fifteenth of the time
    for corner in END_CORNERS:
        found += [("trim_search", corner, seed, 0.0) for seed in (0,) + SEEDS]
    for level in LEVELS:
        found += [("trim_search", LEVEL_CORNER, seed, level) for seed in (0,) + LEVEL_SEEDS]
    return found


def place(job):
    """The folder, deck and composed text of one run."""
    bench, corner, seed, level = job
    tag = "nominal" if seed == 0 else f"seed_{seed}"
    folder = FOLDER / bench / corner / f"{tag}_level_{level:+g}"
    text = benches.compose(SEARCH, [NETLIST], benches.corner(corner), {"level": level},
                           seed=seed or None)
    return folder, SEARCH, text


def row_of(job, figures, dac_figures):
    bench, corner, seed, level = job
    valid = figures.get("search_valid")
    return dict(zip(FIELDS, (bench, corner, seed, level, figures.get("crossing_code", ""),
                             figures.get("margin_codes", ""), int(valid or 0)) + dac_figures))


def run_one(task):
    job, dac_figures = task
    folder, deck, text = place(job)
    try:
        log = spice.run(text, folder, name=deck.stem)
    except spice.SpiceError as error:
        return dict(row_of(job, {}, dac_figures), error=str(error))
    return row_of(job, spice.figures(log), dac_figures)


def finished(job):
    """The log of an earlier run of this job, when its folder holds the very deck that this run
    would write and the netlist has not been rebuilt since; else None."""
    folder, deck, text = place(job)
    saved, log = folder / f"{deck.stem}.sp", folder / f"{deck.stem}.log"
    if not saved.is_file() or not log.is_file() or saved.read_text() != text:
        return None
    if NETLIST.stat().st_mtime > saved.stat().st_mtime:
        return None
    return clean_log(log)


def clean_log(path):
    """The text of a finished run's log, or None where ngspice reported an error in it, so that
    the run is made again rather than reused."""
    text = path.read_text()
    if any(spice.ERROR_LINE.match(line) for line in text.splitlines()):
        return None
    return text


def resume_one(task):
    job, dac_figures = task
    log = finished(job)
    if log is None:
        return dict(run_one(task), reused=False)
    return dict(row_of(job, spice.figures(log), dac_figures), reused=True)


# progress of a long run

def duration(seconds):
    """A span such as 1 h 02 min, 5 min 03 s or 42 s."""
    seconds = max(0, round(seconds))
    hours, rest = divmod(seconds, 3600)
    minutes, seconds = divmod(rest, 60)
    if hours:
        return f"{hours} h {minutes:02d} min"
    if minutes:
        return f"{minutes} min {seconds:02d} s"
    return f"{seconds} s"


class Progress:
    """Runs done of all, failures so far, time spent and the time left, printed at most once
    every `every` seconds. The time left is projected from the runs made here, not the reused."""

    def __init__(self, name, total, every=10.0, clock=time.monotonic, out=None):
        self.name, self.total, self.every, self.clock = name, total, every, clock
        self.out = out if out is not None else sys.stderr
        self.done = self.failed = self.reused = 0
        self.start = self.last = clock()

    def step(self, failed=False, reused=False):
        self.done += 1
        self.failed += bool(failed)
        self.reused += bool(reused)
        now = self.clock()
        if now - self.last < self.every:
            return None
        self.last = now
        line = self.line(now)
        print(line, file=self.out, flush=True)
        return line

    def line(self, now):
        spent = now - self.start
        made = self.done - self.reused
        left = self.total - self.done
        if left == 0:
            projection = "none left"
        elif made:
            projection = f"about {duration(spent / made * left)} left"
        else:
            projection = "no time left projected yet"
        return (f"{self.name}: {self.done} of {self.total} runs done, {self.failed} failed, "
                f"{duration(spent)} spent, {projection}")


def run_in_pool(function, tasks, workers, progress, judge):
    """function over tasks on workers, results in the tasks' order; progress steps as each run
    ends, with judge(result) giving (failed, reused)."""
    results = [None] * len(tasks)
    with ProcessPoolExecutor(workers) as pool:
        futures = {pool.submit(function, task): index for index, task in enumerate(tasks)}
        for future in as_completed(futures):
            result = future.result()
            results[futures[future]] = result
            progress.step(*judge(result))
    return results


def run_all(workers, lsb, base, resume=False):
    """Every job, or with resume only those without a finished run; returns the errors and the
    count of reused runs."""
    if not NETLIST.is_file():
        raise TrimEndsError(f"no netlist at {NETLIST}: run make netlist first")
    rows, errors, reused = [], [], 0
    tasks = [(job, (lsb, base)) for job in jobs()]
    progress = Progress("trim-ends", len(tasks))
    done = run_in_pool(resume_one if resume else run_one, tasks, workers, progress,
                       lambda row: ("error" in row, row.get("reused", False)))
    for row in done:
        if "error" in row:
            errors.append(row.pop("error"))
        reused += bool(row.pop("reused", False))
        rows.append(row)
    with CSV_OUT.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return errors, reused


# reading and statistics

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrimEndsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimEndsError(f"{where}: {text!r} is not a finite number")
    return value


def read_rows(path=CSV_OUT):
    """The runs of the CSV; a missing file, column or run, or a garbled figure, is an error."""
    path = Path(path)
    if not path.is_file():
        raise TrimEndsError(f"no runs at {path}: run {COMMAND} first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != FIELDS:
            raise TrimEndsError(f"{path}: columns {reader.fieldnames} are not {list(FIELDS)}")
        rows = list(reader)
    found, dacs = {}, set()
    for index, row in enumerate(rows, start=2):
        where = f"{path} line {index}"
        key = (row["bench"], row["corner"], int(number(row["seed"], where)),
               number(row["level"], where))
        valid = int(number(row["valid"], where))
        figures = {"valid": valid}
        if valid:
            figures["crossing_code"] = number(row["crossing_code"], where)
            figures["margin_codes"] = number(row["margin_codes"], where)
        dacs.add((number(row["lsb_ua"], where), int(number(row["base_units"], where))))
        if key in found:
            raise TrimEndsError(f"{where}: {key} is listed twice")
        found[key] = figures
    known = set(jobs())
    unknown = [key for key in found if key not in known]
    if unknown:
        raise TrimEndsError(f"{path} holds {len(unknown)} runs of no job, the first {unknown[0]}")
    missing = [job for job in jobs() if job not in found]
    if missing:
        raise TrimEndsError(f"{path} lacks {len(missing)} runs, the first {missing[0]}")
    if len(dacs) != 1:
        raise TrimEndsError(f"{path} mixes runs of {len(dacs)} DACs")
    return found, dacs.pop()


def spread(values):
    """Mean, sigma and three sigma of at least two values."""
    if len(values) < 2:
        raise TrimEndsError(f"{len(values)} valid samples are too few for a spread")
    sigma = statistics.stdev(values)
    return statistics.fmean(values), sigma, 3 * sigma


def dac(sizing=SIZING):
    """LSB and base units of the DAC that the runs were made with."""
    path = Path(sizing)
    if not path.is_file():
        raise TrimEndsError(f"no sizing at {path}: run make size first")
    try:
        trim = json.loads(path.read_text())["design"]["trim"]
        return float(trim["lsb_ua"]), int(trim["base_units"]), trim.get("pass", "first")
    except (ValueError, KeyError, TypeError) as error:
        raise TrimEndsError(f"{path}: no trim LSB and base ({error})") from None


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" + uncommitted changes" if dirty.strip() else "")


def summary(found, lsb, base):
    """Per corner: nominal crossing, spread of the samples and the invalid seeds."""
    ends = {}
    for corner in END_CORNERS:
        nominal = found[("trim_search", corner, 0, 0.0)]
        if not nominal["valid"]:
            raise TrimEndsError(f"the nominal trim_search at {corner} printed failing figures")
        samples = {seed: found[("trim_search", corner, seed, 0.0)] for seed in SEEDS}
        codes = {seed: row["crossing_code"] for seed, row in samples.items() if row["valid"]}
        mean, sigma, three = spread(list(codes.values()))
        ends[corner] = {
            "nominal_code": nominal["crossing_code"],
            "nominal_ua": lsb * (base + nominal["crossing_code"]),
            "mean_code": mean, "sigma_code": sigma, "three_sigma_code": three,
            "three_sigma_ua": three * lsb,
            "least_code": min(codes.values()), "greatest_code": max(codes.values()),
            "least_margin": min(samples[seed]["margin_codes"] for seed in codes),
            "invalid": sorted(seed for seed, row in samples.items() if not row["valid"]),
            "valid": len(codes)}
    return ends


def level_spread(found, lsb):
    """Per seed at tt: how far the crossing at either end of the swing lies under the one at 0 V."""
    below = {}
    invalid = []
    for seed in (0,) + LEVEL_SEEDS:
        rows = {level: found[("trim_search", LEVEL_CORNER, seed, level)] for level in LEVELS}
        if not all(row["valid"] for row in rows.values()):
            invalid.append(seed)
            continue
        middle = rows[0.0]["crossing_code"]
        below[seed] = max(middle - rows[level]["crossing_code"] for level in LEVELS if level)
    if 0 not in below:
        raise TrimEndsError(f"the nominal trim_search at {LEVEL_CORNER} printed failing figures")
    values = [below[seed] for seed in LEVEL_SEEDS if seed in below]
    mean, sigma, three = spread(values)
    worst = max((seed for seed in LEVEL_SEEDS if seed in below), key=below.get)
    return {"nominal": below[0], "mean": mean, "sigma": sigma, "three_sigma": three,
            "worst_seed": worst, "worst": below[worst], "per_seed": below, "invalid": invalid,
            "lsb": lsb}


def ends_of(ends):
    """The low end is the corner whose nominal crossing less three sigma is least, the high end
    the one whose crossing plus three sigma is greatest."""
    low = min(ends, key=lambda name: ends[name]["nominal_ua"] - ends[name]["three_sigma_ua"])
    high = max(ends, key=lambda name: ends[name]["nominal_ua"] + ends[name]["three_sigma_ua"])
    return low, high


def seed_list(seeds):
    return ("seed " if len(seeds) == 1 else "seeds ") + ", ".join(map(str, seeds))


def report(found, lsb, base, where, passed="first", reused=0):
    ends = summary(found, lsb, base)
    levels = level_spread(found, lsb)
    low, high = ends_of(ends)
    lines = [f"Generated by `{COMMAND}`; edit the generator, not this file.", "",
             "# Trim ends from measured crossings and spread", "",
             f"Runs of `{COMMAND}` at {where}, on build/netlist/pfb_ota.spice as built from "
             f"build/sizing, with the {passed}-pass DAC (LSB {lsb:.4f} uA, IADJ = LSB x "
             f"({base} + TRIM[6:0])). The mismatch samples of the corners use seeds "
             f"{SEEDS[0]} to {SEEDS[-1]} and those of the swing seeds {LEVEL_SEEDS[0]} to "
             f"{LEVEL_SEEDS[-1]} (`.option seed=N`, the kit's mismatch models). Sign-off uses "
             "seeds 1 to 30, so `mc_trim_margin` and `mc_trimmed_gain` judge samples that these "
             "figures were not taken from. The runs are in runs/trim_ends.csv."
             + (f" {reused} of the {len(jobs())} runs were made by an earlier start of the "
                "runner and reused, each with the same deck and with the netlist not rebuilt "
                "since." if reused else ""), "",
             "## Crossing per corner, trim_search at 0 V", "",
             "| Corner | nominal crossing (code) | nominal crossing (uA) | mean of samples (code) "
             "| sigma (codes) | 3 sigma (codes) | 3 sigma (uA) | least / greatest sample (code) "
             "| least margin (codes) | valid samples |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, end in ends.items():
        lines.append(f"| {corner} | {end['nominal_code']:.2f} | {end['nominal_ua']:.3f} | "
                     f"{end['mean_code']:.2f} | {end['sigma_code']:.2f} | "
                     f"{end['three_sigma_code']:.2f} | {end['three_sigma_ua']:.3f} | "
                     f"{end['least_code']:.2f} / {end['greatest_code']:.2f} | "
                     f"{end['least_margin']:.2f} | {end['valid']} of {len(SEEDS)} |")
    for corner, end in ends.items():
        if end["invalid"]:
            lines.append("")
            lines.append(f"At {corner}, {seed_list(end['invalid'])} printed failing figures "
                         "and left out of the spread.")
    lines += ["", f"The low end is {low} (nominal crossing less three sigma is least) and the "
              f"high end {high} (nominal crossing plus three sigma is greatest).", "",
              "## Spread of the crossing over the swing, trim_search at tt", "",
              f"How far the crossing at -0.5 V or +0.5 V lies under the one at 0 V, the more of "
              f"the two, per sample (codes of {lsb:.4f} uA). loop_gain reads down from the "
              "highest code under the 0 V crossing until four codes qualify. The highest lies up "
              "to a code under the crossing, so the first four reach at least three codes under "
              "it; a sample whose crossing at an end of the swing lies further under costs more "
              "reads, and one whose qualifying codes lie deeper than the bench's reach keeps no "
              "code.", "",
              "| Figure | codes | uA |", "|---|---|---|",
              f"| nominal die | {levels['nominal']:.2f} | {levels['nominal'] * lsb:.3f} |",
              f"| mean | {levels['mean']:.2f} | {levels['mean'] * lsb:.3f} |",
              f"| sigma | {levels['sigma']:.2f} | {levels['sigma'] * lsb:.3f} |",
              f"| 3 sigma | {levels['three_sigma']:.2f} | {levels['three_sigma'] * lsb:.3f} |",
              f"| worst sample (seed {levels['worst_seed']}) | {levels['worst']:.2f} | "
              f"{levels['worst'] * lsb:.3f} |"]
    if levels["invalid"]:
        lines.append("")
        lines.append(f"{seed_list(levels['invalid']).capitalize()} printed failing figures at "
                     "some level and left out.")
    lines += ["", "## Figures for the design spec", "",
              "The second pass of `make size` reads these from [trim.measured] of "
              "specs/pfb_ota.toml:", "", "```toml",
              f'low_corner = "{low}"',
              f"low_crossing_ua = {ends[low]['nominal_ua']:.3f}",
              f"low_allowance_ua = {ends[low]['three_sigma_ua']:.3f}",
              f'high_corner = "{high}"',
              f"high_crossing_ua = {ends[high]['nominal_ua']:.3f}",
              f"high_allowance_ua = {ends[high]['three_sigma_ua']:.3f}",
              f"level_spread_ua = {levels['worst'] * lsb:.3f}",
              "```", "",
              f"level_spread_ua is the greatest spread over the swing of the {len(LEVEL_SEEDS)} "
              f"samples, not the mean plus three sigma. The spread has a long tail: its "
              f"greatest lies {(levels['worst'] - levels['mean']) / levels['sigma']:.1f} sigma "
              f"over the mean, so the mean plus three sigma "
              f"({(levels['mean'] + levels['three_sigma']) * lsb:.3f} uA) would leave the "
              "tail's samples without a code."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--resume", action="store_true",
                        help="reuse the finished runs of an earlier start")
    args = parser.parse_args(argv)
    try:
        where = commit()
        lsb, base, passed = dac()
        errors, reused = run_all(args.workers, lsb, base, resume=args.resume)
        for error in errors:
            print(f"trim-ends: {error}", file=sys.stderr)
        found, _ = read_rows()
        MD_OUT.write_text(report(found, lsb, base, where, passed, reused))
    except TrimEndsError as error:
        print(f"trim-ends: {error}", file=sys.stderr)
        return 1
    print(f"trim-ends: wrote {MD_OUT.relative_to(ROOT)}")
    if errors:
        print(f"trim-ends: {len(errors)} runs failed; the report leaves them out",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
