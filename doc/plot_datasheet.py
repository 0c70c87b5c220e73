#!/usr/bin/env python3
"""Generates the datasheet plots doc/transfer.png, settling.png, noise.png and gain_temperature.png from signoff sim runs."""

import argparse
import io
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model import measure  # noqa: E402

DOC = os.path.join(ROOT, "doc")
BENCHES = ("linearity", "settling", "noise")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
TOLERANCE = 1e-3
EXTRACTED = ("Whole-circuit simulation with amux_array, amux_tia and amux_bias extracted from their "
             "layouts, the level shifters on their schematics.")
SIZE = (8, 5)
DPI = 100

HEADER = re.compile(r"\*\s*run at (?P<process>\w+), (?P<vdd>[-\d.eE+]+) V, (?P<temp>[-\d.eE+]+) C\b")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")
SWEEP = re.compile(r"^.+?(?:_[A-Za-z]\w*?_-?[\d.]+(?:e[-+]?\d+)?)+$")


class DatasheetError(Exception):
    pass


class Run:
    """One run folder of signoff sim: spec/BENCH/LABEL with its deck, log and data."""

    def __init__(self, folder):
        self.folder = os.path.normpath(folder)
        self.label = os.path.basename(self.folder)
        self.bench = os.path.basename(os.path.dirname(self.folder))
        self.swept = bool(SWEEP.match(self.label))

        deck = self.path("run.sp")
        with open(deck) as handle:
            first = handle.readline().strip()
            text = first + handle.read()
        header = HEADER.match(first)
        if not header:
            raise DatasheetError(f"{deck}: first line is not a signoff run header ({first!r})")
        self.process = header["process"]
        self.vdd = float(header["vdd"])
        self.temp = float(header["temp"])
        self.conditions = first.lstrip("* ").removeprefix("run at ")
        self.point = f"{self.process}, {self.vdd:g} V, {self.temp:g} C"
        if ".subckt anode_mux" not in text:
            raise DatasheetError(f"{deck}: not a whole-circuit deck (no anode_mux)")

        # the claim on every footer rests on this line of the cells signoff wrote
        cells = self.path("cells.spice")
        with open(cells) as handle:
            lines = handle.readlines()
        for block in ("amux_array", "amux_tia", "amux_bias"):
            if not any(line.startswith(f"* {block}, extracted") for line in lines):
                raise DatasheetError(f"{cells}: {block} was not extracted in this run")

    def path(self, name):
        path = os.path.join(self.folder, name)
        if not os.path.isfile(path):
            raise DatasheetError(f"{self.bench} run {self.label}: {name} is missing from {self.folder}")
        return path

    def table(self, name, columns):
        data = measure.read_table(self.path(name))
        missing = [column for column in columns if column not in data]
        if missing:
            raise DatasheetError(f"{self.path(name)}: no column {', '.join(missing)}")
        return data

    def figures(self, log):
        values = {}
        with open(self.path(log)) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    values[match[1]] = float(match[2])
        return values

    def figure(self, log, name):
        values = self.figures(log)
        if name not in values:
            raise DatasheetError(f"{self.path(log)}: the bench printed no {name}")
        return values[name]


def find_runs(folders):
    runs = {}
    for top in folders:
        if not os.path.isdir(top):
            raise DatasheetError(f"{top}: no such folder")
        for folder, _, files in os.walk(top):
            bench = os.path.dirname(os.path.normpath(folder))
            if "run.sp" not in files or os.path.basename(bench) not in BENCHES \
                    or os.path.basename(os.path.dirname(bench)) != "spec":
                continue
            run = Run(folder)
            key = (run.bench, run.label)
            if key in runs:
                raise DatasheetError(f"two {run.bench} runs {run.label}: {runs[key].folder} and {run.folder}")
            runs[key] = run
    if not runs:
        raise DatasheetError(f"no signoff sim run folders under {', '.join(folders)}")
    return runs


def one(runs, bench, label):
    if (bench, label) not in runs:
        raise DatasheetError(f"no {bench} run {label} among the folders given")
    return runs[bench, label]


def where(runs):
    folders = set()
    for run in runs:
        folder = os.path.relpath(os.path.dirname(run.folder))
        folders.add(os.path.dirname(run.folder) if folder.startswith("..") else folder)
    folders = sorted(folders)
    return ", ".join(folders)


def note():
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plot_datasheet.py")
    return info


def footer(figure, runs, *notes):
    bench = runs[0].bench
    if len(runs) == 1:
        made = f"{bench} bench, run {runs[0].label} at {runs[0].conditions}"
    else:
        made = f"{bench} bench, runs {', '.join(run.label for run in runs)}"
    lines = [made, f"in {where(runs)}", *notes, EXTRACTED, "Generated by doc/plot_datasheet.py."]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.02 + 0.019 * len(lines), 1, 1))


def save(figure, name):
    path = os.path.join(DOC, name)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # an adaptive palette keeps each picture near a third of its full-colour size
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    picture.save(path, optimize=True, pnginfo=note())
    print(f"wrote {os.path.relpath(path)}")


def line_fit(run):
    data = run.table("linearity.txt", ["v-sweep", "vout"])
    vin, vout = data["v-sweep"], data["vout"]
    if vin.min() > -0.2 + 1e-9 or vin.max() < 0.2 - 1e-9:
        raise DatasheetError(f"{run.path('linearity.txt')}: the sweep does not cover -200 to +200 mV")
    gain, _ = measure.fit_line(vin, vout)
    return vin, vout, gain, measure.deviation_pct(vin, vout)


def corner_runs(runs):
    found = [runs["linearity", corner] for corner in CORNERS if ("linearity", corner) in runs]
    if not found or found[0].label != "tt":
        raise DatasheetError("no linearity run tt among the folders given")
    return found


# transfer curve and its deviation from the line
def plot_transfer(runs):
    chosen = corner_runs(runs)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[3, 2])
    for run in chosen:
        vin, vout, gain, deviation = line_fit(run)
        colour = COLOURS[run.label]
        peak = np.max(np.abs(deviation))
        top.plot(vin * 1e3, vout, color=colour, label=f"{run.label}: {gain:.3f} V/V, peak deviation {peak:.3f}% FS")
        bottom.plot(vin * 1e3, deviation, color=colour)

    top.set_ylabel("OUTP - OUTN (V)")
    top.set_title("Channel 3 transfer curve")
    top.legend(fontsize=8, loc="upper left")
    bottom.set_xlabel("INP3 - INN3 (mV)")
    bottom.set_ylabel("deviation (% FS)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    bottom.set_xlim(-200, 200)

    footer(figure, chosen, "Deviation from the least-squares line in % of the fitted output span.")
    return figure, "transfer.png"


# both full-scale steps of the settling bench, aligned on the new enable edge
def plot_settling(runs):
    run = one(runs, "settling", "tt")
    data = run.table("settling.txt", ["time", "vout", "en0", "en1"])
    t, vout, en0, en1 = data["time"], data["vout"], data["en0"], data["en1"]
    printed = run.figures("post.log")
    for name in ("settle_ns", "settle_rise_ns", "settle_fall_ns"):
        if name not in printed:
            raise DatasheetError(f"{run.path('post.log')}: the bench printed no {name}")

    # the same edges and end points as benches/settling_post.py
    _, first_off, up_edge, second_off, down_edge, down_off = measure.settling_bench_edges(t, en0, en1, 0.5 * run.vdd)
    steps = [
        ("channel 0 to 1, rising", up_edge, first_off - 1e-9, second_off - 10e-9, printed["settle_rise_ns"], "tab:blue"),
        ("channel 1 to 0, falling", down_edge, second_off - 1e-9, down_off - 10e-9, printed["settle_fall_ns"], "tab:red"),
    ]

    start, stop = -60e-9, 400e-9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for name, edge, initial_time, final_time, settle_ns, colour in steps:
        initial = float(np.interp(initial_time, t, vout))
        final = float(np.interp(final_time, t, vout))
        window = (t >= edge + start) & (t <= edge + stop)
        since = (t[window] - edge) * 1e9
        error = (vout[window] - final) / abs(final - initial) * 100
        top.plot(since, vout[window], color=colour, label=name)
        bottom.plot(since, error, color=colour, label=f"{name}, {settle_ns:.1f} ns")
        bottom.axvline(settle_ns, color=colour, linestyle=":", linewidth=1)

    band = TOLERANCE * 100
    bottom.axhspan(-band, band, color="tab:green", alpha=0.2, label="0.1% band")
    bottom.set_ylim(-5 * band, 5 * band)
    top.axvline(0, color="0.5", linewidth=0.8)
    bottom.axvline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("OUTP - OUTN (V)")
    top.set_title(f"Settling between full-scale channels (settle_ns = {printed['settle_ns']:.1f} ns)")
    top.legend(fontsize=8, loc="center right")
    bottom.set_ylabel("error (% of step)")
    bottom.set_xlabel("time from the new channel's enable edge at the cell (ns)")
    bottom.legend(fontsize=7, loc="upper right")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    bottom.set_xlim(start * 1e9, stop * 1e9)

    footer(figure, [run], "Final value at the end of each dwell, sequencer RTL in d_cosim.")
    return figure, "settling.png"


# input-referred density written by benches/noise.sp
def plot_noise(runs):
    run = one(runs, "noise", "tt")
    path = run.path("noise_density.txt")
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 2 or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise DatasheetError(f"{path}: expected two finite columns, frequency and density")
    frequency, density = rows[:, 0], rows[:, 1]
    if frequency.min() > 100 * (1 + 1e-6) or frequency.max() < 10e3 * (1 - 1e-6) or np.any(density <= 0):
        raise DatasheetError(f"{path}: no positive density over 100 Hz to 10 kHz")
    total = run.figure("run.log", "input_uvrms")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, density, color="tab:blue")
    axes.set_xlim(100, 10e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (V/\u221aHz)")
    axes.set_title(f"Input-referred noise of channel 3 ({total:.2f} uVrms from 100 Hz to 10 kHz)")
    axes.grid(which="both", alpha=0.3)

    footer(figure, [run], "Referred from OUTP - OUTN to the input of channel 3.")
    return figure, "noise.png"


# gain over temperature at tt and 3.3 V, with the locked corners as points
def plot_gain_temperature(runs):
    sweep = sorted((run for (bench, _), run in runs.items()
                    if bench == "linearity" and run.swept and run.process == "tt" and run.vdd == 3.3),
                   key=lambda run: run.temp)
    temps = [run.temp for run in sweep]
    if len(set(temps)) < 2 or len(set(temps)) != len(temps):
        raise DatasheetError(f"the linearity runs at tt and 3.3 V need two or more distinct temperatures, found {temps}")
    gains = [line_fit(run)[2] for run in sweep]
    corners = corner_runs(runs)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(temps, gains, color="0.25", marker="o", label="tt, 3.3 V, swept")
    for temp, gain in zip(temps, gains):
        axes.annotate(f"{gain:.3f}", (temp, gain), textcoords="offset points", xytext=(-6, -12), ha="right", fontsize=7)
    for run in corners:
        gain = line_fit(run)[2]
        axes.plot(run.temp, gain, linestyle="none", marker="s", markersize=10, markerfacecolor="none",
                  markeredgewidth=1.8, color=COLOURS[run.label], label=f"{run.label} ({run.point}): {gain:.3f} V/V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("differential gain (V/V)")
    axes.set_title("Differential gain of channel 3 over temperature")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")

    footer(figure, sweep + corners, "Gain is the slope of the least-squares line over -200 to +200 mV.")
    return figure, "gain_temperature.png"


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet curves from signoff sim run folders.")
    parser.add_argument("folders", nargs="+", help="run folders, or folders that hold them (such as build/datasheet)")
    options = parser.parse_args(arguments)
    try:
        runs = find_runs(options.folders)
        pictures = [plot(runs) for plot in (plot_transfer, plot_settling, plot_noise, plot_gain_temperature)]

        # nothing in doc/ changes unless every picture could be drawn
        for figure, name in pictures:
            save(figure, name)
    except (DatasheetError, measure.MeasureError, OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
