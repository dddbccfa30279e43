"""Selftest bench measurement tests on a logic-only stand-in."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "selftest.spice"
STANDIN = ROOT / "tests" / "cases" / "selftest_standin.spice"



def test_tools_are_installed():
    # A missing simulator fails here, never skips the cases below
    assert shutil.which("ngspice") and shutil.which("iverilog")


def build_logic(folder):
    vvp = folder / "selftest.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "selftest_cosim", "-o", str(vvp),
         str(ROOT / "rtl" / "selftest.sv"), str(ROOT / "rtl" / "selftest_cosim.sv")],
        check=True,
    )
    logic = (ROOT / "netlist" / "selftest_logic.spice").read_text()
    logic = logic.replace("$ROOT/build/rtl/selftest.vvp", str(vvp))
    (folder / "selftest_logic.spice").write_text(logic)


def run_bench(folder, sign_model="d_xnor", bench_edits=()):
    build_logic(folder)
    standin = STANDIN.read_text().replace(
        ".model standin_sign d_xnor", f".model standin_sign {sign_model}")
    (folder / "picquad.spice").write_text(standin)

    deck = BENCH.read_text()
    title, rest = deck.split("\n", 1)
    deck = f"{title}\n.param vdd=1.8\n{rest}"
    deck = deck.replace(".include netlist/picquad.spice", ".include picquad.spice")
    deck = deck.replace(".include bench/load_strip.spice", f".include {ROOT / 'bench' / 'load_strip.spice'}")
    for old, new in bench_edits:
        assert old in deck
        deck = deck.replace(old, new)
    (folder / "selftest.spice").write_text(deck)

    print(f"running the selftest bench in {folder}")
    result = subprocess.run(["ngspice", "-b", "selftest.spice"], cwd=folder,
                            capture_output=True, text=True)
    figures = {}
    for name in ("pass", "signature_errors", "clocks_to_pass"):
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        if found:
            figures[name] = float(found[-1])
    return result.returncode, figures


def test_good_comparator_passes(tmp_path):
    status, figures = run_bench(tmp_path)
    assert status == 0
    assert figures == {"pass": 1, "signature_errors": 0, "clocks_to_pass": 18}


def test_inverted_comparator_fails(tmp_path):
    status, figures = run_bench(tmp_path, sign_model="d_xor")
    assert status == 0
    assert figures == {"pass": 0, "signature_errors": 4, "clocks_to_pass": 999}


def test_three_wrong_bits(tmp_path):
    status, figures = run_bench(tmp_path, sign_model="d_or")
    assert status == 0
    assert figures == {"pass": 0, "signature_errors": 3, "clocks_to_pass": 999}


def test_late_test_counts_from_reset(tmp_path):
    edits = [
        ("pwl(0 0 1.7u 0 1.701u {vdd})", "pwl(0 0 1.4u 0 1.401u {vdd})"),
        ("pwl(0 0 1.5u 0 1.501u {vdd})", "pwl(0 0 1.6u 0 1.601u {vdd})"),
    ]
    status, figures = run_bench(tmp_path, bench_edits=edits)
    assert status == 0
    assert figures == {"pass": 1, "signature_errors": 0, "clocks_to_pass": 20}


def test_missing_reset_release_fails(tmp_path):
    edits = [("pwl(0 0 1.7u 0 1.701u {vdd})", "pwl(0 0 3.7u 0)")]
    status, figures = run_bench(tmp_path, bench_edits=edits)
    assert status != 0
    assert "clocks_to_pass" not in figures
