#!/usr/bin/env python3
"""Plots of the datasheet, drawn into doc/ from signoff runs under build/datasheet."""
import argparse
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import MultipleLocator

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/eucaph.toml"
LIMITS = ROOT / "signoff/eucaph.limits.toml"
OUT = ROOT / "build/datasheet"
DOC = ROOT / "doc"

CORNERS = ["tt_1v80_27C", "ss_1v71_m40C", "ff_1v89_85C"]
TYPICAL = CORNERS[0]
SAMPLES = 30
COLORS = {"tt_1v80_27C": "tab:blue", "ss_1v71_m40C": "tab:orange", "ff_1v89_85C": "tab:green"}
BENCHES = {
    "ac": ["--corner", ",".join(CORNERS)],
    "loop": ["--corner", ",".join(CORNERS)],
    "tran": ["--corner", TYPICAL],
    "trim": ["--corner", TYPICAL, "--samples", str(SAMPLES)],
}
SIZE = (8, 5)
DPI = 100
LARGEST_PNG = 100e3
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def fail(message):
    sys.exit(f"doc/plots.py: {message}")


# runs

def simulate(bench, jobs):
    command = ["signoff", "sim", CONFIG, bench, *BENCHES[bench], "-j", str(jobs), "--out", f"build/datasheet/{bench}"]
    print("+ " + " ".join(command), flush=True)
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (OUT / f"{bench}.log").write_text(output)
    print(output, end="")
    print(f"  {bench}: exit {result.returncode} after {time.monotonic() - started:.0f} s", flush=True)

    # exit 1 also stands for a row that was measured and missed, which the datasheet still shows
    if result.returncode not in (0, 1):
        fail(f"signoff sim {bench} exited with {result.returncode}; see build/datasheet/{bench}.log")
    judge_output(bench, output)


def judge_output(bench, output):
    bad = [line for line in output.splitlines() if re.search(r"not measured|error", line, re.I)]
    if bad:
        fail(f"signoff sim {bench} did not complete:\n  " + "\n  ".join(bad))


def judge_saved_output(bench):
    log = OUT / f"{bench}.log"
    if log.is_file():
        judge_output(bench, log.read_text())
    else:
        print(f"note: no build/datasheet/{bench}.log, so {bench} is judged from its values.csv and run folders alone")


# data

def read_values(bench):
    path = OUT / bench / "spec/values.csv"
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing, so {bench} must be simulated (leave it out of --reuse)")
    values = {}
    with path.open(newline="") as table:
        for number, line in enumerate(csv.DictReader(table), 2):
            text = (line.get("value") or "").strip()
            if not text:
                fail(f"{path.relative_to(ROOT)} line {number}: {line.get('row')} at {line.get('where')} has no value")
            try:
                value = float(text)
            except ValueError:
                fail(f"{path.relative_to(ROOT)} line {number}: not a number: {text}")
            if not math.isfinite(value):
                fail(f"{path.relative_to(ROOT)} line {number}: {text} is not finite")
            values[line["row"], line["where"]] = (value, line.get("netlist", ""))
    if not values:
        fail(f"{path.relative_to(ROOT)} holds no values")
    return values


def value(values, bench, row, where):
    if (row, where) not in values:
        fail(f"build/datasheet/{bench}/spec/values.csv has no {row} at {where}")
    return values[row, where][0]


def run_folder(bench, where):
    folder = OUT / bench / "spec" / bench / where
    if not folder.is_dir():
        fail(f"{folder.relative_to(ROOT)} is missing")
    for name in ["run.log", "post.log"]:
        log = folder / name
        if name == "run.log" and not log.is_file():
            fail(f"{log.relative_to(ROOT)} is missing")
        if log.is_file():
            bad = [line for line in log.read_text().splitlines() if re.search(r"\berror\b", line, re.I)]
            if bad:
                fail(f"{log.relative_to(ROOT)} reports: {bad[0].strip()}")
    return folder


def printed(path, name):
    found = dict(FIGURE.findall(path.read_text()))
    if name not in found:
        fail(f"{path.relative_to(ROOT)} prints no {name}")
    return float(found[name])


def read_columns(path, names):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        fail(f"{path.relative_to(ROOT)} holds fewer than two rows")
    header = lines[0]
    lacking = [name for name in names if name not in header]
    if lacking:
        fail(f"{path.relative_to(ROOT)} has no column {', '.join(lacking)}")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            fail(f"{path.relative_to(ROOT)} row {number}: {len(words)} fields, not {len(header)}")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        fail(f"{path.relative_to(ROOT)} holds a field that is not a number")
    if not np.isfinite(table).all():
        fail(f"{path.relative_to(ROOT)}: a value is not finite")
    if not (np.diff(table[:, 0]) > 0).all():
        fail(f"{path.relative_to(ROOT)}: {header[0]} does not rise on every row")
    return {name: table[:, header.index(name)] for name in [header[0], *names]}


def falling_crossing(scale, values, level):
    below = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    if not len(below):
        return None
    first = below[0]
    share = (values[first] - level) / (values[first] - values[first + 1])
    return scale[first] + share * (scale[first + 1] - scale[first])


def netlist_of(bench, folders):
    """What the runs simulated: the macro's extraction, the drawn blocks' (with the
    core's), or schematics; every run of a bench must agree."""
    kinds = set()
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            fail(f"a run folder of {bench} has no cells.spice")
        text = path.read_text()
        if "* eucaph, extracted" in text:
            kinds.add("extracted macro")
        elif "* eucaph_core, extracted" in text:
            kinds.add("extracted blocks")
        else:
            kinds.add("schematic")
    if len(kinds) != 1:
        fail(f"the runs of {bench} mix netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


def load_ac():
    values = read_values("ac")
    corners = {}
    folders = []
    for corner in CORNERS:
        folder = run_folder("ac", corner)
        folders.append(folder)
        data = read_columns(folder / "ac.dat", ["magdb", "phase", "ideal_deg"])
        corners[corner] = dict(data=data, f0=1e3 * printed(folder / "run.log", "f0_khz"),
                               f90_err=value(values, "ac", "allpass_f90", corner),
                               flatness=value(values, "ac", "allpass_flatness", corner))
    return dict(corners=corners, netlist=netlist_of("ac", folders))


def load_loop():
    values = read_values("loop")
    margins = {corner: value(values, "loop", "phase_margin", corner) for corner in CORNERS}
    corner = min(margins, key=margins.get)
    folders = [run_folder("loop", name) for name in CORNERS]
    data = read_columns(folders[CORNERS.index(corner)] / "loop.dat", ["loopdb", "loopph"])
    frequency, gain, phase = data["frequency"], data["loopdb"], data["loopph"]

    crossover = falling_crossing(frequency, gain, 0)
    flip = falling_crossing(frequency, phase, -180)
    if crossover is None or flip is None:
        fail(f"loop.dat at {corner} has no 0 dB crossing or no -180 degree point")
    phase_margin = 180 + np.interp(crossover, frequency, phase)
    gain_margin = -np.interp(flip, frequency, gain)

    # the data file and the printed figures must come from the same run
    printed_pm = margins[corner]
    printed_gm = value(values, "loop", "gain_margin", corner)
    if abs(phase_margin - printed_pm) > 0.05 or abs(gain_margin - printed_gm) > 0.05:
        fail(f"loop.dat at {corner} gives {phase_margin:.2f} deg and {gain_margin:.2f} dB, "
             f"values.csv {printed_pm:.2f} deg and {printed_gm:.2f} dB")
    return dict(corner=corner, margins=margins, data=data, crossover=crossover, flip=flip,
                phase_margin=printed_pm, gain_margin=printed_gm, netlist=netlist_of("loop", folders))


def load_tran():
    values = read_values("tran")
    folder = run_folder("tran", TYPICAL)
    data = read_columns(folder / "tran.dat", ["iin", "iout", "iref"])
    post = folder / "post.log"
    if not post.is_file():
        fail(f"{post.relative_to(ROOT)} is missing")
    time_s, iin = data["time"], data["iin"]

    # first edge as the post script finds it, steeper than 0.2 pk-pk in 10 ns
    pkpk = np.ptp(iin)
    steep = np.flatnonzero(np.abs(np.diff(iin) / np.diff(time_s)) > 0.2 * pkpk / 10e-9)
    if pkpk == 0 or not len(steep):
        fail(f"{(folder / 'tran.dat').relative_to(ROOT)} holds no square-wave edge")
    return dict(data=data, first_edge=time_s[steep[0]], pkpk=pkpk,
                err_pct=value(values, "tran", "function", TYPICAL),
                err_square_pct=printed(post, "err_square_pct"),
                overshoot_pct=printed(post, "overshoot_pct"),
                netlist=netlist_of("tran", [folder]))


def load_trim():
    values = read_values("trim")
    rows = {"raw": "offset_untrimmed", "trimmed": "offset_trimmed", "range": "trim_range"}
    seeds = np.arange(1, SAMPLES + 1)
    table = {key: np.array([value(values, "trim", row, f"{TYPICAL} sample {seed}") for seed in seeds])
             for key, row in rows.items()}

    folders = [OUT / "trim/spec/trim" / f"{TYPICAL}_sample_{seed}" for seed in seeds]
    present = [folder for folder in folders if folder.is_dir()]
    if len(present) == SAMPLES:
        netlist = netlist_of("trim", present)
    elif not present:
        netlists = sorted({values[row, f"{TYPICAL} sample {seed}"][1] for row in rows.values() for seed in seeds})
        netlist = f"values.csv alone (netlist column: {', '.join(netlists)})"
    else:
        fail(f"build/datasheet/trim holds {len(present)} of {SAMPLES} run folders")
    return dict(seeds=seeds, netlist=netlist, **table)


# plots

def new_figure(rows):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE, dpi=DPI)
    return figure, axes


def finish(figure, footer, name):
    figure.text(0.01, 0.01, footer, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        fail(f"{path.relative_to(ROOT)} is {size / 1e3:.0f} kB, above {LARGEST_PNG / 1e3:.0f} kB")
    print(f"{path.relative_to(ROOT)}: {size / 1e3:.1f} kB")


def plot_allpass(ac):
    figure, (magnitude, phase) = new_figure(2)
    for corner, run in ac["corners"].items():
        data, color = run["data"], COLORS[corner]
        band = (data["frequency"] >= 1e3) & (data["frequency"] <= 10e6)
        frequency = data["frequency"][band]
        label = f"{corner}, f0 {run['f0'] / 1e3:.1f} kHz, -90 deg {run['f90_err']:+.2f} % from f0"
        magnitude.semilogx(frequency, data["magdb"][band], color=color, label=label)
        phase.semilogx(frequency, data["phase"][band], color=color)
        phase.semilogx(frequency, data["ideal_deg"][band], color=color, linestyle="--", linewidth=0.8)
        for axis in (magnitude, phase):
            axis.axvline(run["f0"], color=color, linestyle=":", linewidth=1)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-90, color="0.3", linewidth=0.8)
    phase.plot([], [], color="0.4", linestyle="--", linewidth=0.8, label="ideal all-pass, own R and C")
    phase.plot([], [], color="0.4", linestyle=":", label="f0 = 1/(2 pi R C)")
    magnitude.set_ylabel("|iout/iin| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.yaxis.set_major_locator(MultipleLocator(45))
    phase.set_xlim(1e3, 10e6)
    magnitude.set_title("All-pass section into a second section, iout/iin", fontsize=10)
    magnitude.legend(fontsize=7, loc="lower left")
    phase.legend(fontsize=7, loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    finish(figure, f"doc/plots.py, signoff sim ac at {', '.join(CORNERS)}, {ac['netlist']}", "datasheet_allpass.png")


def plot_loop(loop):
    data = loop["data"]
    frequency, gain, phase = data["frequency"], data["loopdb"], data["loopph"]
    crossover, flip = loop["crossover"], loop["flip"]
    figure, (magnitude, angle) = new_figure(2)

    magnitude.semilogx(frequency, gain, color="tab:blue")
    magnitude.axhline(0, color="0.3", linewidth=0.8)
    magnitude.plot([crossover], [0], "o", color="tab:red", label=f"crossover {crossover / 1e6:.1f} MHz")
    magnitude.plot([flip], [np.interp(flip, frequency, gain)], "s", color="tab:purple",
                   label=f"gain margin {loop['gain_margin']:.1f} dB")
    angle.semilogx(frequency, phase, color="tab:blue")
    angle.axhline(-180, color="0.3", linewidth=0.8)
    angle.plot([crossover], [np.interp(crossover, frequency, phase)], "o", color="tab:red",
               label=f"phase margin {loop['phase_margin']:.1f} deg")
    angle.plot([flip], [-180], "s", color="tab:purple", label=f"-180 deg at {flip / 1e6:.1f} MHz")
    for axis in (magnitude, angle):
        axis.axvline(crossover, color="tab:red", linestyle=":", linewidth=0.8)
        axis.axvline(flip, color="tab:purple", linestyle=":", linewidth=0.8)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7, loc="lower left")
    margins = ", ".join(f"{corner} {margin:.1f}" for corner, margin in loop["margins"].items())
    angle.text(0.99, 0.95, f"phase margins (deg): {margins}", transform=angle.transAxes, ha="right", va="top",
               fontsize=7)
    magnitude.set_title(f"Loop gain at {loop['corner']}, the smallest phase margin of the three corners",
                        fontsize=10)
    magnitude.set_ylabel("loop gain (dB)")
    angle.set_ylabel("phase (deg)")
    angle.set_xlabel("frequency (Hz)")
    angle.yaxis.set_major_locator(MultipleLocator(90))
    angle.set_xlim(frequency[0], frequency[-1])
    finish(figure, f"doc/plots.py, signoff sim loop at {', '.join(CORNERS)}, "
                   f"drawn at {loop['corner']}, {loop['netlist']}", "datasheet_loop.png")


def plot_square(tran):
    data = tran["data"]
    shown = data["time"] >= tran["first_edge"] - 0.5e-6
    time_us = data["time"][shown] * 1e6
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(time_us, data["iin"][shown] * 1e6, color="0.7", linewidth=0.8, label="iin")
    axis.plot(time_us, data["iref"][shown] * 1e6, color="black", linestyle="--", linewidth=1,
              label="ideal all-pass, own R and C")
    axis.plot(time_us, data["iout"][shown] * 1e6, color="tab:blue", linewidth=1, label="iout")
    axis.set_xlim(time_us[0], time_us[-1])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("current (uA)")
    axis.set_title(f"Square-wave part of the transient at {TYPICAL}, {tran['pkpk'] * 1e6:.0f} uA pk-pk", fontsize=10)
    axis.text(0.99, 0.03, f"largest error from 100 ns after each edge {tran['err_square_pct']:.2f} % of pk-pk "
                          f"(whole run {tran['err_pct']:.2f} %), overshoot {tran['overshoot_pct']:.0f} %",
              transform=axis.transAxes, ha="right", fontsize=8)
    axis.margins(y=0.2)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right", ncol=3)
    finish(figure, f"doc/plots.py, signoff sim tran at {TYPICAL}, {tran['netlist']}", "datasheet_square.png")


def plot_offset(trim, limits):
    seeds = trim["seeds"]
    figure, (raw, trimmed) = new_figure(2)
    raw.bar(seeds, 2 * trim["range"], bottom=-trim["range"], width=0.6, color="tab:green", alpha=0.2,
            label="trim range, codes -31 to +31")
    for sign in (1, -1):
        raw.axhline(sign * limits["trim_range"], color="tab:green", linestyle="--", linewidth=0.8,
                    label=f"least trim range {limits['trim_range']:.0f} nA" if sign > 0 else None)
    raw.plot(seeds, trim["raw"], "o", color="tab:blue", markersize=4, label="offset at code 0")
    raw.axhline(0, color="0.5", linewidth=0.6)
    raw.set_ylabel("raw offset (nA)")
    raw.legend(fontsize=7, loc="lower left", ncol=3)
    raw.set_ylim(-1.35 * trim["range"].max(), 1.15 * trim["range"].max())

    trimmed.bar(seeds, trim["trimmed"], width=0.6, color="tab:blue")
    trimmed.axhline(limits["offset_trimmed"], color="tab:red", linewidth=1,
                    label=f"limit {limits['offset_trimmed']:.0f} nA")
    trimmed.set_ylim(0, 1.25 * max(limits["offset_trimmed"], trim["trimmed"].max()))
    trimmed.set_ylabel("|trimmed offset| (nA)")
    trimmed.set_xlabel("mismatch seed")
    trimmed.legend(fontsize=7, loc="upper left")
    trimmed.set_xticks(seeds)
    trimmed.tick_params(axis="x", labelsize=7)
    for axis in (raw, trimmed):
        axis.grid(True, axis="y", linewidth=0.3)
    raw.set_title(f"Output offset before and after trim, {SAMPLES} seeds at {TYPICAL}", fontsize=10)
    finish(figure, f"doc/plots.py, signoff sim trim, {SAMPLES} samples at {TYPICAL}, {trim['netlist']}",
           "datasheet_offset.png")


def spec_limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    try:
        return {"offset_trimmed": float(rows["offset_trimmed"]["max"]), "trim_range": float(rows["trim_range"]["min"])}
    except KeyError as missing:
        fail(f"{LIMITS.relative_to(ROOT)} lacks {missing} for offset_trimmed or trim_range")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--reuse", nargs="*", choices=list(BENCHES), metavar="BENCH",
                        help="plot from existing build/datasheet runs of these benches (all when none is named)")
    arguments = parser.parse_args()
    reused = set(BENCHES) if arguments.reuse == [] else set(arguments.reuse or [])

    started = time.monotonic()
    OUT.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        if bench in reused:
            judge_saved_output(bench)
        else:
            simulate(bench, arguments.jobs)

    # every run is read and checked before any plot is drawn
    limits = spec_limits()
    ac, loop, tran, trim = load_ac(), load_loop(), load_tran(), load_trim()
    plot_allpass(ac)
    plot_loop(loop)
    plot_square(tran)
    plot_offset(trim, limits)
    print(f"done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
