# Two-tone intercept on synthetic records

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import two_tone  # noqa: E402
import waves  # noqa: E402
from test_measure import measure, write_record  # noqa: E402

LO = 3.0e9
TONES = (3.1e9, 3.11e9)
WINDOWS = (60e-9, 170e-9)
LENGTH = 100e-9
STEP = 10e-12
LEVELS = (-30.0, -20.0)
GAIN = 4.0


def amplitude(level_dbm):
    return math.sqrt(2.0 * 100.0 * 1e-3 * 10.0 ** (level_dbm / 10.0))


def two_tone_record(lower_iip3=2.0, upper_iip3=4.0, product_slope=3.0, bias_ramp=0.0, product_scale=1.0):
    """Tones at the pins and their IF, with products set by a known intercept of each.

    A product of input-referred intercept P sits at G A^3 / A_P^2 for a tone
    of amplitude A, where A_P is the amplitude at P. A product slope other
    than 3 bends that law about the lower level.
    """
    time = np.arange(0.0, 270e-9 + STEP / 2, STEP)
    level = np.where(time < 160e-9, LEVELS[0], LEVELS[1])
    tone = np.vectorize(amplitude)(level)
    low, high = TONES
    vin = tone * (np.cos(2 * np.pi * low * time + 0.4) + np.cos(2 * np.pi * high * time - 1.0))
    scale = product_scale * 10.0 ** ((product_slope - 3.0) * (level - LEVELS[0]) / 20.0)
    lower = GAIN * tone ** 3 / amplitude(lower_iip3) ** 2 * scale
    upper = GAIN * tone ** 3 / amplitude(upper_iip3) ** 2 * scale
    vout = (GAIN * tone * (np.cos(2 * np.pi * (low - LO) * time + 0.2) + np.cos(2 * np.pi * (high - LO) * time + 1.3))
            + lower * np.cos(2 * np.pi * (2 * low - high - LO) * time + 2.0)
            + upper * np.cos(2 * np.pi * (2 * high - low - LO) * time - 0.7) + 0.9)
    bias = 0.86 + bias_ramp * np.clip((60e-9 - time) / 60e-9, 0.0, 1.0)
    ripple = 2e-4 * np.sin(2 * np.pi * 10e6 * time)
    return time, {"vin": vin, "vout": vout, "vrfcm": bias, "vlocm": np.full_like(time, 1.07),
                  "opcm": 1.03 + ripple, "outcm": 0.93 + ripple}


def write(tmp_path, **options):
    path = tmp_path / "two_tone.dat"
    write_record(path, *two_tone_record(**options))
    return path


def test_known_intercepts(tmp_path):
    figures = two_tone.measure(write(tmp_path), TONES, LO, WINDOWS, LENGTH)
    assert figures["iip3_lower_dbm"] == pytest.approx(2.0, abs=0.05)
    assert figures["iip3_upper_dbm"] == pytest.approx(4.0, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(2.0, abs=0.05)
    assert figures["slope_lower"] == pytest.approx(3.0, abs=0.02)
    assert figures["first_level_dbm"] == pytest.approx(-30.0, abs=0.05)
    assert figures["last_level_dbm"] == pytest.approx(-20.0, abs=0.05)


def test_worse_upper_product_is_taken(tmp_path):
    figures = two_tone.measure(write(tmp_path, lower_iip3=4.0, upper_iip3=-1.0), TONES, LO, WINDOWS, LENGTH)
    assert figures["iip3_dbm"] == pytest.approx(-1.0, abs=0.05)
    assert figures["iip3_lower_dbm"] == pytest.approx(4.0, abs=0.05)


def test_tones_in_either_order_read_the_same_products(tmp_path):
    path = write(tmp_path)
    forward = two_tone.measure(path, TONES, LO, WINDOWS, LENGTH)
    backward = two_tone.measure(path, TONES[::-1], LO, WINDOWS, LENGTH)
    assert backward == pytest.approx(forward, abs=1e-9)


def test_products_twice_as_large_lower_the_intercept_by_three_db(tmp_path):
    plain = two_tone.measure(write(tmp_path), TONES, LO, WINDOWS, LENGTH)
    doubled = two_tone.measure(write(tmp_path, product_scale=2.0), TONES, LO, WINDOWS, LENGTH)
    assert plain["iip3_dbm"] - doubled["iip3_dbm"] == pytest.approx(3.01, abs=0.05)


def test_products_of_slope_two_fail(tmp_path):
    with pytest.raises(waves.MeasureError, match="slope"):
        two_tone.measure(write(tmp_path, product_slope=2.0), TONES, LO, WINDOWS, LENGTH)


def test_unsettled_bias_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="moved"):
        two_tone.measure(write(tmp_path, bias_ramp=0.05), TONES, LO, WINDOWS, LENGTH)


def test_window_off_the_record_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        two_tone.measure(write(tmp_path), TONES, LO, (60e-9, 200e-9), LENGTH)


def test_one_level_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="levels"):
        two_tone.measure(write(tmp_path), TONES, LO, (60e-9, 60e-9), LENGTH)


def test_script_prints_its_figures(tmp_path):
    write(tmp_path)
    figures, code = measure("two_tone.py", "two_tone.dat", "--tones", *TONES, "--lo", LO,
                            "--windows", *WINDOWS, "--length", LENGTH, folder=tmp_path)
    assert code == 0
    assert figures["iip3_dbm"] == pytest.approx(2.0, abs=0.05)


def test_garbled_record_fails(tmp_path):
    path = write(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    _, code = measure("two_tone.py", "two_tone.dat", "--tones", *TONES, "--lo", LO,
                      "--windows", *WINDOWS, "--length", LENGTH, folder=tmp_path)
    assert code == 1


def test_missing_record_fails(tmp_path):
    _, code = measure("two_tone.py", "none.dat", "--tones", *TONES, "--lo", LO,
                      "--windows", *WINDOWS, "--length", LENGTH, folder=tmp_path)
    assert code == 1
