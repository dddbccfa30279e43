# Measurement scripts on synthetic records

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import waves  # noqa: E402

RF = 3.1e9
LO = 3.0e9
IF = 100e6
STEP = 2e-12
RECORD = 50e-9


def write_record(path, time, columns):
    """Write a file as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def measure(script, *arguments, folder):
    """Run a script as signoff does and return its figures and exit code."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, os.path.join("measure", script), *map(str, arguments)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    print(result.stderr, end="")
    return figures, result.returncode


def jittered_time(seed=1):
    """Non-uniform steps around STEP, as a transient writes them."""
    generator = np.random.default_rng(seed)
    steps = STEP * generator.uniform(0.6, 1.4, size=int(1.2 * RECORD / STEP))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= RECORD]


def mixer_record(gain_db, input_amplitude, input_if=0.0, output_rf=0.0, output_lo=0.0):
    time = jittered_time()
    output_amplitude = input_amplitude * 10 ** (gain_db / 20)
    vin = input_amplitude * np.sin(2 * np.pi * RF * time + 0.3) + input_if * np.sin(2 * np.pi * IF * time)
    vout = (output_amplitude * np.cos(2 * np.pi * IF * time + 1.1) + output_rf * np.sin(2 * np.pi * RF * time)
            + output_lo * np.sin(2 * np.pi * LO * time) + 0.9)
    return time, {"vin": vin, "vout": vout}


# Conversion gain

def test_gain_known_tone_pair(tmp_path):
    time, columns = mixer_record(12.0, 10e-3)
    write_record(tmp_path / "gain.dat", time, columns)
    figures, code = measure("gain.py", "gain.dat", "--rf", RF, "--if", IF, "--periods", 4, folder=tmp_path)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.1)


def test_gain_factor_of_two_is_seen(tmp_path):
    time, columns = mixer_record(12.0 - 20 * math.log10(2), 10e-3)
    write_record(tmp_path / "gain.dat", time, columns)
    figures, code = measure("gain.py", "gain.dat", "--rf", RF, "--if", IF, "--periods", 4, folder=tmp_path)
    assert code == 0
    assert abs(figures["gain_db"] - 12.0) > 5.0
    assert figures["gain_db"] == pytest.approx(5.98, abs=0.1)


def test_gain_ignores_the_other_bin(tmp_path):
    """An input IF tone and an output RF tone several times the wanted ones catch swapped bins."""
    time, columns = mixer_record(12.0, 10e-3, input_if=50e-3, output_rf=0.12, output_lo=60e-3)
    write_record(tmp_path / "gain.dat", time, columns)
    figures, code = measure("gain.py", "gain.dat", "--rf", RF, "--if", IF, "--periods", 4, folder=tmp_path)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.1)


def test_gain_swapped_frequencies_read_the_interferers(tmp_path):
    time, columns = mixer_record(12.0, 10e-3, input_if=50e-3, output_rf=0.12)
    write_record(tmp_path / "gain.dat", time, columns)
    figures, code = measure("gain.py", "gain.dat", "--rf", IF, "--if", RF, "--periods", 124, folder=tmp_path)
    assert code == 0
    assert abs(figures["gain_db"] - 12.0) > 3.0


def test_gain_window_start(tmp_path):
    time, columns = mixer_record(12.0, 10e-3)
    write_record(tmp_path / "gain.dat", time, columns)
    figures, code = measure("gain.py", "gain.dat", "--rf", RF, "--if", IF, "--periods", 2, "--start", 20e-9,
                            folder=tmp_path)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.1)


def test_gain_record_shorter_than_window_fails(tmp_path):
    time, columns = mixer_record(12.0, 10e-3)
    write_record(tmp_path / "gain.dat", time, columns)
    _, code = measure("gain.py", "gain.dat", "--rf", RF, "--if", IF, "--periods", 6, folder=tmp_path)
    assert code != 0


def test_gain_silent_output_fails(tmp_path):
    time, columns = mixer_record(12.0, 10e-3)
    columns["vout"] = np.full_like(time, 0.9)
    write_record(tmp_path / "gain.dat", time, columns)
    _, code = measure("gain.py", "gain.dat", "--rf", RF, "--if", IF, "--periods", 4, folder=tmp_path)
    assert code != 0


def test_gain_faint_output_is_measured(tmp_path):
    time, columns = mixer_record(-70.0, 10e-3)
    write_record(tmp_path / "gain.dat", time, columns)
    figures, code = measure("gain.py", "gain.dat", "--rf", RF, "--if", IF, "--periods", 4, folder=tmp_path)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(-70.0, abs=0.5)


# Start-up time

def startup_record(gain_db, settle_time, early_gain_db, length=120e-9, seed=3):
    """A mixer whose gain is early_gain_db before settle_time and gain_db after."""
    generator = np.random.default_rng(seed)
    steps = STEP * generator.uniform(0.6, 1.4, size=int(1.2 * length / STEP))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= length]
    input_amplitude = 10e-3
    gain = np.where(time < settle_time, 10 ** (early_gain_db / 20), 10 ** (gain_db / 20))
    vin = input_amplitude * np.sin(2 * np.pi * RF * time + 0.3)
    vout = input_amplitude * gain * np.cos(2 * np.pi * IF * time + 1.1) + 0.9
    return time, {"vin": vin, "vout": vout}


def startup(tmp_path, time, columns, ramp_end):
    write_record(tmp_path / "gain.dat", time, columns)
    return measure("gain.py", "gain.dat", "--rf", RF, "--if", IF, "--periods", 4, "--startup", ramp_end,
                   folder=tmp_path)


def test_startup_of_a_known_step(tmp_path):
    time, columns = startup_record(12.0, 50e-9, 12.0 - 20 * math.log10(2))
    figures, code = startup(tmp_path, time, columns, 10e-9)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.1)
    assert figures["startup_ns"] == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("early_gain, ramp_end, expected", [(6.0, 30e-9, 20.0), (11.95, 10e-9, 0.0)],
                         ids=["from-the-ramp-end", "step-inside-the-tolerance"])
def test_startup_cases(tmp_path, early_gain, ramp_end, expected):
    time, columns = startup_record(12.0, 50e-9, early_gain)
    figures, code = startup(tmp_path, time, columns, ramp_end)
    assert code == 0
    assert figures["startup_ns"] == pytest.approx(expected, abs=0.5)


def test_startup_counts_a_silent_output(tmp_path):
    time, columns = startup_record(12.0, 30e-9, 12.0)
    columns["vout"] = np.where(time < 30e-9, 0.9, columns["vout"])
    figures, code = startup(tmp_path, time, columns, 10e-9)
    assert code == 0
    assert figures["startup_ns"] == pytest.approx(20.0, abs=0.5)


def test_startup_without_periods_before_the_window_fails(tmp_path):
    time, columns = startup_record(12.0, 50e-9, 6.0)
    _, code = startup(tmp_path, time, columns, 75e-9)
    assert code != 0


def test_tone_amplitude_over_whole_periods():
    time = jittered_time(seed=7)
    values = 0.25 * np.sin(2 * np.pi * RF * time + 0.7) + 0.1
    start, stop = waves.last_periods(time, IF, 3)
    assert waves.tone(time, values, RF, start, stop) == pytest.approx(0.25, rel=1e-3)


def test_tone_refuses_a_fractional_window():
    time = jittered_time()
    values = np.sin(2 * np.pi * RF * time)
    with pytest.raises(waves.MeasureError):
        waves.tone(time, values, RF, 10e-9, 10e-9 + 1.05 / RF)


# Compression point

SATURATION = 0.2
LEVELS_DBM = np.arange(-30.0, -3.0, 2.0)


def limiter_gain_db(power_dbm, small_signal_db=12.0):
    """A tanh limiter: Aout = G Vsat tanh(Ain / Vsat)."""
    amplitude = math.sqrt(2 * 100 * 1e-3 * 10 ** (power_dbm / 10))
    return small_signal_db + 20 * math.log10(math.tanh(amplitude / SATURATION) / (amplitude / SATURATION))


def limiter_p1db():
    """Bisect for 1 dB below the gain at the lowest level."""
    target = limiter_gain_db(LEVELS_DBM[0]) - 1.0
    low, high = LEVELS_DBM[0], 10.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if limiter_gain_db(middle) > target else (low, middle)
    return (low + high) / 2


def write_sweep(folder, levels, order):
    for index, level in enumerate(order(levels)):
        amplitude = math.sqrt(2 * 100 * 1e-3 * 10 ** (level / 10))
        time, columns = mixer_record(limiter_gain_db(level), amplitude)
        write_record(folder / f"p1db_{index:02d}.dat", time, columns)


@pytest.mark.parametrize("order", [list, lambda levels: list(reversed(levels))], ids=["rising", "falling"])
def test_p1db_tanh_limiter(tmp_path, order):
    write_sweep(tmp_path, LEVELS_DBM, order)
    figures, code = measure("p1db.py", "p1db_*.dat", "--rf", RF, "--if", IF, "--periods", 4, folder=tmp_path)
    assert code == 0
    expected = limiter_p1db()
    assert -20 < expected < -6
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.3)
    assert figures["gain0_db"] == pytest.approx(limiter_gain_db(LEVELS_DBM[0]), abs=0.1)


def write_segmented_sweep(path, levels, length=50e-9):
    """All drive levels in one record, each level held for one segment."""
    pieces_time, pieces_vin, pieces_vout = [], [], []
    for index, level in enumerate(levels):
        amplitude = math.sqrt(2 * 100 * 1e-3 * 10 ** (level / 10))
        time, columns = mixer_record(limiter_gain_db(level), amplitude)
        keep = time < length
        pieces_time.append(time[keep] + index * length)
        pieces_vin.append(columns["vin"][keep])
        pieces_vout.append(columns["vout"][keep])

    # End exactly on the last segment, as a transient ends on its stop time
    pieces_time.append([len(levels) * length])
    pieces_vin.append(pieces_vin[-1][-1:])
    pieces_vout.append(pieces_vout[-1][-1:])
    write_record(path, np.concatenate(pieces_time),
                 {"vin": np.concatenate(pieces_vin), "vout": np.concatenate(pieces_vout)})


@pytest.mark.parametrize("order", [list, lambda levels: list(reversed(levels))], ids=["rising", "falling"])
def test_p1db_segments_of_one_record(tmp_path, order):
    write_segmented_sweep(tmp_path / "p1db.dat", order(LEVELS_DBM))
    figures, code = measure("p1db.py", "p1db.dat", "--rf", RF, "--if", IF, "--periods", 4,
                            "--segments", 0, 50e-9, len(LEVELS_DBM), folder=tmp_path)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(limiter_p1db(), abs=0.3)


# The p1db bench's levels: -30 dBm, then 2 dB steps from -14 dBm
BENCH_LEVELS_DBM = np.concatenate(([-30.0], np.arange(-14.0, -3.0, 2.0)))


@pytest.mark.parametrize("order", [list, lambda levels: list(reversed(levels))], ids=["rising", "falling"])
def test_p1db_bench_levels(tmp_path, order):
    expected = limiter_p1db()
    assert BENCH_LEVELS_DBM[2] < expected < BENCH_LEVELS_DBM[-2]
    write_segmented_sweep(tmp_path / "p1db.dat", order(BENCH_LEVELS_DBM))
    figures, code = measure("p1db.py", "p1db.dat", "--rf", RF, "--if", IF, "--periods", 4,
                            "--segments", 0, 50e-9, len(BENCH_LEVELS_DBM), folder=tmp_path)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.3)
    assert figures["gain0_db"] == pytest.approx(limiter_gain_db(-30.0), abs=0.1)


def test_p1db_segments_past_the_record_fail(tmp_path):
    write_segmented_sweep(tmp_path / "p1db.dat", LEVELS_DBM[:3])
    _, code = measure("p1db.py", "p1db.dat", "--rf", RF, "--if", IF, "--periods", 4,
                      "--segments", 0, 50e-9, 4, folder=tmp_path)
    assert code != 0


def test_p1db_uncompressed_sweep_gives_lower_bound(tmp_path):
    write_sweep(tmp_path, LEVELS_DBM[:5], list)
    figures, code = measure("p1db.py", "p1db_*.dat", "--rf", RF, "--if", IF, "--periods", 4, folder=tmp_path)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(LEVELS_DBM[4], abs=0.05)


def test_p1db_no_files_fails(tmp_path):
    _, code = measure("p1db.py", "p1db_*.dat", "--rf", RF, "--if", IF, "--periods", 4, folder=tmp_path)
    assert code != 0


def test_p1db_one_garbled_level_fails(tmp_path):
    write_sweep(tmp_path, LEVELS_DBM[:4], list)
    with open(tmp_path / "p1db_02.dat") as handle:
        lines = handle.readlines()
    with open(tmp_path / "p1db_02.dat", "w") as handle:
        handle.writelines(lines[: len(lines) // 2])
        handle.write(lines[len(lines) // 2][:20] + "\n")
    _, code = measure("p1db.py", "p1db_*.dat", "--rf", RF, "--if", IF, "--periods", 2, folder=tmp_path)
    assert code != 0


# Sign test

VDD = 1.8
WINDOW1 = (20e-9, 50e-9)
WINDOW2 = (90e-9, 120e-9)
DEC1 = 60e-9
DEC2 = 140e-9


def sign_record(in_phase, anti_phase, dec_first, dec_second):
    """Two DC phases with LO ripple, and DEC settling to a level after each."""
    time = np.arange(0.0, 150e-9, 5e-12)
    phase_two = time >= 70e-9
    vout = np.where(phase_two, anti_phase, in_phase) + 0.05 * np.sin(2 * np.pi * LO * time)
    dec = np.where(time >= 130e-9, dec_second, np.where(time >= 55e-9, dec_first, 0.0))
    return time, {"vout": vout, "dec": dec}


def sign_arguments(name):
    return (name, "--window1", *WINDOW1, "--window2", *WINDOW2, "--dec1", DEC1, "--dec2", DEC2, "--vdd", VDD)


@pytest.mark.parametrize("in_phase, anti_phase, margin", [(0.120, -0.040, 40.0), (0.030, -0.090, 30.0)],
                         ids=["second-smaller", "first-smaller"])
def test_sign_margin_picks_the_smaller(tmp_path, in_phase, anti_phase, margin):
    time, columns = sign_record(in_phase, anti_phase, VDD, 0.0)
    write_record(tmp_path / "sign.dat", time, columns)
    figures, code = measure("sign.py", *sign_arguments("sign.dat"), folder=tmp_path)
    assert code == 0
    assert figures["margin_mv"] == pytest.approx(margin, abs=0.5)
    assert figures["dc1_mv"] == pytest.approx(1e3 * in_phase, abs=0.5)
    assert figures["dc2_mv"] == pytest.approx(1e3 * anti_phase, abs=0.5)
    assert figures["decisions_correct"] == 2


def test_sign_reversed(tmp_path):
    time, columns = sign_record(-0.050, 0.060, 0.0, VDD)
    write_record(tmp_path / "sign.dat", time, columns)
    figures, code = measure("sign.py", *sign_arguments("sign.dat"), folder=tmp_path)
    assert code == 0
    assert figures["margin_mv"] == pytest.approx(-60.0, abs=0.5)
    assert figures["decisions_correct"] == 0


def test_sign_one_wrong_decision(tmp_path):
    time, columns = sign_record(0.080, -0.080, VDD, VDD)
    write_record(tmp_path / "sign.dat", time, columns)
    figures, code = measure("sign.py", *sign_arguments("sign.dat"), folder=tmp_path)
    assert code == 0
    assert figures["decisions_correct"] == 1


def test_sign_dec_between_thresholds_fails(tmp_path):
    time, columns = sign_record(0.080, -0.080, VDD, 0.5 * VDD)
    write_record(tmp_path / "sign.dat", time, columns)
    _, code = measure("sign.py", *sign_arguments("sign.dat"), folder=tmp_path)
    assert code != 0


def test_sign_window_outside_record_fails(tmp_path):
    time, columns = sign_record(0.080, -0.080, VDD, 0.0)
    keep = time < 100e-9
    write_record(tmp_path / "sign.dat", time[keep], {name: values[keep] for name, values in columns.items()})
    _, code = measure("sign.py", *sign_arguments("sign.dat"), folder=tmp_path)
    assert code != 0


# Skew and decision time

WINDOW3 = (150e-9, 180e-9)


def skew_record(amplitude, skew_deg, offset):
    """In-phase, anti-phase and quadrature DC levels of a mixer whose RF path lags."""
    time = np.arange(0.0, 190e-9, 5e-12)
    lag = math.radians(skew_deg)
    vout = np.select([time < 70e-9, time < 145e-9],
                     [amplitude * math.cos(lag), -amplitude * math.cos(lag)], amplitude * math.sin(lag)) + offset
    vout = vout + 0.05 * np.sin(2 * np.pi * LO * time)
    dec = np.where(time >= 130e-9, 0.0, np.where(time >= 55e-9, VDD, 0.0))
    return time, {"vout": vout, "dec": dec}


@pytest.mark.parametrize("angle", [30.0, -12.0, 60.0])
def test_skew_known_angle(tmp_path, angle):
    time, columns = skew_record(0.1, angle, 0.008)
    write_record(tmp_path / "sign.dat", time, columns)
    figures, code = measure("sign.py", *sign_arguments("sign.dat"), "--window3", *WINDOW3, folder=tmp_path)
    assert code == 0
    assert figures["skew_deg"] == pytest.approx(angle, abs=0.5)


def test_skew_without_its_window_fails(tmp_path):
    time, columns = skew_record(0.1, 30.0, 0.0)
    keep = time < 160e-9
    write_record(tmp_path / "sign.dat", time[keep], {name: values[keep] for name, values in columns.items()})
    _, code = measure("sign.py", *sign_arguments("sign.dat"), "--window3", *WINDOW3, folder=tmp_path)
    assert code != 0


def quadrature_first_record(amplitude, skew_deg, offset):
    """The skew bench's order: quadrature, then in phase, then anti-phase."""
    time = np.arange(0.0, 190e-9, 5e-12)
    lag = math.radians(skew_deg)
    vout = np.select([time < 70e-9, time < 145e-9],
                     [amplitude * math.sin(lag), amplitude * math.cos(lag)], -amplitude * math.cos(lag)) + offset
    vout = vout + 0.05 * np.sin(2 * np.pi * LO * time)
    dec = np.where(time >= 175e-9, 0.0, np.where(time >= 140e-9, VDD, 0.0))
    return time, {"vout": vout, "dec": dec}


@pytest.mark.parametrize("angle", [10.0, -15.0])
def test_skew_quadrature_window_first(tmp_path, angle):
    time, columns = quadrature_first_record(0.12, angle, -0.006)
    write_record(tmp_path / "skew.dat", time, columns)
    figures, code = measure("sign.py", "skew.dat", "--window1", 110e-9, 140e-9, "--window2", 150e-9, 185e-9,
                            "--window3", 20e-9, 60e-9, "--dec1", 142e-9, "--dec2", 180e-9, "--vdd", VDD,
                            folder=tmp_path)
    assert code == 0
    assert figures["skew_deg"] == pytest.approx(angle, abs=0.5)
    assert figures["margin_mv"] == pytest.approx(1e3 * (0.12 * math.cos(math.radians(angle)) - 0.006), abs=0.5)
    assert figures["decisions_correct"] == 2


def strobe_record(delays, winner="p"):
    """A 10 MHz strobe from 50 ns, and latch outputs that rise the given delays after its edges."""
    time = np.arange(0.0, 300e-9, 10e-12)
    phase = np.mod(time - 50e-9, 100e-9)
    clk = np.where((time >= 50e-9) & (phase < 50e-9), VDD, 0.0)
    rising = np.zeros_like(time)
    for index, delay in enumerate(delays):
        edge = 50e-9 + 100e-9 * index
        rising = np.where((time >= edge + delay) & (time < edge + 50e-9), VDD, rising)
    quiet = np.zeros_like(time)
    latch_p, latch_n = (rising, quiet) if winner == "p" else (quiet, rising)
    vout = np.where(time < 70e-9, 0.08, -0.08)
    dec = np.where(time >= 130e-9, 0.0, np.where(time >= 55e-9, VDD, 0.0))
    return time, {"vout": vout, "dec": dec, "clk": clk, "latchp": latch_p, "latchn": latch_n}


@pytest.mark.parametrize("delays, winner, worst",
                         [((3e-9, 7e-9), "p", 7.0), ((8e-9, 2e-9), "p", 8.0), ((4e-9, 4e-9), "n", 4.0)],
                         ids=["second-slower", "first-slower", "other-output"])
def test_decision_time_picks_the_slower(tmp_path, delays, winner, worst):
    time, columns = strobe_record(delays, winner)
    write_record(tmp_path / "sign.dat", time, columns)
    figures, code = measure("sign.py", *sign_arguments("sign.dat"), "--strobes", 40e-9, 140e-9, folder=tmp_path)
    assert code == 0
    assert figures["decision_ns"] == pytest.approx(worst, abs=0.05)


def test_no_decision_within_the_strobe_fails(tmp_path):
    time, columns = strobe_record((4e-9, 60e-9))
    write_record(tmp_path / "sign.dat", time, columns)
    figures, code = measure("sign.py", *sign_arguments("sign.dat"), "--strobes", 40e-9, 140e-9, folder=tmp_path)
    assert code != 0
    assert "decision_ns" not in figures


def test_decision_without_latch_columns_fails(tmp_path):
    time, columns = strobe_record((4e-9, 4e-9))
    del columns["latchn"]
    write_record(tmp_path / "sign.dat", time, columns)
    _, code = measure("sign.py", *sign_arguments("sign.dat"), "--strobes", 40e-9, folder=tmp_path)
    assert code != 0


# Garbled input

def garble_truncated(lines):
    return lines[: len(lines) // 2] + [lines[len(lines) // 2][:25] + "\n"]


def garble_text_cell(lines):
    cells = lines[100].split()
    cells[1] = "abc"
    return lines[:100] + [" ".join(cells) + "\n"] + lines[101:]


def garble_missing_column(lines):
    return [" ".join(line.split()[:2]) + "\n" for line in lines]


def garble_nan(lines):
    cells = lines[100].split()
    cells[2] = "nan"
    return lines[:100] + [" ".join(cells) + "\n"] + lines[101:]


def garble_time_backwards(lines):
    return lines[:100] + [lines[101], lines[100]] + lines[102:]


def garble_empty(lines):
    return []


def garble_header_only(lines):
    return lines[:1]


GARBLES = [garble_truncated, garble_text_cell, garble_missing_column, garble_nan, garble_time_backwards,
           garble_empty, garble_header_only]


@pytest.mark.parametrize("garble", GARBLES, ids=[garble.__name__[7:] for garble in GARBLES])
def test_gain_garbled_input_fails(tmp_path, garble):
    time, columns = mixer_record(12.0, 10e-3)
    write_record(tmp_path / "gain.dat", time, columns)
    with open(tmp_path / "gain.dat") as handle:
        lines = handle.readlines()
    with open(tmp_path / "gain.dat", "w") as handle:
        handle.writelines(garble(lines))
    figures, code = measure("gain.py", "gain.dat", "--rf", RF, "--if", IF, "--periods", 4, folder=tmp_path)
    assert code != 0
    assert "gain_db" not in figures


@pytest.mark.parametrize("garble", GARBLES, ids=[garble.__name__[7:] for garble in GARBLES])
def test_sign_garbled_input_fails(tmp_path, garble):
    time, columns = sign_record(0.080, -0.080, VDD, 0.0)
    write_record(tmp_path / "sign.dat", time, columns)
    with open(tmp_path / "sign.dat") as handle:
        lines = handle.readlines()
    with open(tmp_path / "sign.dat", "w") as handle:
        handle.writelines(garble(lines))
    figures, code = measure("sign.py", *sign_arguments("sign.dat"), folder=tmp_path)
    assert code != 0
    assert "margin_mv" not in figures


def test_missing_file_fails(tmp_path):
    _, code = measure("gain.py", "absent.dat", "--rf", RF, "--if", IF, "--periods", 4, folder=tmp_path)
    assert code != 0
