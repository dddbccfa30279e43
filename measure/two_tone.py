#!/usr/bin/env python3
# Two-tone intercept

import argparse
import math

import numpy as np

import waves

SCRIPT = "two_tone"
SLOPE_TOLERANCE = 0.3
FUNDAMENTAL_SLOPE_TOLERANCE = 0.1
LEVEL_TOLERANCE_DB = 0.5
MIN_LEVEL_STEP_DB = 3.0
SETTLE_PCT = 0.1
SETTLE_SPAN = 10e-9
SETTLE_GAP = 10e-9


def frequencies(tones, lo):
    """IF of each tone, and of the lower and upper third-order products, whatever the tones' order."""
    low, high = sorted(tones)
    if not low < high:
        raise waves.MeasureError(f"the tones {low:.6g} and {high:.6g} Hz are not two")
    return {"low": abs(low - lo), "high": abs(high - lo),
            "lower": abs(2 * low - high - lo), "upper": abs(2 * high - low - lo)}, (low, high)


def products(record, tones, lo, start, length):
    """Pin level of each tone and output powers at the IF bins, in dBm at 100 ohm, over one window."""
    bins, (low, high) = frequencies(tones, lo)
    time = record["time"]
    stop = start + length
    level = {"low": waves.dbm(waves.tone(time, record["vin"], low, start, stop)),
             "high": waves.dbm(waves.tone(time, record["vin"], high, start, stop))}
    if abs(level["low"] - level["high"]) > LEVEL_TOLERANCE_DB:
        raise waves.MeasureError(f"the tones reach the pins at {level['low']:.2f} and {level['high']:.2f} dBm, "
                                 f"not one level")
    out = {name: waves.dbm(waves.tone(time, record["vout"], frequency, start, stop, waves.MIN_OUTPUT_AMPLITUDE))
           for name, frequency in bins.items()}
    return level, out


def intercept(levels, fundamental, product):
    """IIP3 of one product from two or more levels, with the slopes of both lines.

    The lines of slope 1 and 3 are drawn through every level, as the model
    draws them, and the products must rise with slope 3.
    """
    levels = np.asarray(levels, dtype=float)
    fundamental = np.asarray(fundamental, dtype=float)
    product = np.asarray(product, dtype=float)
    if len(levels) < 2 or not (np.diff(levels) >= MIN_LEVEL_STEP_DB).all():
        raise waves.MeasureError(f"the levels {levels} do not rise by {MIN_LEVEL_STEP_DB} dB or more")
    if not (np.isfinite(fundamental).all() and np.isfinite(product).all()):
        raise waves.MeasureError("a product or a fundamental is not a number")
    slope_fundamental = np.polyfit(levels, fundamental, 1)[0]
    slope_product = np.polyfit(levels, product, 1)[0]
    if abs(slope_fundamental - 1.0) > FUNDAMENTAL_SLOPE_TOLERANCE:
        raise waves.MeasureError(f"the fundamental rises with slope {slope_fundamental:.2f}, not 1")
    if abs(slope_product - 3.0) > SLOPE_TOLERANCE:
        raise waves.MeasureError(f"the product rises with slope {slope_product:.2f}, not 3")
    gain = np.mean(fundamental - levels)
    third = np.mean(product - 3.0 * levels)
    return float((gain - third) / 2.0), float(slope_product), float(slope_fundamental)


def two_tone(record, tones, lo, starts, length):
    """IIP3 of both products over the windows, one a level, and the worse of the two."""
    levels = {"low": [], "high": []}
    outputs = {name: [] for name in ("low", "high", "lower", "upper")}
    for start in starts:
        level, out = products(record, tones, lo, start, length)
        waves.progress(SCRIPT, f"window at {start * 1e9:.0f} ns: tones {level['low']:.2f} and {level['high']:.2f} dBm, "
                               f"IF {out['low']:.2f} and {out['high']:.2f} dBm, products {out['lower']:.2f} and "
                               f"{out['upper']:.2f} dBm")
        for name in levels:
            levels[name].append(level[name])
        for name in outputs:
            outputs[name].append(out[name])

    # Pair each product with the tone beside it
    lower = intercept(levels["low"], outputs["low"], outputs["lower"])
    upper = intercept(levels["high"], outputs["high"], outputs["upper"])
    figures = {"iip3_dbm": min(lower[0], upper[0]), "iip3_lower_dbm": lower[0], "iip3_upper_dbm": upper[0],
               "slope_lower": lower[1], "slope_upper": upper[1],
               "first_level_dbm": (levels["low"][0] + levels["high"][0]) / 2.0,
               "last_level_dbm": (levels["low"][-1] + levels["high"][-1]) / 2.0}

    # Give each window's products, for the datasheet's curve
    for index in range(len(starts)):
        figures[f"window{index + 1}_tone_dbm"] = (levels["low"][index] + levels["high"][index]) / 2.0
        figures[f"window{index + 1}_if100_dbm"] = outputs["low"][index]
        figures[f"window{index + 1}_im90_dbm"] = outputs["lower"][index]
        figures[f"window{index + 1}_im120_dbm"] = outputs["upper"][index]
    return figures


def settling(record, columns, starts, length, span=SETTLE_SPAN, gap=SETTLE_GAP):
    """Largest move in percent of the bias and common-mode nodes before the first window and across each.

    Before the first window, means over two spans a gap apart; across each
    window, the bias nodes' means over its two halves, since the common
    modes carry the tones' 10 MHz beat there.
    """
    time = record["time"]
    worst = 0.0
    first = starts[0]
    for column in columns:
        early = waves.average(time, record[column], first - gap - span, first - gap)
        late = waves.average(time, record[column], first - span, first)
        if late == 0:
            raise waves.MeasureError(f"{column} reads zero before the first window")
        worst = max(worst, 100.0 * abs(late - early) / abs(late))
    for start in starts:
        for column in columns[:2]:
            early = waves.average(time, record[column], start, start + length / 2)
            late = waves.average(time, record[column], start + length / 2, start + length)
            worst = max(worst, 100.0 * abs(late - early) / abs(late))
    return worst


def measure(path, tones, lo, starts, length, settle_columns=("vrfcm", "vlocm", "opcm", "outcm")):
    record = waves.load(path, ("vin", "vout") + tuple(settle_columns))
    settle = settling(record, list(settle_columns), starts, length)
    if not settle <= SETTLE_PCT:
        raise waves.MeasureError(f"the bias or common mode moved {settle:.3g} %, more than {SETTLE_PCT} %")
    figures = two_tone(record, tones, lo, starts, length)
    figures["settle_pct"] = settle
    return figures


def main():
    parser = argparse.ArgumentParser(description="two-tone IIP3 from time vin vout and the settling nodes")
    parser.add_argument("file")
    parser.add_argument("--tones", type=float, nargs=2, required=True, help="the two RF tones in Hz")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in Hz")
    parser.add_argument("--windows", type=float, nargs="+", required=True, help="window starts in s, one a level")
    parser.add_argument("--length", type=float, required=True, help="window length in s, whole periods of every IF")
    arguments = parser.parse_args()

    def run():
        path = waves.resolve(arguments.file)
        waves.progress(SCRIPT, f"reading {path}")
        figures = measure(path, arguments.tones, arguments.lo, arguments.windows, arguments.length)
        return list(figures.items())

    waves.run(SCRIPT, run)


if __name__ == "__main__":
    main()
