#!/usr/bin/env python3
# Datasheet curves

import argparse
import re
import csv
import math
import os
import shlex
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "bench", "datasheet"))

import waves  # noqa: E402
from gain import conversion_gain  # noqa: E402
from model.picquad import ModelError, intercept  # noqa: E402
from p1db import compression_point  # noqa: E402
from phase import fit_cosine  # noqa: E402

SCRIPT = "datasheet_plots"
MAX_BYTES = 100_000
SIZE = (5.2, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def progress(message):
    print(f"{SCRIPT}: {message}", file=sys.stderr, flush=True)


def run_name(folder, commit):
    """Name a run folder CONFIG/spec/BENCH/CORNER by its configuration, bench, corner and commit."""
    parts = os.path.normpath(os.path.abspath(folder)).split(os.sep)
    if "spec" not in parts[:-2] or not commit:
        raise PlotError(f"{folder} is not a run folder CONFIG/spec/BENCH/CORNER, or no commit was named")
    at = len(parts) - 1 - parts[::-1].index("spec")
    if at < 1 or at + 2 >= len(parts):
        raise PlotError(f"{folder} is not a run folder CONFIG/spec/BENCH/CORNER")
    return f"{parts[at - 1]} configuration, {parts[at + 1]} bench at {parts[at + 2]}, commit {commit}"


def label(folder):
    """The run folder as the project names it."""
    path = os.path.relpath(os.path.abspath(folder), ROOT)
    return path if not path.startswith("..") else os.path.abspath(folder)


def corner(folder):
    """The corner of a run folder, which signoff names after it."""
    return os.path.basename(os.path.normpath(folder))


def netlist_source(folder):
    """Extracted core or schematic, from the netlist that the run simulated."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing, so the run's netlist is unknown")
    with open(path) as handle:
        text = handle.read()
    return "extracted core" if "extracted by" in text else "schematic"


def read_csv(path, columns):
    """Columns of a small CSV file with a header line, as float arrays."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = [line for line in csv.reader(handle) if line]
    if not lines or lines[0] != list(columns):
        raise PlotError(f"{path} does not start with the header {','.join(columns)}")
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two rows")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise PlotError(f"{path} holds a cell that is not a number ({error})")
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise PlotError(f"{path} has rows of the wrong length")
    if not np.isfinite(data).all():
        raise PlotError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(columns)}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size >= MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, not under {MAX_BYTES}")
    progress(f"wrote {path} ({size // 1000} kB)")


# Compression

def p1db_command(folder):
    """The p1db script's arguments as the run's post command gave them."""
    path = os.path.join(folder, "post.log.cmd")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        words = shlex.split(handle.read().replace("'", " "))
    if "measure/p1db.py" not in words:
        raise PlotError(f"{path} does not run measure/p1db.py")
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--rf", type=float, required=True)
    parser.add_argument("--if", dest="intermediate", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--segments", type=float, nargs=3, required=True)
    try:
        arguments, _ = parser.parse_known_args(words[words.index("measure/p1db.py") + 1:])
    except SystemExit:
        raise PlotError(f"{path} gives no --rf, --if, --periods and --segments")
    return arguments


def p1db_levels(folder):
    """(input dBm, output dBm) of each drive level of a p1db run."""
    arguments = p1db_command(folder)
    record = os.path.join(folder, "p1db.dat")
    first, length, count = arguments.segments
    window = arguments.periods / arguments.intermediate
    levels = []
    for index in range(int(count)):
        start = first + (index + 1) * length - window
        _, vin, vout = conversion_gain(record, arguments.rf, arguments.intermediate, arguments.periods, start)
        levels.append((waves.dbm(vin), waves.dbm(vout)))
    return levels


def plot_p1db(folder, out, name):
    progress(f"compression from {label(folder)}")
    source = netlist_source(folder)
    levels = p1db_levels(folder)
    inputs = np.array([level for level, _ in levels])
    outputs = np.array([output for _, output in levels])
    p1db, small_signal, compressed = compression_point([(level, output - level) for level, output in levels])
    if not compressed:
        raise PlotError(f"the gain never fell 1 dB in {label(folder)}")
    output_at = float(np.interp(p1db, inputs, outputs))
    progress(f"P1dB {p1db:.2f} dBm in, {output_at:.2f} dBm out, small-signal gain {small_signal:.2f} dB")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(inputs, outputs, "o-", color="C0", markersize=4, label="output at 100 MHz")
    axes.plot(inputs, inputs + small_signal, "--", color="0.5", label=f"{small_signal:.2f} dB gain")
    axes.plot([p1db], [output_at], "s", color="C3", markersize=7, label=f"input P1dB {p1db:.1f} dBm")
    axes.set_xlabel("RF input at 3.1 GHz (dBm, 100 ohm differential)")
    axes.set_ylabel("IF output (dBm, 100 ohm)")
    axes.set_title(f"Output fundamental at {corner(folder)}, {source}\n{name}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out)
    return p1db


# Phase

def plot_phase(folder, out, name):
    progress(f"phase from {label(folder)}")
    source = netlist_source(folder)
    data = read_csv(os.path.join(folder, "phase.csv"), ("phase_deg", "dc_mv"))
    phases, values = data["phase_deg"], data["dc_mv"]
    if len(phases) < 3 or not (np.diff(phases) > 0).all():
        raise PlotError(f"{label(folder)}: the phases must rise, three or more")
    offset, amplitude, peak = fit_cosine(phases, values)
    progress(f"fit: offset {offset:.2f} mV, amplitude {amplitude:.2f} mV, largest at {peak:.1f} degrees")

    figure, axes = plt.subplots(figsize=SIZE)
    fine = np.linspace(0, 360, 361)
    axes.plot(fine, offset + amplitude * np.cos(np.radians(fine - peak)), "-", color="0.6",
              label=f"cosine fit, largest at {peak:.1f} deg")
    axes.plot(phases, values, "o", color="C0", markersize=5, label="settled output")
    axes.axhline(0, color="k", linewidth=0.6)
    axes.set_xlim(0, 360)
    axes.set_xticks(range(0, 361, 60))
    axes.set_xlabel("RF phase ahead of the LO at the pins (degrees)")
    axes.set_ylabel("Zero-IF output OUTP - OUTN (mV)")
    axes.set_title(f"Zero-IF output at {corner(folder)}, RF and LO at 3.0 GHz, RF at -24 dBm, {source}\n"
                   f"{name}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out)
    return peak


# Two tones

def plot_two_tone(folder, out, name, transistors=None, transistors_name=None):
    progress(f"two tones from {label(folder)}")
    data = read_csv(os.path.join(folder, "model_two_tone.csv"),
                    ("level_dbm", "fundamental_dbm", "lower_dbm", "upper_dbm"))
    levels = data["level_dbm"]
    if not (np.diff(levels) > 0).all():
        raise PlotError(f"{label(folder)}: the levels do not rise")
    try:
        found = {name: intercept(levels, data["fundamental_dbm"], data[name]) for name in ("lower_dbm", "upper_dbm")}
    except ModelError as error:
        raise PlotError(f"{label(folder)}: {error}")
    worst = min(found, key=lambda name: found[name][0])
    iip3, bend = found[worst]
    usable = levels <= bend - 10.0
    gain = float(np.mean(data["fundamental_dbm"][usable] - levels[usable]))
    progress(f"IIP3 {iip3:.2f} dBm from the {worst.split('_')[0]} product, gain {gain:.2f} dB")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, data["fundamental_dbm"], "-", color="C0", label="fundamental, 100 MHz")
    axes.plot(levels, data["lower_dbm"], "-", color="C1", label="third order, 90 MHz")
    axes.plot(levels, data["upper_dbm"], "-", color="C2", label="third order, 120 MHz")
    reach = np.array([levels[0], iip3 + 3])
    third = float(np.mean(data[worst][usable] - 3 * levels[usable]))
    axes.plot(reach, reach + gain, ":", color="C0")
    axes.plot(reach, 3 * reach + third, ":", color="C1" if worst == "lower_dbm" else "C2")
    axes.plot([iip3], [iip3 + gain], "s", color="C3", markersize=7, label=f"IIP3 {iip3:.1f} dBm")
    if transistors:
        points = transistor_products(transistors)
        for key, color, text in (("if100", "C0", "100 MHz"), ("im90", "C1", "90 MHz"), ("im120", "C2", "120 MHz")):
            axes.plot(points["tone"], points[key], "o", color=color, markersize=6, markerfacecolor="none",
                      label=f"transistors, {text}")
    floor = min(data["fundamental_dbm"].min(), -120)
    axes.set_ylim(floor, iip3 + gain + 10)
    axes.set_xlabel("Each tone at the input (dBm, 100 ohm differential)")
    axes.set_ylabel("IF output (dBm, 100 ohm)")
    title = f"Two tones at 3.1 and 3.11 GHz at {corner(folder)}: model, {name}"
    if transistors:
        title += f"\ntransistors (circles), {transistors_name}"
    axes.set_title(title, fontsize=7)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out)
    return iip3


def transistor_products(folder):
    """Per-window tone levels and IF products that a two-tone transistor run printed in its log."""
    # The two_tone bench is a command, whose log signoff names command.log
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        found = dict((match.group(1), match.group(2)) for match in
                     re.finditer(r"^window(\d+_(?:tone|if100|im90|im120))_dbm = (\S+)$", handle.read(), re.M))
    windows = sorted({int(key.split("_")[0]) for key in found})
    if len(windows) < 2:
        raise PlotError(f"{path} holds fewer than two windows of two-tone products")
    points = {}
    try:
        for key in ("tone", "if100", "im90", "im120"):
            points[key] = np.array([float(found[f"{window}_{key}"]) for window in windows])
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path} lacks or garbles a two-tone product ({error})")
    if not all(np.isfinite(values).all() for values in points.values()):
        raise PlotError(f"{path} holds a product that is not finite")
    return points


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from named run folders")
    parser.add_argument("--p1db", metavar="FOLDER", help="a p1db run folder, holding p1db.dat and post.log.cmd")
    parser.add_argument("--phase", metavar="FOLDER", help="a phase run folder, holding phase.csv")
    parser.add_argument("--two-tone", metavar="FOLDER", help="a model run folder, holding model_two_tone.csv")
    parser.add_argument("--two-tone-transistors", metavar="FOLDER",
                        help="a two_tone run folder, whose log holds the transistors' products")
    parser.add_argument("--commit", required=True, help="the commit that the runs were made from")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img"), help="folder for the PNGs")
    arguments = parser.parse_args()

    jobs = [(folder, plot, name) for folder, plot, name in (
        (arguments.p1db, plot_p1db, "p1db.png"),
        (arguments.phase, plot_phase, "phase.png"),
        (arguments.two_tone, plot_two_tone, "two_tone.png")) if folder]
    if not jobs:
        progress("error: name at least one run folder")
        sys.exit(1)
    try:
        if not os.path.isdir(arguments.out):
            raise PlotError(f"{arguments.out} is not a folder")
        for folder, plot, name in jobs:
            if not os.path.isdir(folder):
                raise PlotError(f"{folder} is not a folder")
            extra = {}
            if plot is plot_two_tone and arguments.two_tone_transistors:
                extra = {"transistors": arguments.two_tone_transistors,
                         "transistors_name": run_name(arguments.two_tone_transistors, arguments.commit)}
            plot(folder, os.path.join(arguments.out, name), run_name(folder, arguments.commit), **extra)
    except (PlotError, waves.MeasureError) as error:
        progress(f"error: {error}")
        sys.exit(1)
    progress(f"drew {len(jobs)} plots")


if __name__ == "__main__":
    main()
