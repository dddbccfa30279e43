# Range-change measurement on synthetic records

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from test_measure import IF, RF, measure, write_record  # noqa: E402

STEP = 5e-12
RISE, FALL = 100e-9, 300e-9
WINDOWS = (60e-9, 260e-9, 460e-9)


def range_record(low_db, high_db, up_ns, down_ns, length=500e-9, seed=5):
    """A mixer whose gain steps to high_db up_ns after RISE and back down_ns after FALL."""
    generator = np.random.default_rng(seed)
    steps = STEP * generator.uniform(0.6, 1.4, size=int(1.2 * length / STEP))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < length], length)
    high = (time >= RISE + up_ns * 1e-9) & (time < FALL + down_ns * 1e-9)
    gain = np.where(high, 10 ** (high_db / 20), 10 ** (low_db / 20))
    amplitude = 10e-3
    vin = amplitude * np.sin(2 * np.pi * RF * time + 0.3)
    vout = amplitude * gain * np.cos(2 * np.pi * IF * time + 1.1) + 0.9
    return time, {"vin": vin, "vout": vout}


def run_range(tmp_path, time, columns, windows=WINDOWS):
    write_record(tmp_path / "range.dat", time, columns)
    return measure("range.py", "range.dat", "--rf", RF, "--if", IF, "--periods", 4, "--rise", RISE,
                   "--fall", FALL, "--windows", *windows, folder=tmp_path)


@pytest.mark.parametrize("up, down", [(40, 20), (20, 40)], ids=["slow-rise", "slow-fall"])
def test_range_known_steps(tmp_path, up, down):
    time, columns = range_record(12.0, 18.0, up, down)
    figures, code = run_range(tmp_path, time, columns)
    assert code == 0
    assert figures["gain_low_db"] == pytest.approx(12.0, abs=0.05)
    assert figures["gain_high_db"] == pytest.approx(18.0, abs=0.05)
    assert figures["gain_low_again_db"] == pytest.approx(12.0, abs=0.05)
    assert figures["range_up_ns"] == pytest.approx(up, abs=0.5)
    assert figures["range_down_ns"] == pytest.approx(down, abs=0.5)


def test_range_factor_of_two_step(tmp_path):
    time, columns = range_record(12.0, 12.0 + 20 * math.log10(2), 10, 10)
    figures, code = run_range(tmp_path, time, columns)
    assert code == 0
    assert figures["gain_step_db"] == pytest.approx(6.02, abs=0.05)


def test_range_windows_out_of_order_fail(tmp_path):
    time, columns = range_record(12.0, 18.0, 10, 10)
    _, code = run_range(tmp_path, time, columns, windows=(60e-9, 460e-9, 260e-9))
    assert code != 0


def test_range_garbled_record_fails(tmp_path):
    (tmp_path / "range.dat").write_text(" time vin vout\n 0.0 1.0\n garbled\n")
    figures, code = measure("range.py", "range.dat", "--rf", RF, "--if", IF, "--periods", 4, "--rise", RISE,
                            "--fall", FALL, "--windows", *WINDOWS, folder=tmp_path)
    assert code != 0
    assert figures == {}
