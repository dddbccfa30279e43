#!/usr/bin/env python3
# Output ripple from supply ripple

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "measure"))

import waves  # noqa: E402

SCRIPT = "supply"
RIPPLE_TOLERANCE = 0.05
SETTLE_TOLERANCE = 0.02
SETTLE_FLOOR = 1e-7
WINDOW_KEYS = ("frequency", "first", "lag", "periods")


def read_windows(path):
    """Ripple frequency and windows, as 'name = number' lines that the deck wrote."""
    if not os.path.isfile(path):
        raise waves.MeasureError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                if not equals:
                    raise ValueError("no '='")
                values[name.strip()] = float(value)
            except ValueError as error:
                raise waves.MeasureError(f"{path} line {number} is not 'name = number' ({error})")
    missing = [key for key in WINDOW_KEYS if key not in values]
    if missing:
        raise waves.MeasureError(f"{path} gives no {', '.join(missing)}")
    if not (values["frequency"] > 0 and values["periods"] >= 1 and values["lag"] > 0):
        raise waves.MeasureError(f"{path} gives no positive frequency, lag and period count")
    return values


def ripples(record, frequency, start, periods):
    """Amplitudes at the ripple frequency of the supply, output common mode and differential output."""
    time = record["time"]
    stop = start + periods / frequency
    common = (record["outp"] + record["outn"]) / 2
    differential = record["outp"] - record["outn"]
    supply = waves.tone(time, record["vsupply"], frequency, start, stop)
    return (supply,
            waves.tone(time, common, frequency, start, stop, waves.MIN_OUTPUT_AMPLITUDE),
            waves.tone(time, differential, frequency, start, stop, waves.MIN_OUTPUT_AMPLITUDE))


def settled(early, late, tolerance=SETTLE_TOLERANCE, floor=SETTLE_FLOOR):
    """Two windows' amplitudes agree within the tolerance, or both lie below the floor in volts."""
    return abs(late - early) <= max(tolerance * max(early, late), floor)


def rejection_db(supply, output):
    return 20.0 * math.log10(supply / output)


def main():
    parser = argparse.ArgumentParser(description="output ripple from supply ripple, from time vsupply outp outn")
    parser.add_argument("file")
    parser.add_argument("--ripple", type=float, required=True, help="supply ripple amplitude that the deck applies, in V")
    parser.add_argument("--windows", default="supply_windows.txt", help="file of the deck's ripple windows")
    arguments = parser.parse_args()

    def measure():
        windows = read_windows(waves.resolve(arguments.windows))
        frequency, periods = windows["frequency"], int(windows["periods"])
        path = waves.resolve(arguments.file)
        waves.progress(SCRIPT, f"reading {path}, ripple at {frequency:.4g} Hz")
        record = waves.load(path, ("vsupply", "outp", "outn"))

        # Measure two windows
        first = ripples(record, frequency, windows["first"], periods)
        second = ripples(record, frequency, windows["first"] + windows["lag"], periods)
        for label, (supply, common, differential) in (("first", first), ("second", second)):
            waves.progress(SCRIPT, f"{label} window: supply {supply * 1e3:.3f} mV, common mode "
                                   f"{common * 1e3:.4f} mV, differential {differential * 1e6:.4f} uV")

        # Check the applied ripple and the settling
        supply, common, differential = second
        if abs(supply - arguments.ripple) > RIPPLE_TOLERANCE * arguments.ripple:
            raise waves.MeasureError(f"the supply carries {supply * 1e3:.3f} mV, not {arguments.ripple * 1e3:.3f} mV")
        for name, early, late in (("common mode", first[1], common), ("differential", first[2], differential)):
            if not settled(early, late):
                raise waves.MeasureError(f"the {name} ripple moved from {early:.4g} V to {late:.4g} V "
                                         f"between the windows")

        return [("supply_mv", supply * 1e3), ("cm_mv", common * 1e3), ("diff_mv", differential * 1e3),
                ("diff_uv", differential * 1e6), ("cm_rejection_db", rejection_db(supply, common)),
                ("diff_rejection_db", rejection_db(supply, differential))]

    waves.run(SCRIPT, measure)


if __name__ == "__main__":
    main()
