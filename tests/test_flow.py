"""Flow figure tests on hand-written reports."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "figures.py"


def run(folder, sta=("slow=sta_a.log", "fast=sta_b.log"), route_log="route.log",
        route_drc="route_drc.rpt", klayout="drc.lyrdb"):
    args = [sys.executable, str(SCRIPT), "--sta",
            *[f"{entry.split('=')[0]}={folder / entry.split('=')[1]}" for entry in sta],
            "--route-log", str(folder / route_log), "--route-drc", str(folder / route_drc),
            "--klayout", str(folder / klayout)]
    print("running", " ".join(args))
    result = subprocess.run(args, capture_output=True, text=True)
    print(result.stdout)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return result.returncode, figures


@pytest.fixture
def cases(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def test_worst_of_each_corner(cases):
    # Setup is worst in a, hold in b
    status, figures = run(cases)
    assert status == 0
    assert figures == {"setup_slack_ns": 47.901, "hold_slack_ns": 0.213, "violations": 6}


def test_worst_in_either_order(cases):
    status, figures = run(cases, sta=("slow=sta_b.log", "fast=sta_a.log"))
    assert status == 0
    assert figures["setup_slack_ns"] == 47.901
    assert figures["hold_slack_ns"] == 0.213


def test_negative_slack_keeps_its_sign(cases):
    status, figures = run(cases, sta=("slow=sta_a.log", "fast=sta_negative.log"))
    assert status == 0
    assert figures["setup_slack_ns"] == -0.125
    assert figures["hold_slack_ns"] == 0.3


def test_clean_reports_count_zero(cases):
    (cases / "route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 0.\n"
        "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    (cases / "route_drc.rpt").write_text("")
    text = (cases / "drc.lyrdb").read_text()
    start, end = text.index(" <items>"), text.index(" </items>")
    (cases / "drc.lyrdb").write_text(text[:start] + " <items>\n" + text[end:])
    status, figures = run(cases)
    assert status == 0
    assert figures["violations"] == 0


@pytest.mark.parametrize("name", ["sta_b.log", "route.log", "route_drc.rpt", "drc.lyrdb"])
def test_missing_report_fails(cases, name):
    (cases / name).unlink()
    status, figures = run(cases)
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("name, old, new", [
    ("sta_b.log", "sta done\n", ""),
    ("sta_b.log", "clocks 2", "clocks 1"),
    ("sta_b.log", "hold_slack 0.2130", "hold_slack INF"),
    ("sta_b.log", "hold_slack 0.2130", "hold_slack 1e+30"),
    ("sta_b.log", "hold_slack 0.2130", "hold_slack 0.2130\nhold_slack 0.1"),
    ("sta_a.log", "setup_slack 47.9009", "setup_slack 47.9x"),
    ("sta_a.log", "setup_slack 47.9009", "setup_slack 0.0000"),
    ("sta_b.log", "0.213   slack (MET)", "0.213   slack"),
    ("sta_b.log", "hold paths\n", ""),
    ("route.log", "Number of violations = 3.", "Number of violations = 4."),
    ("route.log", "Found 1 net violations.", "Found net violations."),
    ("drc.lyrdb", "</report-database>", ""),
    ("drc.lyrdb", "<items>", "<things>"),
])
def test_garbled_report_fails(cases, name, old, new):
    path = cases / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    status, figures = run(cases)
    assert status != 0
    assert figures == {}


def test_deck_without_rules_fails(cases):
    path = cases / "drc.lyrdb"
    text = path.read_text()
    start, end = text.index(" <categories>"), text.index(" </categories>")
    path.write_text(text[:start] + " <categories>\n" + text[end:])
    status, figures = run(cases)
    assert status != 0
