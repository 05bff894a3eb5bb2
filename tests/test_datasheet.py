# ----------------------------------------------------------------------------
# test_datasheet.py    datasheet tables from run folders
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))

import datasheet

MODEL_KEYS = ["a1_db", "loop1_mhz", "slew1_v_per_us", "a2_db", "loop2_mhz", "slew2_v_per_us",
              "comparator_offset_mv", "hd3_dbc", "ota1_noise_uv", "sndr_fast_db", "settle1_error_pct"]


def model_runs(tmp_path, sndr):
    for corner, value in sndr.items():
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"{key} = 1.5" for key in MODEL_KEYS] + [f"sndr_precise_db = {value}"]
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_rows_table_places_each_corner(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "density_fast,typ,60,of 96,extracted\n"
        "density_fast,slow,59,of 96,extracted\n"
        "density_fast,fast,61,of 96,extracted\n")
    values = datasheet.read_values(str(tmp_path))
    rows = [{"name": "density_fast", "min": 56, "max": 64, "unit": "of 96", "about": "Ones"}]
    table = datasheet.rows_section(rows, values, "run X")
    line = [text for text in table.splitlines() if text.startswith("| Ones")][0]
    assert "| 60 | 59 | 61 | extracted |" in line
    assert "56 to 64 of 96" in line


def test_samples_give_their_range(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "offset,typ seed 1,2.5,mV,schematic\n"
        "offset,typ seed 2,-4,mV,schematic\n")
    values = datasheet.read_values(str(tmp_path))
    table = datasheet.rows_section([{"name": "offset", "max": 20, "unit": "mV"}], values, "run X")
    assert "-4 to 2.5 (2 samples)" in table


@pytest.mark.parametrize("order", [("typ", "slow", "fast"), ("fast", "typ", "slow")])
def test_worst_model_corner_is_the_lowest(tmp_path, order):
    sndr = dict(zip(order, (85.0, 81.5, 84.0)))
    model_runs(tmp_path, sndr)
    text, _ = datasheet.model_section(str(tmp_path), "run X", "")
    worst = order[1]
    assert f"worst corner of the precise-mode SNDR is {worst}, at 81.5 dB" in text


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path))


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row;where;value\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path))


def test_model_run_without_a_figure_fails(tmp_path):
    model_runs(tmp_path, {"typ": 84.0, "slow": 85.0})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_section(str(tmp_path), "run X", "")
