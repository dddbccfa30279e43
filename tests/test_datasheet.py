# Datasheet table, plots and bench scripts

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
ROWS = os.path.join(CASES, "rows.toml")
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "bench", "datasheet"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import waves  # noqa: E402
import phase  # noqa: E402
import supply  # noqa: E402
import datasheet_plots  # noqa: E402


def run(command, folder=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if folder else None
    result = subprocess.run([sys.executable, *map(str, command)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stderr, end="")
    return result


def write_record(path, time, columns):
    """Write a file as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" " + " ".join(f"{value: .9e}" for value in row) + "\n")


def table_rows(text):
    """Cells of each row of a list-table, keyed by the figure's words."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows[current[0]] = current
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
    return rows


# Electrical table

def test_table_known_answer():
    result = run(["tools/datasheet_table.py", os.path.join(CASES, "run"), "--config", ROWS])
    assert result.returncode == 0
    rows = table_rows(result.stdout)
    assert rows["Conversion gain"] == ["Conversion gain", "dB", "at least 10", "11 (fast)", "12.5",
                                       "14 (slow temp=-40)", "", "extracted core"]
    assert rows["Sign margin over mismatch samples"] == ["Sign margin over mismatch samples", "mV", "at least 5",
                                                         "88 (tt sample 3)", "", "120 (tt sample 2)", "3",
                                                         "schematic"]
    assert rows["IIP3 from the model"][3:] == ["4 (fast)", "6.5", "6.5 (tt)", "", "model"]
    assert rows["RF-to-LO skew"][2:5] == ["-20 to 20", "", "not measured"]
    assert rows["Output noise"][2] == "at most 20 (stretch)"
    assert rows["Differential ripple over mismatch samples"][3:] == [
        "-16.5 (tt fripple=100000000.0, 3sigma of 30 samples)", "",
        "45.75 (tt fripple=100000000.0, 3sigma of 30 samples)", "30 (3sigma)", "extracted core"]


def test_table_reversed_order(tmp_path):
    shutil.copytree(os.path.join(CASES, "run"), tmp_path / "run")
    path = tmp_path / "run" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    forward = run(["tools/datasheet_table.py", os.path.join(CASES, "run"), "--config", ROWS])
    backward = run(["tools/datasheet_table.py", tmp_path / "run", "--config", ROWS])
    assert backward.returncode == 0
    assert backward.stdout == forward.stdout


def test_table_two_runs(tmp_path):
    second = tmp_path / "second"
    (second / "spec" / "sign" / "tt").mkdir(parents=True)
    (second / "spec" / "sign" / "tt" / "cells.spice").write_text("* gilbert_core, extracted by Magic\n")
    (second / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nskew,tt,9.5,deg,schematic\n")
    result = run(["tools/datasheet_table.py", os.path.join(CASES, "run"), second, "--config", ROWS])
    assert result.returncode == 0
    assert table_rows(result.stdout)["RF-to-LO skew"][3:] == ["9.5 (tt)", "9.5", "9.5 (tt)", "", "extracted core"]

    # Refuse a value that two runs give
    (second / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nmodel_iip3,tt,6.0,dBm,schematic\n")
    result = run(["tools/datasheet_table.py", os.path.join(CASES, "run"), second, "--config", ROWS])
    assert result.returncode == 1
    assert "twice" in result.stderr


def test_table_measured_only():
    result = run(["tools/datasheet_table.py", os.path.join(CASES, "run"), "--config", ROWS, "--measured-only"])
    assert result.returncode == 0
    assert set(table_rows(result.stdout)) == {"Figure", "Conversion gain", "Sign margin over mismatch samples",
                                              "IIP3 from the model", "Differential ripple over mismatch samples"}


def test_table_garbled_fails():
    result = run(["tools/datasheet_table.py", os.path.join(CASES, "garbled"), "--config", ROWS])
    assert result.returncode == 1
    assert "not a number" in result.stderr


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit\ngain,tt,12,dB\n", "header"),
    ("row,where,value,unit,netlist\ngain,tt,12,dB,schematic,extra\n", "cells"),
    ("row,where,value,unit,netlist\nloss,tt,12,dB,schematic\n", "no configuration"),
    ("row,where,value,unit,netlist\ngain,nocorner,12,dB,schematic\n", "no corner"),
    ("row,where,value,unit,netlist\ngain,tt,12,mV,schematic\n", "unit"),
    ("row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\n", "no value"),
    ("row,where,value,unit,netlist\ngain,\"tt, worst of 30\",12,dB,schematic\n", "statistic"),
])
def test_table_bad_file_fails(tmp_path, text, words):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    result = run(["tools/datasheet_table.py", tmp_path, "--config", ROWS])
    assert result.returncode == 1
    assert words in result.stderr


def test_table_missing_file_fails(tmp_path):
    result = run(["tools/datasheet_table.py", tmp_path, "--config", ROWS])
    assert result.returncode == 1
    assert "missing" in result.stderr


# Phase script

PHASE_FIRST, PHASE_STEP, PHASE_WINDOW, PHASE_COUNT = 20e-9, 20e-9, 10e-9, 12


def phase_record(peak_deg, amplitude=0.12, offset=0.004, ripple=2e-3, glitch=0.0, decay=3e-9):
    """Steps of amplitude cos(phase - peak) + offset, with 6 GHz ripple and a decaying glitch a step."""
    time = np.arange(0, PHASE_FIRST + PHASE_COUNT * PHASE_STEP, 5e-12)
    index = np.clip(np.floor((time - PHASE_FIRST + PHASE_WINDOW) / PHASE_STEP), 0, PHASE_COUNT - 1)
    since = time - (PHASE_FIRST - PHASE_WINDOW + index * PHASE_STEP)
    level = offset + amplitude * np.cos(np.radians(30 * index - peak_deg))
    vout = level + ripple * np.sin(2 * np.pi * 6e9 * time) + glitch * np.exp(-since / decay)
    return time, {"vout": vout}


@pytest.mark.parametrize("peak", [20.0, -20.0])
def test_phase_known_answer(tmp_path, peak):
    time, columns = phase_record(peak)
    write_record(tmp_path / "phase.dat", time, columns)
    result = run(["bench/datasheet/phase.py", "phase.dat", "--first", PHASE_FIRST, "--step", PHASE_STEP,
                  "--window", PHASE_WINDOW, "--count", PHASE_COUNT, "--phase-step", 30], tmp_path)
    assert result.returncode == 0
    figures = dict((name, float(value)) for name, _, value in
                   (line.partition(" = ") for line in result.stdout.splitlines()))
    assert figures["peak_deg"] == pytest.approx(peak, abs=0.2)
    assert figures["amplitude_mv"] == pytest.approx(120.0, rel=0.01)
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.2)
    assert figures["dc_90_mv"] == pytest.approx(4 + 120 * math.cos(math.radians(90 - peak)), abs=0.3)
    table = (tmp_path / "phase.csv").read_text().splitlines()
    assert table[0] == "phase_deg,dc_mv" and len(table) == 13


def test_phase_unsettled_step_fails():
    time, columns = phase_record(10.0, glitch=0.05, decay=5e-9)
    with pytest.raises(waves.MeasureError, match="moved"):
        phase.step_averages(time, columns["vout"], PHASE_FIRST, PHASE_STEP, PHASE_WINDOW, PHASE_COUNT)


def test_phase_fit_needs_three_phases():
    with pytest.raises(waves.MeasureError):
        phase.fit_cosine([0, 360], [1.0, 1.0])


def test_phase_garbled_record_fails(tmp_path):
    (tmp_path / "phase.dat").write_text(" time vout\n 0 0.1\n 1e-9 x\n")
    result = run(["bench/datasheet/phase.py", "phase.dat", "--first", 0, "--step", 1e-9, "--window", 1e-9,
                  "--count", 1, "--phase-step", 30], tmp_path)
    assert result.returncode == 1


# Supply script

def supply_record(frequency, common, differential, ripple=10e-3, stop=40e-9):
    time = np.arange(0, stop, 10e-12)
    wave = np.sin(2 * np.pi * frequency * (time - 10e-9)) * (time > 10e-9)
    outp = 0.97 + common * wave + differential / 2 * wave + 1e-3 * np.sin(2 * np.pi * 3e9 * time)
    outn = 0.97 + common * wave - differential / 2 * wave + 1e-3 * np.sin(2 * np.pi * 3e9 * time)
    return time, {"vsupply": 1.8 + ripple * wave, "outp": outp, "outn": outn}


def write_windows(folder, frequency=100e6, first=20e-9, lag=10e-9, periods=1):
    (folder / "supply_windows.txt").write_text(
        f"frequency = {frequency:g}\nfirst = {first:g}\nlag = {lag:g}\nperiods = {periods}\n")


def test_supply_known_answer(tmp_path):
    time, columns = supply_record(100e6, 7.7e-3, 4e-6)
    write_record(tmp_path / "supply.dat", time, columns)
    write_windows(tmp_path)
    result = run(["bench/datasheet/supply.py", "supply.dat", "--ripple", 10e-3], tmp_path)
    assert result.returncode == 0
    figures = dict((name, float(value)) for name, _, value in
                   (line.partition(" = ") for line in result.stdout.splitlines()))
    assert figures["cm_mv"] == pytest.approx(7.7, rel=0.01)
    assert figures["diff_uv"] == pytest.approx(4.0, rel=0.02)
    assert figures["cm_rejection_db"] == pytest.approx(20 * math.log10(10 / 7.7), abs=0.05)
    assert figures["diff_rejection_db"] == pytest.approx(20 * math.log10(10e-3 / 4e-6), abs=0.2)


def test_supply_wrong_ripple_fails(tmp_path):
    time, columns = supply_record(100e6, 7.7e-3, 4e-6, ripple=20e-3)
    write_record(tmp_path / "supply.dat", time, columns)
    write_windows(tmp_path)
    result = run(["bench/datasheet/supply.py", "supply.dat", "--ripple", 10e-3], tmp_path)
    assert result.returncode == 1
    assert "not 10.000 mV" in result.stderr


def test_supply_settling_both_orders():
    assert supply.settled(1.00e-3, 1.01e-3) and supply.settled(1.01e-3, 1.00e-3)
    assert not supply.settled(1.0e-3, 1.1e-3) and not supply.settled(1.1e-3, 1.0e-3)
    assert supply.settled(1e-8, 5e-8)


@pytest.mark.parametrize("text", ["frequency = 1e8\nfirst = 2e-8\nlag = 1e-8\n",
                                  "frequency = 1e8\nfirst = 2e-8\nlag = 1e-8\nperiods = one\n",
                                  "frequency 1e8\n"])
def test_supply_garbled_windows_fail(tmp_path, text):
    (tmp_path / "supply_windows.txt").write_text(text)
    with pytest.raises(waves.MeasureError):
        supply.read_windows(str(tmp_path / "supply_windows.txt"))


def test_supply_missing_record_fails(tmp_path):
    write_windows(tmp_path)
    result = run(["bench/datasheet/supply.py", "supply.dat", "--ripple", 10e-3], tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


# Plots

def extracted_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* The cells of bench x\n* gilbert_core, extracted by Magic\n")
    return folder


def p1db_folder(folder, gains_db, levels_dbm, length=50e-9, first=10e-9):
    """A p1db run folder: one 3.1 GHz drive level and its 100 MHz output a segment."""
    extracted_folder(folder)
    time = np.arange(0, first + len(gains_db) * length, 10e-12)
    index = np.clip(np.floor((time - first) / length), 0, len(gains_db) - 1).astype(int)
    amplitude = np.sqrt(2 * 100 * 1e-3 * 10 ** (np.array(levels_dbm) / 10))[index]
    vin = amplitude * np.sin(2 * np.pi * 3.1e9 * time)
    vout = amplitude * 10 ** (np.array(gains_db)[index] / 20) * np.cos(2 * np.pi * 100e6 * time)
    write_record(folder / "p1db.dat", time, {"vin": vin, "vout": vout})
    (folder / "post.log.cmd").write_text(
        "cd /x && bash -e -o pipefail -c 'python3 measure/p1db.py p1db.dat --rf 3.1e9 --if 100e6 --periods 4 "
        f"--segments {first:g} {length:g} {len(gains_db)}'\n")
    return folder


def test_plot_p1db_known_answer(tmp_path):
    folder = p1db_folder(tmp_path / "p1db", [13.0, 12.5, 11.0], [-30.0, -20.0, -10.0])
    p1db = datasheet_plots.plot_p1db(str(folder), str(tmp_path / "p1db.png"), "test run")
    assert p1db == pytest.approx(-20 + 10 * 0.5 / 1.5, abs=0.05)
    assert 0 < os.path.getsize(tmp_path / "p1db.png") < 100_000


def test_plot_p1db_missing_command_fails(tmp_path):
    folder = p1db_folder(tmp_path / "p1db", [13.0, 12.5, 11.0], [-30.0, -20.0, -10.0])
    os.remove(folder / "post.log.cmd")
    with pytest.raises(datasheet_plots.PlotError, match="missing"):
        datasheet_plots.plot_p1db(str(folder), str(tmp_path / "p1db.png"), "test run")


def test_plot_phase(tmp_path):
    folder = extracted_folder(tmp_path / "phase")
    phases = np.arange(0, 360, 30)
    values = 5 + 120 * np.cos(np.radians(phases - 12))
    (folder / "phase.csv").write_text("phase_deg,dc_mv\n" + "".join(f"{p},{v}\n" for p, v in zip(phases, values)))
    peak = datasheet_plots.plot_phase(str(folder), str(tmp_path / "phase.png"), "test run")
    assert peak == pytest.approx(12.0, abs=0.01)
    assert 0 < os.path.getsize(tmp_path / "phase.png") < 100_000


def test_plot_two_tone_known_answer(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    levels = np.arange(-50.0, -4.0, 1.0)
    fundamental = levels + 12.0
    lower = 3 * levels + 12.0 - 2 * 6.0
    upper = 3 * levels + 12.0 - 2 * 8.0
    lines = "".join(f"{a},{b},{c},{d}\n" for a, b, c, d in zip(levels, fundamental, lower, upper))
    (folder / "model_two_tone.csv").write_text("level_dbm,fundamental_dbm,lower_dbm,upper_dbm\n" + lines)
    iip3 = datasheet_plots.plot_two_tone(str(folder), str(tmp_path / "two_tone.png"), "test run")
    assert iip3 == pytest.approx(6.0, abs=0.01)


def test_plots_garbled_input_fails(tmp_path):
    folder = extracted_folder(tmp_path / "datasheet" / "spec" / "phase" / "tt")
    (folder / "phase.csv").write_text("phase_deg,dc_mv\n0,1\n30,x\n60,3\n")
    result = run(["tools/datasheet_plots.py", "--phase", folder, "--out", tmp_path, "--commit", "abc1234"])
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_plots_missing_folder_fails(tmp_path):
    result = run(["tools/datasheet_plots.py", "--phase", tmp_path / "absent", "--out", tmp_path, "--commit", "abc1234"])
    assert result.returncode == 1
    result = run(["tools/datasheet_plots.py", "--out", tmp_path, "--commit", "abc1234"])
    assert result.returncode == 1


def test_run_name_from_the_folder(tmp_path):
    folder = tmp_path / "picquad" / "spec" / "p1db" / "tt"
    folder.mkdir(parents=True)
    assert datasheet_plots.run_name(str(folder), "abc1234") == \
        "picquad configuration, p1db bench at tt, commit abc1234"


@pytest.mark.parametrize("where, commit", [("somewhere", "abc1234"), ("picquad/spec/p1db/tt", "")],
                         ids=["not-a-run-folder", "no-commit"])
def test_run_name_refuses(tmp_path, where, commit):
    folder = tmp_path / where
    folder.mkdir(parents=True)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.run_name(str(folder), commit)


def write_transistor_log(folder, windows):
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for index, (tone, fundamental, lower, upper) in enumerate(windows, 1):
        lines += [f"window{index}_tone_dbm = {tone}", f"window{index}_if100_dbm = {fundamental}",
                  f"window{index}_im90_dbm = {lower}", f"window{index}_im120_dbm = {upper}"]
    (folder / "command.log").write_text("two_tone: progress\n" + "\n".join(lines) + "\n")


def test_transistor_products_in_window_order(tmp_path):
    write_transistor_log(tmp_path / "two", [(-25.0, -13.0, -70.0, -72.0), (-20.0, -8.0, -55.0, -57.0)])
    points = datasheet_plots.transistor_products(str(tmp_path / "two"))
    assert list(points["tone"]) == [-25.0, -20.0]
    assert list(points["im90"]) == [-70.0, -55.0]
    assert list(points["im120"]) == [-72.0, -57.0]


@pytest.mark.parametrize("windows", [[(-25.0, -13.0, -70.0, -72.0)], [(-25.0, -13.0, -70.0, -72.0),
                                                                       (-20.0, "x", -55.0, -57.0)]],
                         ids=["one-window", "garbled"])
def test_transistor_products_refuse(tmp_path, windows):
    write_transistor_log(tmp_path / "two", windows)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.transistor_products(str(tmp_path / "two"))


def test_plot_two_tone_with_transistors(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    levels = np.arange(-50.0, -4.0, 1.0)
    lines = "".join(f"{a},{a + 12},{3 * a},{3 * a - 4}\n" for a in levels)
    (folder / "model_two_tone.csv").write_text("level_dbm,fundamental_dbm,lower_dbm,upper_dbm\n" + lines)
    write_transistor_log(tmp_path / "two", [(-25.0, -13.0, -75.0, -79.0), (-20.0, -8.0, -60.0, -64.0)])
    iip3 = datasheet_plots.plot_two_tone(str(folder), str(tmp_path / "two_tone.png"), "test run",
                                         str(tmp_path / "two"), "transistor run")
    assert iip3 == pytest.approx(6.0, abs=0.01)
    assert 0 < os.path.getsize(tmp_path / "two_tone.png") < 100_000
