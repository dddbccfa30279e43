#!/usr/bin/env python3
# Zero-IF sign test

import argparse
import math

import numpy as np

import waves

SCRIPT = "sign"
LOW_THRESHOLD = 0.2
HIGH_THRESHOLD = 0.8


def decision(time, dec, instant, vdd):
    """Read DEC as a logic level, and refuse one between the thresholds."""
    level = waves.value_at(time, dec, instant)
    if LOW_THRESHOLD * vdd < level < HIGH_THRESHOLD * vdd:
        raise waves.MeasureError(f"DEC is {level:.3f} V at {instant:.4g} s, between the logic thresholds")
    return level > vdd / 2


def rising_crossing(time, values, level, after):
    """First instant after 'after' where values rise through level, interpolated."""
    above = values > level
    rises = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if not len(rises):
        return None
    index = rises[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def decision_time(time, clock, latch_p, latch_n, after, vdd):
    """From the strobe's rising edge to the first latch output through VDD/2.

    The latch outputs are reset low while the strobe is low, so the one that
    rises carries the decision. An output that has not risen by the strobe's
    falling edge is no decision.
    """
    edge = rising_crossing(time, clock, vdd / 2, after)
    if edge is None:
        raise waves.MeasureError(f"no strobe edge after {after:.4g} s")
    start = int(np.searchsorted(time, edge))
    if latch_p[start] > vdd / 2 or latch_n[start] > vdd / 2:
        raise waves.MeasureError(f"a latch output is high at the strobe edge {edge:.4g} s, so it was not reset")
    falling = np.nonzero((clock[start:] < vdd / 2))[0]
    end = time[start + falling[0]] if len(falling) else time[-1]
    decided = [crossing for crossing in (rising_crossing(time, latch_p, vdd / 2, edge),
                                         rising_crossing(time, latch_n, vdd / 2, edge))
               if crossing is not None and crossing <= end]
    if not decided:
        raise waves.MeasureError(f"the latch did not decide within the strobe from {edge:.4g} s")
    return min(decided) - edge


def skew(in_phase, anti_phase, quadrature):
    """RF-to-LO skew in degrees, positive where the RF path lags.

    The in-phase and anti-phase outputs give the offset and the signal, so
    the offset is taken out of the output with the RF advanced 90 degrees.
    """
    offset = (in_phase + anti_phase) / 2
    signal = (in_phase - anti_phase) / 2
    return math.degrees(math.atan2(quadrature - offset, signal))


def sign_test(path, window1, window2, dec1, dec2, vdd):
    record = waves.load(path, ("vout", "dec"))
    time = record["time"]

    # Average the output over each phase
    in_phase = waves.average(time, record["vout"], *window1)
    anti_phase = waves.average(time, record["vout"], *window2)
    margin = min(in_phase, -anti_phase)

    # Count the correct decisions
    correct = int(decision(time, record["dec"], dec1, vdd)) + int(not decision(time, record["dec"], dec2, vdd))
    return in_phase, anti_phase, margin, correct


def main():
    parser = argparse.ArgumentParser(description="zero-IF sign test from time vout dec")
    parser.add_argument("file")
    parser.add_argument("--window1", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                        help="in-phase window in s")
    parser.add_argument("--window2", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                        help="anti-phase window in s")
    parser.add_argument("--window3", type=float, nargs=2, metavar=("T0", "T1"),
                        help="window with the RF advanced 90 degrees, in s, for the skew")
    parser.add_argument("--dec1", type=float, required=True, help="instant to read DEC after the in-phase run")
    parser.add_argument("--dec2", type=float, required=True, help="instant to read DEC after the anti-phase run")
    parser.add_argument("--strobes", type=float, nargs="+", metavar="AFTER",
                        help="time the decision at the first strobe after each instant (columns clk, latchp, latchn)")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args()

    def measure():
        if arguments.vdd <= 0:
            raise waves.MeasureError(f"supply {arguments.vdd} V is not positive")
        path = waves.resolve(arguments.file)
        waves.progress(SCRIPT, f"reading {path}")
        in_phase, anti_phase, margin, correct = sign_test(
            path, arguments.window1, arguments.window2, arguments.dec1, arguments.dec2, arguments.vdd)
        waves.progress(SCRIPT, f"in phase {in_phase * 1e3:.2f} mV, anti-phase {anti_phase * 1e3:.2f} mV, "
                               f"{correct} of 2 decisions correct")
        figures = [("dc1_mv", 1e3 * in_phase), ("dc2_mv", 1e3 * anti_phase),
                   ("margin_mv", 1e3 * margin), ("decisions_correct", correct)]

        # Find the skew from the quadrature window
        if arguments.window3:
            record = waves.load(path, ("vout",))
            quadrature = waves.average(record["time"], record["vout"], *arguments.window3)
            angle = skew(in_phase, anti_phase, quadrature)
            waves.progress(SCRIPT, f"quadrature {quadrature * 1e3:.2f} mV, skew {angle:.1f} degrees")
            figures += [("dc3_mv", 1e3 * quadrature), ("skew_deg", angle)]

        # Time each decision
        if arguments.strobes:
            record = waves.load(path, ("clk", "latchp", "latchn"))
            delays = []
            for after in arguments.strobes:
                delay = decision_time(record["time"], record["clk"], record["latchp"], record["latchn"],
                                      after, arguments.vdd)
                waves.progress(SCRIPT, f"strobe after {after * 1e9:.0f} ns decided in {delay * 1e9:.2f} ns")
                delays.append(delay)
            figures.append(("decision_ns", 1e9 * max(delays)))
        return figures

    waves.run(SCRIPT, measure)


if __name__ == "__main__":
    main()
