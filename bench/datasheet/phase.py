#!/usr/bin/env python3
# Zero-IF output against phase

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "measure"))

import waves  # noqa: E402

SCRIPT = "phase"
SETTLE_TOLERANCE = 1e-3


def step_averages(time, values, first, step, window, count, tolerance=SETTLE_TOLERANCE):
    """Average of each phase step's window, after checking that it has settled.

    Window k runs from first + k step for window seconds. Its two halves
    must agree within the tolerance, in volts.
    """
    if count < 1 or not step >= window > 0:
        raise waves.MeasureError(f"{count} windows of {window:.4g} s every {step:.4g} s do not fit")
    averages = []
    for index in range(count):
        start = first + index * step
        middle = start + window / 2
        early = waves.average(time, values, start, middle)
        late = waves.average(time, values, middle, start + window)
        if abs(late - early) > tolerance:
            raise waves.MeasureError(f"step {index} moved {1e3 * (late - early):+.3f} mV across its window "
                                     f"from {start:.4g} s, more than {1e3 * tolerance:.3f} mV")
        averages.append(waves.average(time, values, start, start + window))
    return averages


def fit_cosine(phases_deg, values):
    """Fit values = offset + amplitude cos(phase - peak); return (offset, amplitude, peak in degrees)."""
    phases = np.radians(np.asarray(phases_deg, dtype=float))
    values = np.asarray(values, dtype=float)
    if len(phases) != len(values) or len(set(np.round(np.degrees(phases), 6) % 360)) < 3:
        raise waves.MeasureError("the fit needs three or more distinct phases, each with one value")
    basis = np.column_stack([np.ones_like(phases), np.cos(phases), np.sin(phases)])
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(offset), float(math.hypot(cosine, sine)), float(math.degrees(math.atan2(sine, cosine)))


def write_table(path, phases_deg, values):
    with open(path, "w") as handle:
        handle.write("phase_deg,dc_mv\n")
        for phase, value in zip(phases_deg, values):
            handle.write(f"{phase:g},{1e3 * value:.6g}\n")


def main():
    parser = argparse.ArgumentParser(description="zero-IF output at each RF-to-LO phase, from time vout")
    parser.add_argument("file")
    parser.add_argument("--first", type=float, required=True, help="start of the first window in s")
    parser.add_argument("--step", type=float, required=True, help="time between phase steps in s")
    parser.add_argument("--window", type=float, required=True, help="averaging window in s")
    parser.add_argument("--count", type=int, required=True, help="number of phase steps")
    parser.add_argument("--phase-step", type=float, required=True, help="phase step in degrees")
    parser.add_argument("--table", default="phase.csv", help="data file written beside the record")
    arguments = parser.parse_args()

    def measure():
        path = waves.resolve(arguments.file)
        waves.progress(SCRIPT, f"reading {path}")
        record = waves.load(path, ("vout",))
        averages = step_averages(record["time"], record["vout"], arguments.first, arguments.step,
                                 arguments.window, arguments.count)
        phases = [index * arguments.phase_step for index in range(arguments.count)]
        for phase, value in zip(phases, averages):
            waves.progress(SCRIPT, f"{phase:g} degrees: {1e3 * value:.2f} mV")

        # Fit the cosine
        offset, amplitude, peak = fit_cosine(phases, averages)
        waves.progress(SCRIPT, f"fit: offset {1e3 * offset:.2f} mV, amplitude {1e3 * amplitude:.2f} mV, "
                               f"largest at {peak:.1f} degrees")

        # Write the data file
        table = waves.resolve(arguments.table)
        write_table(table, phases, averages)
        waves.progress(SCRIPT, f"wrote {table}")

        figures = [(f"dc_{phase:g}_mv", 1e3 * value) for phase, value in zip(phases, averages)]
        figures += [("offset_mv", 1e3 * offset), ("amplitude_mv", 1e3 * amplitude), ("peak_deg", peak)]
        return figures

    waves.run(SCRIPT, measure)


if __name__ == "__main__":
    main()
