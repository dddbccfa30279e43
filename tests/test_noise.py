# Folded noise script on synthetic noise plots

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LO = 3e9
IF = 1e6
FREQUENCIES = (IF, LO - IF, LO + IF, 3 * LO - IF, 3 * LO + IF, 5 * LO - IF, 5 * LO + IF)

CORE = """* test core
.subckt gilbert_core VDD VSS gp gn lp ln op on
XMp1 sp gp dp VSS sky130_fd_pr__nfet_01v8 w=96 l=0.25
XRs1 dp VSS sky130_fd_pr__res_generic_po w=10 l=7.5
XMq1 on lp sp VSS sky130_fd_pr__nfet_01v8 w=64 l=0.25
XRl1a VDD op1
+ VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=11
XRl1b op1 op VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=11
Cw_sp sp VSS 15f
.ends gilbert_core
"""


def write_plot(path, frequency, sources):
    """Write one ASCII noise plot as ngspice's write command does."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + list(sources)
    values = [frequency, 1e-9, 1e-8] + list(sources.values())
    with open(path, "w") as handle:
        handle.write("Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\n")
        handle.write(f"No. Variables: {len(names)}\nNo. Points: 1\nVariables:\n")
        for index, name in enumerate(names):
            handle.write(f"\t{index}\t{name}\tvoltage-density\n")
        handle.write("Values:\n")
        handle.write(f" 0\t{values[0]:.15e}\n")
        for value in values[1:]:
            handle.write(f"\t{value:.15e}\n")


def write_case(folder, ahead_density, after_density, transfer_ratio=1.0):
    """A pair device ahead of the quad and a load after it, at every frequency."""
    for frequency in FREQUENCIES:
        sources = {
            "onoise.m.xcore.xmp1.msky130_fd_pr__nfet_01v8": ahead_density,
            "onoise.m.xcore.xmp1.msky130_fd_pr__nfet_01v8.id": ahead_density,
            "onoise_r.xcore.xrs1.rsky130_fd_pr__res_generic_po": ahead_density,
            "onoise_r.xcore.xrs1.rsky130_fd_pr__res_generic_po_1overf": ahead_density,
            "onoise_r.xcore.xrl1a.rbody": after_density,
            "onoise_r.xcore.xrl1a.rbody_1overf": after_density,
            "onoise_rrfp": 0.0,
        }
        write_plot(folder / f"noise_{frequency:g}", frequency, sources)
        transfer = 1000.0 if frequency == IF else 1000.0 * transfer_ratio
        with open(folder / f"transfer_{frequency:g}", "w") as handle:
            handle.write(f" {frequency:.10e}  {transfer:.10e} \n")
    with open(folder / "cells.spice", "w") as handle:
        handle.write(CORE)


def run(folder, *extra):
    arguments = ["--lo", LO, "--if", IF, "--harmonics", 1, 3, 5, "--ahead", "rrf", *extra]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, os.path.join("measure", "noise.py"), *map(str, arguments)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stderr, end="")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures, result.returncode


def expected(ahead_density, after_density, transfer_ratio=1.0):
    weights = sum((2 / (n * math.pi)) ** 2 for n in (1, 3, 5))
    # two sidebands of two sources ahead of the quad
    folded = 2 * 2 * weights * ahead_density ** 2 / transfer_ratio ** 2
    return math.sqrt(after_density ** 2 + folded) * 1e9


def test_known_fold(tmp_path):
    write_case(tmp_path, 20e-9, 15e-9)
    figures, code = run(tmp_path, "--core", "gilbert_core=xcore")
    assert code == 0
    assert figures["output_nv"] == pytest.approx(expected(20e-9, 15e-9), rel=1e-3)
    assert figures["after_nv"] == pytest.approx(15.0, rel=1e-3)


def test_fold_uses_the_transfer_ratio(tmp_path):
    write_case(tmp_path, 20e-9, 15e-9, transfer_ratio=2.0)
    figures, code = run(tmp_path, "--core", "gilbert_core=xcore")
    assert code == 0
    assert figures["output_nv"] == pytest.approx(expected(20e-9, 15e-9, 2.0), rel=1e-3)
    assert figures["ahead_nv"] == pytest.approx(expected(20e-9, 0.0, 2.0), rel=1e-3)


def test_without_the_core_the_pair_counts_at_baseband(tmp_path):
    write_case(tmp_path, 20e-9, 15e-9)
    figures, code = run(tmp_path, "--ahead", "xcore.xrs1")
    assert code == 0
    assert figures["after_nv"] == pytest.approx(math.hypot(15.0, 20.0), rel=1e-3)


def test_unmatched_source_fails(tmp_path):
    write_case(tmp_path, 20e-9, 15e-9)
    figures, code = run(tmp_path, "--core", "gilbert_core=xcore", "--ahead", "xnothere")
    assert code != 0
    assert "output_nv" not in figures


def test_core_device_without_noise_fails(tmp_path):
    """The degeneration resistor is ahead of the quad but has no noise entry here."""
    write_case(tmp_path, 20e-9, 15e-9)
    core = CORE.replace(".ends", "XRs9 dp VSS sky130_fd_pr__res_generic_po w=1 l=1\n.ends")
    with open(tmp_path / "cells.spice", "w") as handle:
        handle.write(core)
    _, code = run(tmp_path, "--core", "gilbert_core=xcore")
    assert code != 0


def test_missing_core_fails(tmp_path):
    write_case(tmp_path, 20e-9, 15e-9)
    _, code = run(tmp_path, "--core", "other_core=xcore")
    assert code != 0


def test_garbled_plot_fails(tmp_path):
    write_case(tmp_path, 20e-9, 15e-9)
    path = tmp_path / f"noise_{LO - IF:g}"
    text = path.read_text().replace("Values:", "Valuez:")
    path.write_text(text)
    figures, code = run(tmp_path, "--core", "gilbert_core=xcore")
    assert code != 0
    assert "output_nv" not in figures
