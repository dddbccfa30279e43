#!/usr/bin/env python3
# Gain range change

import argparse

import gain
import waves

SCRIPT = "range"


def range_figures(path, rf, intermediate, periods, rise, fall, windows):
    """Return the figures of one range-change record.

    windows are the starts of the first range's window before GSEL rises,
    the second range's before it falls, and the first range's at the end.
    """
    first, second, again = windows
    if not first + periods / intermediate <= rise < second < second + periods / intermediate <= fall < again:
        raise waves.MeasureError("the windows and the GSEL edges are out of order")
    low = gain.conversion_gain(path, rf, intermediate, periods, first)[0]
    up, high = gain.settling(path, rf, intermediate, periods, rise, second)
    down, low_again = gain.settling(path, rf, intermediate, periods, fall, again)
    return [("gain_low_db", low), ("gain_high_db", high), ("gain_step_db", high - low),
            ("gain_low_again_db", low_again), ("range_up_ns", up * 1e9), ("range_down_ns", down * 1e9)]


def main():
    parser = argparse.ArgumentParser(description="both ranges' gains and the settling after each GSEL change")
    parser.add_argument("file")
    parser.add_argument("--rf", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--if", dest="intermediate", type=float, required=True, help="output frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole IF periods in each window")
    parser.add_argument("--rise", type=float, required=True, help="GSEL rise in s")
    parser.add_argument("--fall", type=float, required=True, help="GSEL fall in s")
    parser.add_argument("--windows", type=float, nargs=3, required=True, metavar=("LOW", "HIGH", "LOW_AGAIN"),
                        help="window starts in s")
    arguments = parser.parse_args()

    def measure():
        path = waves.resolve(arguments.file)
        waves.progress(SCRIPT, f"reading {path}")
        figures = range_figures(path, arguments.rf, arguments.intermediate, arguments.periods,
                                arguments.rise, arguments.fall, arguments.windows)
        values = dict(figures)
        waves.progress(SCRIPT, f"first range {values['gain_low_db']:.2f} dB, second {values['gain_high_db']:.2f} dB, "
                               f"first again {values['gain_low_again_db']:.2f} dB")
        waves.progress(SCRIPT, f"settled within {gain.STARTUP_TOLERANCE_DB} dB {values['range_up_ns']:.0f} ns "
                               f"after GSEL rose and {values['range_down_ns']:.0f} ns after it fell")
        return figures

    waves.run(SCRIPT, measure)


if __name__ == "__main__":
    main()
