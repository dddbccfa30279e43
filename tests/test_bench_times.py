# CPU time report on made-up signoff run folders

import io
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "bench_times")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import bench_times  # noqa: E402


def deck_run(folder, bench, point, text, group=None):
    """Write one deck run's folder as signoff leaves it."""
    base = folder if group is None else folder / "faults" / group / "run"
    here = base / "spec" / bench / point
    here.mkdir(parents=True)
    (here / "run.sp").write_text("* deck\n")
    (here / "run.log.cmd").write_text("cd here && ngspice -b run.sp\n")
    if text is not None:
        (here / "run.log").write_text(text)
    return here


def command_run(folder, bench, point, text):
    here = folder / "spec" / bench / point
    here.mkdir(parents=True)
    (here / "command.log.cmd").write_text("cd here && bash -c command\n")
    (here / "command.log").write_text(text)
    return here


def analysis(seconds):
    return f"k = 1.3\nTotal analysis time (seconds) = {seconds}\nNote: Simulation executed from .control section\n"


def run_script(*arguments):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "bench_times.py"), *map(str, arguments)],
                            capture_output=True, text=True)
    print(result.stdout, end="")
    return result.stdout, result.returncode


def known_folder(folder):
    deck_run(folder, "gain", "tt", analysis(120.5))
    deck_run(folder, "gain", "slow", analysis(80.0))
    deck_run(folder, "sign", "tt", analysis(50.0))
    deck_run(folder, "sign", "tt_sample_1", analysis(70.0))
    command_run(folder, "model", "tt", "model: fitted\ngain_db = 12.9\ncpu_s = 95.25\n")
    deck_run(folder, "gain", "tt", analysis(60.0), group="replica_degeneration_decimal")


# Sums

def test_known_folder_sums_each_bench(tmp_path):
    folder = tmp_path / "picquad"
    known_folder(folder)
    totals, errors = bench_times.bench_totals(str(folder))
    assert errors == []
    assert totals[("", "gain")] == [2, pytest.approx(200.5), 0]
    assert totals[("", "sign")] == [2, pytest.approx(120.0), 0]
    assert totals[("", "model")] == [1, pytest.approx(95.25), 0]
    assert totals[("replica_degeneration_decimal", "gain")] == [1, pytest.approx(60.0), 0]


def test_known_folder_total_and_exit(tmp_path):
    folder = tmp_path / "picquad"
    known_folder(folder)
    output, code = run_script(folder, "--wall", 300)
    assert code == 0
    assert "bench_times: picquad: 476 CPU s in its runs" in output
    assert "476 CPU s in the runs of every configuration, 300 s of wall time" in output
    assert "| picquad | gain, rerun in faults/replica_degeneration_decimal | 1 | 60 | 60.0 | measured |" in output


def test_two_folders_add_up(tmp_path):
    known_folder(tmp_path / "picquad")
    deck_run(tmp_path / "gilbert_core", "gain", "tt", analysis(33.0))
    output, code = run_script(tmp_path / "picquad", tmp_path / "gilbert_core")
    assert code == 0
    assert "509 CPU s in the runs of every configuration" in output


@pytest.mark.parametrize("first, second", [(10.0, 30.0), (30.0, 10.0)], ids=["rising", "falling"])
def test_analysis_time_takes_the_larger(tmp_path, first, second):
    here = deck_run(tmp_path, "gain", "tt", analysis(first) + analysis(second))
    seconds, estimated = bench_times.deck_time(str(here / "run.log"))
    assert seconds == pytest.approx(30.0)
    assert not estimated


def test_real_ngspice_log():
    seconds, estimated = bench_times.deck_time(os.path.join(CASES, "ngspice_run.log"))
    assert seconds == pytest.approx(0.196316)
    assert not estimated


# Estimates

def test_run_that_quit_early_is_an_estimate(tmp_path):
    here = deck_run(tmp_path / "picquad", "gain", "tt", "gain: not settled before the window\n")
    os.utime(here / "run.log.cmd", (1000.0, 1000.0))
    os.utime(here / "run.log", (1042.0, 1042.0))
    seconds, estimated = bench_times.deck_time(str(here / "run.log"))
    assert seconds == pytest.approx(42.0)
    assert estimated
    output, code = run_script(tmp_path / "picquad")
    assert code == 0
    assert "estimate: wall time of 1 of 1 runs" in output


def test_command_without_cpu_is_an_estimate(tmp_path):
    here = command_run(tmp_path, "flow", "tt", "flow: synthesis\nsetup_slack_ns = 47.9\n")
    os.utime(here / "command.log.cmd", (500.0, 500.0))
    os.utime(here / "command.log", (740.0, 740.0))
    assert bench_times.command_time(str(here / "command.log")) == (pytest.approx(240.0), True)


# Missing and garbled input

def test_missing_run_log_fails(tmp_path):
    folder = tmp_path / "picquad"
    known_folder(folder)
    deck_run(folder, "p1db", "tt", None)
    output, code = run_script(folder)
    assert code != 0
    assert "run.log is missing" in output
    assert "the sum is incomplete" in output


@pytest.mark.parametrize("text", ["Total analysis time (seconds) = 1.2.3\n", "Total analysis time (seconds) =\n",
                                  "Total analysis time (seconds) = nan\n", "Total analysis time (seconds) = -4\n"],
                         ids=["two-points", "empty", "nan", "negative"])
def test_garbled_analysis_time_fails(tmp_path, text):
    folder = tmp_path / "picquad"
    known_folder(folder)
    deck_run(folder, "p1db", "tt", text)
    _, code = run_script(folder)
    assert code != 0


@pytest.mark.parametrize("text", ["cpu_s = fast\n", "cpu_s = 1\ncpu_s = 2\n", "cpu_s\n"],
                         ids=["word", "twice", "no-value"])
def test_garbled_command_cpu_fails(tmp_path, text):
    here = command_run(tmp_path, "logic", "tt", "failures = 0\n" + text)
    with pytest.raises(bench_times.TimeError):
        bench_times.command_time(str(here / "command.log"))


def test_missing_command_file_fails(tmp_path):
    here = tmp_path / "spec" / "flow" / "tt"
    here.mkdir(parents=True)
    (here / "command.log").write_text("flow: started\n")
    with pytest.raises(bench_times.TimeError):
        bench_times.command_time(str(here / "command.log"))


def test_empty_folder_fails(tmp_path):
    (tmp_path / "picquad").mkdir()
    output, code = run_script(tmp_path / "picquad")
    assert code != 0
    assert "holds no run" in output


def test_absent_folder_fails(tmp_path):
    _, code = run_script(tmp_path / "absent")
    assert code != 0


# Process time of a whole signoff run

def test_process_time_of_a_failed_command():
    assert bench_times.process_time(os.path.join(CASES, "time_failed_run.txt")) == pytest.approx(0.69)


def test_process_time_beside_the_runs(tmp_path):
    known_folder(tmp_path / "picquad")
    (tmp_path / "cpu").mkdir()
    (tmp_path / "cpu" / "picquad.txt").write_text("512.50 20.25\n")
    out = io.StringIO()
    assert bench_times.report([str(tmp_path / "picquad")], str(tmp_path / "cpu"), 100.0, out) == 0
    assert "picquad: 476 CPU s in its runs, 533 CPU s for the whole signoff run" in out.getvalue()


@pytest.mark.parametrize("text", ["", "512.5\n", "512.5 x\n", "Command terminated by signal 9\n"],
                         ids=["empty", "one-cell", "word", "signal"])
def test_garbled_process_time_fails(tmp_path, text):
    path = tmp_path / "picquad.txt"
    path.write_text(text)
    with pytest.raises(bench_times.TimeError):
        bench_times.process_time(str(path))


def test_missing_process_time_fails(tmp_path):
    known_folder(tmp_path / "picquad")
    output, code = run_script(tmp_path / "picquad", "--process-dir", tmp_path / "cpu")
    assert code != 0
    assert "picquad.txt is missing" in output
