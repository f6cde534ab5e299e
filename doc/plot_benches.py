"""Loop gain of pfb_ota at tt, its 1 Hz gain against output level, and the trim sweep (make bench-plots)."""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from suction_gain import benches  # noqa: E402

DECK = "benches/loop_gain.sp"
NETLIST = "build/netlist/pfb_ota.spice"
LIMITS = "signoff/ota.limits.toml"
FOLDER = Path("build/bench-plots")
CORNERS = ("tt", "ss_hot")
SWEEP = "benches/trim_sweep.sp"
SWEEP_CORNERS = ("tt", "ss_hot", "ff_cold")
POINT = re.compile(r"^point code = (\S+) gain = (\S+) pole_hz = (\S+) t_cm = (\S+) "
                   r"icm_off_mv = (\S+)$")
COMMAND = "PYTHONPATH=src python3 doc/plot_benches.py"
READ = re.compile(r"^read code = (\S+) level = (\S+) t_dm = (\S+) t_cm = (\S+) icm_off = (\S+)$")


class PlotError(RuntimeError):
    pass


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], check=True,
                              capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"cannot read the git commit: {error}") from None
    return head + (" + uncommitted changes" if changes.strip() else "")


def run(corner):
    try:
        figures, log = benches.run(DECK, [NETLIST], corner, FOLDER / corner)
    except benches.BenchError as error:
        raise PlotError(f"{corner}: {error}") from None
    for name in ("trim_code", "ugf_mhz", "pm_deg", "search_valid", "levels"):
        if name not in figures:
            raise PlotError(f"{corner}: the bench printed no {name}")
    if figures["search_valid"] != 1 or figures["trim_code"] < 0:
        raise PlotError(f"{corner}: the bench printed failing figures (trim_code "
                        f"{figures['trim_code']:g}, search_valid {figures['search_valid']:g})")
    return figures, log


def level_gains(figures, log, corner):
    """The 1 Hz gain in dB at each output level of the kept code."""
    gains = {}
    for line in log.splitlines():
        match = READ.match(line.strip())
        if not match:
            continue
        try:
            code, level, t_dm = (float(value) for value in match.groups()[:3])
        except ValueError:
            raise PlotError(f"{corner}: garbled read line '{line.strip()}'") from None
        if code == figures["trim_code"]:
            gains[level] = t_dm
    if len(gains) != figures["levels"] or min(gains.values()) <= 0:
        raise PlotError(f"{corner}: {len(gains)} positive reads at code "
                        f"{figures['trim_code']:g}, expected {figures['levels']:g}")
    levels = sorted(gains)
    return np.array(levels), 20 * np.log10([gains[level] for level in levels])


def loop_dm(corner):
    path = FOLDER / corner / "loop_dm.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != 4 or len(data) < 2:
        raise PlotError(f"{path}: expected four columns and a sweep, got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3]


def gain_limit():
    specs = tomllib.loads(Path(LIMITS).read_text()).get("spec", [])
    for spec in specs:
        if (spec.get("figure") == "loop_gain.gain_min_db" and "min" in spec
                and not spec.get("stretch") and "samples" not in spec):
            return float(spec["min"])
    raise PlotError(f"{LIMITS} has no limit on loop_gain.gain_min_db")


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def finish(figure, text, path, margin):
    footer(figure, text)
    figure.tight_layout(rect=(0, margin, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def draw_loop(figures, name):
    frequency, magnitude, phase = loop_dm("tt")
    ugf = figures["ugf_mhz"] * 1e6
    pm = figures["pm_deg"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    top.semilogx(frequency, magnitude, color="C0")
    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    bottom.semilogx(frequency, phase, color="C1")
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.axvline(ugf, color="C2", linestyle="--", linewidth=0.8)
        axis.grid(True, which="both", alpha=0.3)
    top.annotate(f"UGF {figures['ugf_mhz']:.1f} MHz", (ugf, 0), xytext=(-110, 25),
                 textcoords="offset points", arrowprops={"arrowstyle": "->"})

    # phase margin as a bar from -180 deg up to the phase at the UGF
    bottom.annotate("", (ugf, pm - 180), xytext=(ugf, -180),
                    arrowprops={"arrowstyle": "<->", "color": "C3"})
    bottom.annotate(f"PM {pm:.1f} deg", (ugf, pm / 2 - 180), xytext=(8, 0),
                    textcoords="offset points", va="center", color="C3")
    top.set_title(f"Differential loop gain of pfb_ota at tt, trim code {figures['trim_code']:.0f}, "
                  f"0 V output", fontsize=10)
    finish(figure, f"{COMMAND}: {DECK} at tt, commit {name}", "doc/img/loop_gain_tt.png", 0.03)


def draw_levels(results, name):
    limit = gain_limit()
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for index, (corner, (figures, log)) in enumerate(results.items()):
        levels, gains = level_gains(figures, log, corner)
        axis.plot(levels, gains, marker="o", color=f"C{index}",
                  label=f"{corner}, code {figures['trim_code']:.0f}")
    axis.axhline(limit, color="C3", linestyle="--", label=f"gain_over_swing, at least {limit:g} dB")
    axis.set_xlabel("differential output level (V)")
    axis.set_ylabel("1 Hz loop gain (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("1 Hz differential gain of pfb_ota against output level at the kept code",
                   fontsize=10)
    finish(figure, f"{COMMAND}: {DECK} at {' and '.join(results)}, commit {name}", "doc/img/gain_levels.png", 0.04)


def sweep(corner):
    try:
        figures, log = benches.run(SWEEP, [NETLIST], corner, FOLDER / f"sweep_{corner}")
    except benches.BenchError as error:
        raise PlotError(f"trim_sweep at {corner}: {error}") from None
    points = []
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if match:
            code, gain, pole = (float(value) for value in match.groups()[:3])
            points.append((code, gain, pole))
    if len(points) != 128 or "crossing_code" not in figures:
        raise PlotError(f"trim_sweep at {corner}: {len(points)} points and no crossing_code")
    return figures, np.array(points)


def draw_sweep(results, name):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for index, (corner, (figures, points)) in enumerate(results.items()):
        codes, gains, poles = points.T
        color = f"C{index}"
        label = f"{corner}, crossing {figures['crossing_code']:.1f}"
        top.plot(codes, np.sign(gains) * 20 * np.log10(np.abs(gains)), color=color, label=label)
        bottom.plot(codes, poles / 1e3, color=color, label=label)
        for axis in (top, bottom):
            axis.axvline(figures["crossing_code"], color=color, linestyle=":", linewidth=0.8)
    top.axhline(0, color="0.5", linewidth=0.8)
    bottom.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("1 Hz gain, signed (dB)")
    bottom.set_ylabel("dominant pole (kHz)")
    bottom.set_yscale("symlog", linthresh=1)
    bottom.set_xlabel("trim code")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    top.set_title("Trim sweep of pfb_ota at 0 V output; negative values mark a pole in the RHP",
                  fontsize=10)
    finish(figure, f"{COMMAND}: {SWEEP} at {', '.join(results)}, commit {name}", "doc/img/trim_sweep.png", 0.03)


def main():
    try:
        name = commit()
        # the two corners run side by side, one ngspice thread each
        with ThreadPoolExecutor(max_workers=len(CORNERS) + len(SWEEP_CORNERS)) as pool:
            loops = pool.map(run, CORNERS)
            sweeps = pool.map(sweep, SWEEP_CORNERS)
            results = dict(zip(CORNERS, loops))
            swept = dict(zip(SWEEP_CORNERS, sweeps))
        draw_loop(results["tt"][0], name)
        draw_levels(results, name)
        draw_sweep(swept, name)
    except PlotError as error:
        sys.exit(f"doc/plot_benches.py: {error}")
    print("wrote doc/img/loop_gain_tt.png, doc/img/gain_levels.png and doc/img/trim_sweep.png")


if __name__ == "__main__":
    main()
