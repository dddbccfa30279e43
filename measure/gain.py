#!/usr/bin/env python3
# Conversion gain

import argparse
import math

import waves

SCRIPT = "gain"
STARTUP_TOLERANCE_DB = 0.1


def conversion_gain(path, rf, intermediate, periods, start=None):
    """Return (gain in dB, Ain, Aout) over whole IF periods of one record."""
    record = waves.load(path, ("vin", "vout"))
    time = record["time"]
    begin, end = waves.last_periods(time, intermediate, periods, start)
    input_amplitude = waves.tone(time, record["vin"], rf, begin, end)
    # Accept a faint output, which is a real loss of gain; a flat one fails
    output_amplitude = waves.tone(time, record["vout"], intermediate, begin, end, waves.MIN_OUTPUT_AMPLITUDE)
    return 20.0 * math.log10(output_amplitude / input_amplitude), input_amplitude, output_amplitude


def startup_time(path, rf, intermediate, periods, ramp_end, tolerance=STARTUP_TOLERANCE_DB):
    """Return (start-up time in s, settled gain in dB).

    The settled gain is that of the last whole IF periods, and the start-up
    time runs from the supply ramp's end, as settling() gives it.
    """
    return settling(path, rf, intermediate, periods, ramp_end, None, tolerance)


def settling(path, rf, intermediate, periods, since, start=None, tolerance=STARTUP_TOLERANCE_DB):
    """Return (settling time in s, settled gain in dB).

    The settled gain is that of the window of whole IF periods from start,
    or of the last ones. Each single IF period from since up to that window
    is measured, and the settling time runs from since to the end of the
    last period whose gain lies more than the tolerance from the settled
    gain.
    """
    record = waves.load(path, ("vin", "vout"))
    time = record["time"]
    begin, end = waves.last_periods(time, intermediate, periods, start)
    settled = conversion_gain(path, rf, intermediate, periods, start)[0]
    period = 1.0 / intermediate

    # List the single periods between since and the window
    count = int(round((begin - since) * intermediate))
    if since < time[0] or count < 2 or abs(since + count * period - begin) > 1e-3 * period:
        raise waves.MeasureError(f"the record has no whole IF periods from {since:.4g} s to the window at {begin:.4g} s")

    # Find the last period outside the tolerance
    last_outside = since
    for index in range(count):
        first = since + index * period
        input_amplitude = waves.tone(time, record["vin"], rf, first, first + period)
        try:
            output_amplitude = waves.tone(time, record["vout"], intermediate, first, first + period,
                                          waves.MIN_OUTPUT_AMPLITUDE)
            gain = 20.0 * math.log10(output_amplitude / input_amplitude)
        except waves.MeasureError:
            gain = -math.inf
        if not abs(gain - settled) <= tolerance:
            last_outside = first + period
    return last_outside - since, settled


def main():
    parser = argparse.ArgumentParser(description="conversion gain from time vin vout")
    parser.add_argument("file")
    parser.add_argument("--rf", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--if", dest="intermediate", type=float, required=True, help="output frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole IF periods at the end of the record")
    parser.add_argument("--start", type=float, help="window start in s, in place of the record's end")
    parser.add_argument("--startup", type=float, metavar="RAMP_END",
                        help="also give the start-up time from the supply ramp's end, in s")
    arguments = parser.parse_args()

    def measure():
        path = waves.resolve(arguments.file)
        waves.progress(SCRIPT, f"reading {path}")
        gain, input_amplitude, output_amplitude = conversion_gain(
            path, arguments.rf, arguments.intermediate, arguments.periods, arguments.start)
        waves.progress(SCRIPT, f"vin {input_amplitude * 1e3:.3f} mV at {arguments.rf:.4g} Hz, "
                               f"vout {output_amplitude * 1e3:.3f} mV at {arguments.intermediate:.4g} Hz")
        figures = [("gain_db", gain)]
        if arguments.startup is not None:
            if arguments.start is not None:
                raise waves.MeasureError("the start-up time needs the window at the record's end")
            startup, _ = startup_time(path, arguments.rf, arguments.intermediate, arguments.periods,
                                      arguments.startup)
            waves.progress(SCRIPT, f"gain within {STARTUP_TOLERANCE_DB} dB of its settled value "
                                   f"{startup * 1e9:.0f} ns after the supply ramp")
            figures.append(("startup_ns", startup * 1e9))
        return figures

    waves.run(SCRIPT, measure)


if __name__ == "__main__":
    main()
