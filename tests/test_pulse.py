# Pulse-stream script on synthetic records

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VDD = 1.8
START = 100e-9
PERIOD = 100e-9
READ = 40e-9
STROBE = 95e-9
SLOT = 5e-9

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure import write_record  # noqa: E402


def measure(*arguments, folder):
    """Run the script as signoff does and return its figures and exit code."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, os.path.join("measure", "pulse.py"), *map(str, arguments)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    print(result.stderr, end="")
    return figures, result.returncode


def pulse_record(signs, averages, strobes, decisions, delays=None, comparators=None):
    """A pulse train whose bit averages and strobe values are known.

    Each 5 ns slot holds a triangular pulse 2 ns wide whose area gives the
    bit's average, plus a level that is the value at the strobe. The pulse
    is zero at the strobe instant, 95 ns into each bit, so the strobe reads
    the level alone and the average is the pulse's share plus the level.
    The comparator's filtered input holds a level of its own in each bit.
    """
    time = np.arange(0.0, START + PERIOD * len(signs) + 50e-9, 25e-12)
    vout = np.zeros_like(time)
    bit = np.full_like(time, -float(signs[0]))
    dec = np.zeros_like(time)
    clk = np.zeros_like(time)
    latch_p = np.zeros_like(time)
    latch_n = np.zeros_like(time)
    vcomp = np.zeros_like(time)
    delays = delays or [0.5e-9] * len(signs)
    comparators = comparators or [0.6 * average for average in averages]
    for index, (sign, average, strobe, decision, delay, comparator) in enumerate(
            zip(signs, averages, strobes, decisions, delays, comparators)):
        begin = START + index * PERIOD
        inside = (time >= begin) & (time < begin + PERIOD)
        bit[inside] = sign

        # Place the pulses and the level
        phase = np.mod(time - begin, SLOT)
        triangle = np.clip(1 - np.abs(phase - 2.5e-9) / 1e-9, 0, None)
        peak = (average - strobe) * SLOT / 1e-9
        vout[inside] = strobe + peak * triangle[inside]
        vcomp[inside] = comparator

        # Strobe, latch and DEC
        edge = begin + STROBE
        high = (time >= edge) & (time < edge + 50e-9)
        clk[high] = VDD
        latched = high & (time >= edge + delay)
        (latch_p if decision else latch_n)[latched] = VDD
        dec[time >= edge + delay] = VDD if decision else 0.0
    return time, {"vout": vout, "vcomp": vcomp, "bit": bit, "dec": dec, "clk": clk, "latchp": latch_p, "latchn": latch_n}


def arguments(signs, name="pulse.dat"):
    return (name, "--bits", START, PERIOD, *("+" if sign > 0 else "-" for sign in signs),
            "--read", READ, "--timing", "--vdd", VDD)


SIGNS = [1, -1, 1, 1, -1, -1, 1, -1]
AVERAGES = [0.025, -0.023, 0.026, 0.024, -0.022, -0.025, 0.027, -0.021]
STROBES = [0.0012, -0.0009, 0.0015, 0.0011, -0.0013, -0.0010, 0.0016, -0.0014]


def test_known_bits(tmp_path):
    decisions = [sign > 0 for sign in SIGNS]
    time, columns = pulse_record(SIGNS, AVERAGES, STROBES, decisions)
    write_record(tmp_path / "pulse.dat", time, columns)
    figures, code = measure(*arguments(SIGNS), folder=tmp_path)
    assert code == 0
    assert figures["bits_correct"] == 8
    assert figures["output_strobe_margin_mv"] == pytest.approx(0.9, abs=0.02)
    assert figures["strobe_margin_mv"] == pytest.approx(12.6, abs=0.05)
    assert figures["average_margin_mv"] == pytest.approx(21.0, abs=0.1)
    for index, average in enumerate(AVERAGES):
        assert figures[f"bit{index}_mv"] == pytest.approx(1e3 * average, abs=0.1)
    assert figures["decision_ns"] == pytest.approx(0.5, abs=0.02)


def test_one_sided_decisions(tmp_path):
    time, columns = pulse_record(SIGNS, AVERAGES, STROBES, [False] * 8)
    write_record(tmp_path / "pulse.dat", time, columns)
    figures, code = measure(*arguments(SIGNS), folder=tmp_path)
    assert code == 0
    assert figures["bits_correct"] == 4


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_bit_in_either_order(tmp_path, order):
    signs, averages, strobes = list(SIGNS), list(AVERAGES), list(STROBES)
    delays = [0.4e-9, 0.6e-9, 0.5e-9, 0.5e-9, 0.5e-9, 0.5e-9, 0.5e-9, 2.0e-9]
    comparators = [0.012, -0.015, 0.004, 0.016, -0.014, -0.013, 0.015, -0.016]
    if order == "reversed":
        signs, averages, strobes, delays = signs[::-1], averages[::-1], strobes[::-1], delays[::-1]
        comparators = comparators[::-1]
    time, columns = pulse_record(signs, averages, strobes, [sign > 0 for sign in signs], delays, comparators)
    write_record(tmp_path / "pulse.dat", time, columns)
    figures, code = measure(*arguments(signs), folder=tmp_path)
    assert code == 0
    assert figures["strobe_margin_mv"] == pytest.approx(4.0, abs=0.02)
    assert figures["output_strobe_margin_mv"] == pytest.approx(0.9, abs=0.02)
    assert figures["average_margin_mv"] == pytest.approx(21.0, abs=0.1)
    assert figures["decision_ns"] == pytest.approx(2.0, abs=0.02)


def test_wrong_sign_at_the_strobe_reads_negative(tmp_path):
    strobes = list(STROBES)
    strobes[3] = -0.0007
    comparators = [0.6 * average for average in AVERAGES]
    comparators[5] = 0.002
    time, columns = pulse_record(SIGNS, AVERAGES, strobes, [sign > 0 for sign in SIGNS], comparators=comparators)
    write_record(tmp_path / "pulse.dat", time, columns)
    figures, code = measure(*arguments(SIGNS), folder=tmp_path)
    assert code == 0
    assert figures["output_strobe_margin_mv"] == pytest.approx(-0.7, abs=0.02)
    assert figures["strobe_margin_mv"] == pytest.approx(-2.0, abs=0.02)


def test_pattern_that_differs_from_the_record_fails(tmp_path):
    time, columns = pulse_record(SIGNS, AVERAGES, STROBES, [sign > 0 for sign in SIGNS])
    write_record(tmp_path / "pulse.dat", time, columns)
    swapped = list(SIGNS)
    swapped[2], swapped[4] = swapped[4], swapped[2]
    figures, code = measure(*arguments(swapped), folder=tmp_path)
    assert code != 0
    assert "bits_correct" not in figures


def test_missing_strobe_fails(tmp_path):
    time, columns = pulse_record(SIGNS, AVERAGES, STROBES, [sign > 0 for sign in SIGNS])
    late = time >= START + 5 * PERIOD
    columns["clk"][late] = 0.0
    write_record(tmp_path / "pulse.dat", time, columns)
    figures, code = measure(*arguments(SIGNS), folder=tmp_path)
    assert code != 0
    assert "bits_correct" not in figures


def test_dec_between_thresholds_fails(tmp_path):
    time, columns = pulse_record(SIGNS, AVERAGES, STROBES, [sign > 0 for sign in SIGNS])
    columns["dec"][time >= START + 3 * PERIOD] = 0.5 * VDD
    write_record(tmp_path / "pulse.dat", time, columns)
    _, code = measure(*arguments(SIGNS), folder=tmp_path)
    assert code != 0


def test_record_shorter_than_the_bits_fails(tmp_path):
    time, columns = pulse_record(SIGNS, AVERAGES, STROBES, [sign > 0 for sign in SIGNS])
    keep = time < START + 6.5 * PERIOD
    write_record(tmp_path / "pulse.dat", time[keep], {name: values[keep] for name, values in columns.items()})
    _, code = measure(*arguments(SIGNS), folder=tmp_path)
    assert code != 0


def garble_text_cell(lines):
    cells = lines[5000].split()
    cells[1] = "abc"
    return lines[:5000] + [" ".join(cells) + "\n"] + lines[5001:]


def garble_truncated(lines):
    return lines[: len(lines) // 2] + [lines[len(lines) // 2][:25] + "\n"]


def garble_missing_column(lines):
    return [" ".join(line.split()[:3]) + "\n" for line in lines]


def garble_empty(lines):
    return []


GARBLES = [garble_text_cell, garble_truncated, garble_missing_column, garble_empty]


@pytest.mark.parametrize("garble", GARBLES, ids=[garble.__name__[7:] for garble in GARBLES])
def test_garbled_record_fails(tmp_path, garble):
    time, columns = pulse_record(SIGNS, AVERAGES, STROBES, [sign > 0 for sign in SIGNS])
    write_record(tmp_path / "pulse.dat", time, columns)
    with open(tmp_path / "pulse.dat") as handle:
        lines = handle.readlines()
    with open(tmp_path / "pulse.dat", "w") as handle:
        handle.writelines(garble(lines))
    figures, code = measure(*arguments(SIGNS), folder=tmp_path)
    assert code != 0
    assert "bits_correct" not in figures


def test_missing_file_fails(tmp_path):
    figures, code = measure(*arguments(SIGNS, "absent.dat"), folder=tmp_path)
    assert code != 0
    assert "bits_correct" not in figures


@pytest.mark.parametrize("bad", [["+", "x"], []], ids=["unknown-sign", "no-signs"])
def test_bad_pattern_fails(tmp_path, bad):
    time, columns = pulse_record(SIGNS, AVERAGES, STROBES, [sign > 0 for sign in SIGNS])
    write_record(tmp_path / "pulse.dat", time, columns)
    _, code = measure("pulse.dat", "--bits", START, PERIOD, *bad, "--read", READ, "--vdd", VDD, folder=tmp_path)
    assert code != 0
