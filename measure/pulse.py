#!/usr/bin/env python3
# Pulse-stream bit decisions

import argparse

import numpy as np

import sign
import waves

SCRIPT = "pulse"


def parse_signs(words):
    """Bit signs written as + and -, returned as +1 and -1."""
    signs = []
    for word in words:
        if word not in ("+", "-"):
            raise waves.MeasureError(f"bit sign '{word}' is neither + nor -")
        signs.append(1 if word == "+" else -1)
    if not signs:
        raise waves.MeasureError("no bits given")
    return signs


def read_bits(record, start, period, signs, vdd, read_delay):
    """Average, strobe value and decision of each bit.

    The strobe of a bit is the first rising edge of clk through VDD/2 inside
    it. The output (vout) and the comparator's filtered input (vcomp) are
    read at that edge, and DEC read_delay after it. The deck's own bit column must agree with
    the expected signs, so a pattern changed in one place only fails.
    """
    time = record["time"]
    bits = []
    for index, expected in enumerate(signs):
        begin = start + index * period
        end = begin + period

        # Check the deck's pattern
        written = waves.value_at(time, record["bit"], begin + period / 2)
        if abs(written - expected) > 0.1:
            raise waves.MeasureError(f"bit {index} is {written:+.2f} in the record, not {expected:+d}")

        # Find the strobe inside the bit
        edge = sign.rising_crossing(time, record["clk"], vdd / 2, begin)
        if edge is None or edge >= end:
            raise waves.MeasureError(f"no strobe edge in bit {index} from {begin:.4g} s")

        average = waves.average(time, record["vout"], begin, end)
        output = waves.value_at(time, record["vout"], edge)
        comparator = waves.value_at(time, record["vcomp"], edge)
        decided_high = sign.decision(time, record["dec"], edge + read_delay, vdd)
        bits.append({"sign": expected, "average": average, "output": output, "comparator": comparator,
                     "edge": edge, "correct": decided_high == (expected > 0)})
    return bits


def main():
    parser = argparse.ArgumentParser(description="pulse-stream decisions from time vout vcomp bit dec clk")
    parser.add_argument("file")
    parser.add_argument("--bits", nargs="+", required=True, metavar="ARG",
                        help="start of the first bit in s, bit period in s, then each bit's sign as + or -")
    parser.add_argument("--read", type=float, required=True, help="delay from each strobe edge to reading DEC, in s")
    parser.add_argument("--timing", action="store_true",
                        help="time each decision from the latch outputs (columns latchp, latchn)")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args()

    def measure():
        if arguments.vdd <= 0:
            raise waves.MeasureError(f"supply {arguments.vdd} V is not positive")
        if len(arguments.bits) < 3:
            raise waves.MeasureError("--bits needs a start, a period and at least one sign")
        try:
            start, period = float(arguments.bits[0]), float(arguments.bits[1])
        except ValueError:
            raise waves.MeasureError(f"bit start and period '{arguments.bits[0]} {arguments.bits[1]}' are not numbers")
        if not period > 0:
            raise waves.MeasureError(f"bit period {period} s is not positive")
        if not 0 < arguments.read < period:
            raise waves.MeasureError(f"DEC read delay {arguments.read} s is not within a bit")
        signs = parse_signs(arguments.bits[2:])

        path = waves.resolve(arguments.file)
        waves.progress(SCRIPT, f"reading {path}")
        record = waves.load(path, ("vout", "vcomp", "bit", "dec", "clk"))
        bits = read_bits(record, start, period, signs, arguments.vdd, arguments.read)

        # Report each bit
        figures = []
        for index, bit in enumerate(bits):
            waves.progress(SCRIPT, f"bit {index} ({bit['sign']:+d}): average {bit['average'] * 1e3:+.2f} mV, "
                                   f"at the strobe {bit['output'] * 1e3:+.3f} mV at the output and "
                                   f"{bit['comparator'] * 1e3:+.3f} mV at the comparator, "
                                   f"{'correct' if bit['correct'] else 'wrong'}")
            figures.append((f"bit{index}_mv", 1e3 * bit["average"]))

        # Take the worst of each figure
        correct = sum(bit["correct"] for bit in bits)
        strobe_margin = min(bit["sign"] * bit["comparator"] for bit in bits)
        output_margin = min(bit["sign"] * bit["output"] for bit in bits)
        average_margin = min(bit["sign"] * bit["average"] for bit in bits)
        waves.progress(SCRIPT, f"{correct} of {len(bits)} bits correct, strobe margin {strobe_margin * 1e3:.3f} mV "
                               f"at the comparator and {output_margin * 1e3:.3f} mV at the output, "
                               f"average margin {average_margin * 1e3:.2f} mV")
        figures += [("bits_correct", correct), ("strobe_margin_mv", 1e3 * strobe_margin),
                    ("output_strobe_margin_mv", 1e3 * output_margin), ("average_margin_mv", 1e3 * average_margin)]

        # Time each decision
        if arguments.timing:
            latches = waves.load(path, ("clk", "latchp", "latchn"))
            delays = [sign.decision_time(latches["time"], latches["clk"], latches["latchp"], latches["latchn"],
                                         bit["edge"] - period / 1000, arguments.vdd) for bit in bits]
            waves.progress(SCRIPT, f"slowest decision {max(delays) * 1e9:.2f} ns")
            figures.append(("decision_ns", 1e9 * max(delays)))
        return figures

    waves.run(SCRIPT, measure)


if __name__ == "__main__":
    main()
