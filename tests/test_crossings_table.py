# Crossings table on made-up signoff values

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(run, lines, header=HEADER):
    spec = run / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(header + "".join(line + "\n" for line in lines))


def two_by_two(row="gain_crossings", extra="", scale=1.0):
    """Two settings and two columns, each value telling its place."""
    lines = []
    for corner, base in (("tt_low", 10.0), ("ss_high", 20.0)):
        for temp, vdd, step in (("-40.0", "1.62", 1.0), ("85.0", "1.98", 2.0)):
            lines.append(f"{row},{corner}{extra} temp={temp} vdd={vdd},{scale * (base + step)},dB,schematic")
    return lines


def test_values_land_in_their_cells(tmp_path):
    write_values(tmp_path, two_by_two() + two_by_two("gain_high_crossings", " gsel=1", -1.0))
    values = crossings_table.collect(str(tmp_path), "gain_crossings")
    assert values[("tt_low", -40.0, 1.62)] == 11.0
    assert values[("ss_high", 85.0, 1.98)] == 22.0
    lines = crossings_table.table(values, 1).splitlines()
    assert lines[3:6] == ["   * - Process, passives", "     - -40 C, 1.62 V", "     - 85 C, 1.98 V"]
    assert lines[6:9] == ["   * - tt, low", "     - 11.0", "     - 12.0"]
    assert lines[9:12] == ["   * - ss, high", "     - 21.0", "     - 22.0"]


def test_row_picks_the_second_range(tmp_path):
    write_values(tmp_path, two_by_two() + two_by_two("gain_high_crossings", " gsel=1", -1.0))
    values = crossings_table.collect(str(tmp_path), "gain_high_crossings")
    assert values[("tt_low", -40.0, 1.62)] == -11.0
    assert len(values) == 4


def test_settings_after_the_supply_are_read(tmp_path):
    write_values(tmp_path, ["k_high,ss_low gsel=1 temp=-40.0 vdd=1.62 vpeak=0.028,1.04,,extracted"])
    assert crossings_table.collect(str(tmp_path), "k_high") == {("ss_low", -40.0, 1.62): 1.04}


@pytest.mark.parametrize("line", ["gain_crossings,tt_low temp=27.0 vdd=1.8,fast,dB,schematic",
                                  "gain_crossings,tt_low vdd=1.8,12.0,dB,schematic"])
def test_garbled_value_or_place_fails(tmp_path, line):
    write_values(tmp_path, [line])
    with pytest.raises(crossings_table.TableError):
        crossings_table.collect(str(tmp_path), "gain_crossings")


def test_missing_header_or_row_fails(tmp_path):
    write_values(tmp_path / "a", two_by_two(), header="")
    with pytest.raises(crossings_table.TableError):
        crossings_table.collect(str(tmp_path / "a"), "gain_crossings")
    write_values(tmp_path / "b", two_by_two())
    with pytest.raises(crossings_table.TableError):
        crossings_table.collect(str(tmp_path / "b"), "skew_crossings")


def test_missing_cell_fails(tmp_path):
    write_values(tmp_path, two_by_two() + ["gain_crossings,ff_low temp=-40.0 vdd=1.62,9.0,dB,schematic"])
    values = crossings_table.collect(str(tmp_path), "gain_crossings")
    with pytest.raises(crossings_table.TableError):
        crossings_table.table(values, 2)


def test_missing_run_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "crossings_table.py"),
                             str(tmp_path), "gain_crossings"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "values.csv is missing" in result.stderr
