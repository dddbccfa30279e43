# Crossings table on made-up run folders

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings_table  # noqa: E402


def crossing_run(folder, name, text, log="post.log"):
    here = folder / name
    here.mkdir(parents=True)
    (here / log).write_text(text)


def two_by_two(folder, extra="", scale=1.0):
    """Two settings and two columns, each value telling its place."""
    for corner, base in (("tt_low", 10.0), ("ss_high", 20.0)):
        for temp, vdd, step in (("-40.0", "1.62", 1.0), ("85.0", "1.98", 2.0)):
            crossing_run(folder, f"{corner}{extra}_temp_{temp}_vdd_{vdd}",
                         f"gain: progress\ngain_db = {scale * (base + step)}\n")


def test_values_land_in_their_cells(tmp_path):
    two_by_two(tmp_path)
    two_by_two(tmp_path, extra="_gsel_1", scale=-1.0)
    values = crossings_table.collect(str(tmp_path), "gain_db", "")
    assert values[("tt_low", -40.0, 1.62)] == 11.0
    assert values[("ss_high", 85.0, 1.98)] == 22.0
    text = crossings_table.table(values, 1)
    lines = text.splitlines()
    assert lines[3:6] == ["   * - Process, passives", "     - -40 C, 1.62 V", "     - 85 C, 1.98 V"]
    assert lines[6:9] == ["   * - tt, low", "     - 11.0", "     - 12.0"]
    assert lines[9:12] == ["   * - ss, high", "     - 21.0", "     - 22.0"]


def test_extra_setting_picks_the_second_range(tmp_path):
    two_by_two(tmp_path)
    two_by_two(tmp_path, extra="_gsel_1", scale=-1.0)
    values = crossings_table.collect(str(tmp_path), "gain_db", "_gsel_1")
    assert values[("tt_low", -40.0, 1.62)] == -11.0
    assert len(values) == 4


def test_settings_after_the_supply_are_read(tmp_path):
    crossing_run(tmp_path, "ss_low_gsel_1_temp_-40.0_vdd_1.62_vpeak_0.028", "k = 1.04\n")
    crossing_run(tmp_path, "ss_low_temp_-40.0_vdd_1.62", "k = 1.2\n")
    assert crossings_table.collect(str(tmp_path), "k", "_gsel_1_vpeak_0.028") == {("ss_low", -40.0, 1.62): 1.04}
    assert crossings_table.collect(str(tmp_path), "k", "") == {("ss_low", -40.0, 1.62): 1.2}


@pytest.mark.parametrize("log", ["command.log", "run.log"])
def test_other_logs_are_read(tmp_path, log):
    crossing_run(tmp_path, "ff_high_temp_27.0_vdd_1.8", "skew_deg = 7.5\n", log=log)
    assert crossings_table.collect(str(tmp_path), "skew_deg", "") == {("ff_high", 27.0, 1.8): 7.5}


@pytest.mark.parametrize("text", ["gain: progress\n", "gain_db = fast\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    crossing_run(tmp_path, "tt_low_temp_27.0_vdd_1.8", text)
    with pytest.raises(crossings_table.TableError):
        crossings_table.collect(str(tmp_path), "gain_db", "")


def test_missing_cell_fails(tmp_path):
    two_by_two(tmp_path)
    crossing_run(tmp_path, "ff_low_temp_-40.0_vdd_1.62", "gain_db = 9.0\n")
    values = crossings_table.collect(str(tmp_path), "gain_db", "")
    with pytest.raises(crossings_table.TableError):
        crossings_table.table(values, 2)


def test_empty_folder_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "crossings_table.py"),
                             str(tmp_path), "gain_db"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no crossing run" in result.stderr
