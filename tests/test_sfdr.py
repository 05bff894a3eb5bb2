# ----------------------------------------------------------------------------
# test_sfdr.py    known answers for the track-and-hold SFDR
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "meas", "sfdr.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "meas"))
import sfdr  # noqa: E402

COUNT = 1024
CYCLES = 3
PERIOD = 156.25e-9
FULL_SCALE = 0.8
PEAK = 0.5657


def peak_at(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


def record(spurs=(), offset=0.01, peak=PEAK):
    """Held samples of a sine in bin CYCLES plus (bin, dBc) spurs."""
    index = np.arange(COUNT)
    values = offset + peak * np.sin(2 * np.pi * CYCLES * index / COUNT + 0.3)
    for spur_bin, dbc in spurs:
        values += peak * 10 ** (dbc / 20) * np.cos(2 * np.pi * spur_bin * index / COUNT)
    return np.column_stack([2e-6 + index * PERIOD, values])


def write(path, data):
    np.savetxt(path, data, fmt="%.12e")


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, "--file", str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


# ============================================================================
# Known answers
# ============================================================================

def test_third_harmonic_at_90_dbc(tmp_path):
    path = tmp_path / "held.txt"
    write(path, record([(3 * CYCLES, -90)]))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_db"] == pytest.approx(90, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-90, abs=0.1)


def test_third_harmonic_at_84_5_dbc_at_exactly_minus_3_dbfs(tmp_path):
    path = tmp_path / "held.txt"
    write(path, record([(3 * CYCLES, -84.5)], peak=peak_at(-3)))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_db"] == pytest.approx(84.5, abs=0.1)
    assert figures["fundamental_dbfs"] == pytest.approx(-3, abs=0.01)


def test_spur_at_42_dbc():
    sfdr_db, hd3_dbc, spur_bin = sfdr.sfdr(record([(2 * CYCLES, -42)])[:, 1], CYCLES)
    assert sfdr_db == pytest.approx(42, abs=0.1)
    assert spur_bin == 2 * CYCLES
    assert hd3_dbc < -200


def test_nyquist_spur_is_not_halved():
    sfdr_db, _, spur_bin = sfdr.sfdr(record([(COUNT // 2, -80)])[:, 1], CYCLES)
    assert spur_bin == COUNT // 2
    assert sfdr_db == pytest.approx(80 - 10 * np.log10(2), abs=0.1)


def test_dc_offset_is_not_a_spur():
    sfdr_db, _, _ = sfdr.sfdr(record([(3 * CYCLES, -95)], offset=0.3)[:, 1], CYCLES)
    assert sfdr_db == pytest.approx(95, abs=0.1)


@pytest.mark.parametrize("spurs, worst_bin, worst_db", [
    ([(3 * CYCLES, -95), (400, -86)], 400, 86),
    ([(3 * CYCLES, -86), (400, -95)], 3 * CYCLES, 86),
    ([(2, -88), (3 * CYCLES, -93)], 2, 88),
    ([(2, -93), (3 * CYCLES, -88)], 3 * CYCLES, 88),
])
def test_largest_spur_wins_in_either_order(spurs, worst_bin, worst_db):
    sfdr_db, _, spur_bin = sfdr.sfdr(record(spurs)[:, 1], CYCLES)
    assert spur_bin == worst_bin
    assert sfdr_db == pytest.approx(worst_db, abs=0.1)


def test_folded_third_harmonic():
    assert sfdr.folded_bin(3, 3, COUNT) == 9
    assert sfdr.folded_bin(3, 400, COUNT) == 176


def test_case_file(tmp_path):
    result, figures = run(os.path.join(CASES, "held_hd3_90.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_db"] == pytest.approx(90, abs=0.1)


# ============================================================================
# Level of the fundamental
# ============================================================================

def test_deck_level_is_minus_3_dbfs():
    # 0.28284 V on each side, as the deck drives it
    level = sfdr.fundamental_dbfs(record(peak=2 * 0.28284)[:, 1], CYCLES)
    assert level == pytest.approx(-3.01, abs=0.005)


@pytest.mark.parametrize("dbfs", [-3.18, -2.82])
def test_level_inside_the_window_passes(tmp_path, dbfs):
    path = tmp_path / "held.txt"
    write(path, record([(3 * CYCLES, -90)], peak=peak_at(dbfs)))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["fundamental_dbfs"] == pytest.approx(dbfs, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(90, abs=0.1)


@pytest.mark.parametrize("peak, shown", [
    (PEAK / 2, "at -9.03 dBFS"),
    (PEAK * 2, "at 3.01 dBFS"),
    (PEAK * 1e3, "at 56.99 dBFS"),
    (peak_at(-3.3), "at -3.30 dBFS"),
    (peak_at(-2.7), "at -2.70 dBFS"),
], ids=["half", "double", "millivolts", "minus_3_3", "minus_2_7"])
def test_level_outside_the_window_fails(tmp_path, peak, shown):
    path = tmp_path / "held.txt"
    write(path, record([(3 * CYCLES, -90)], peak=peak))
    result, figures = run(path)
    assert result.returncode != 0
    assert shown in result.stderr
    assert "expected -3.00 dBFS within 0.20 dB" in result.stderr
    assert not figures


def test_inverted_record_keeps_its_level():
    data = record([(3 * CYCLES, -90)])
    level = sfdr.fundamental_dbfs(-data[:, 1], CYCLES)
    assert level == pytest.approx(20 * np.log10(PEAK / FULL_SCALE), abs=0.001)


def test_check_level_limits():
    sfdr.check_level(-3.19)
    sfdr.check_level(-2.81)
    for level in (-3.21, -2.79, float("nan"), float("-inf")):
        with pytest.raises(sfdr.MeasureError):
            sfdr.check_level(level)


# ============================================================================
# Bad input
# ============================================================================

def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "no sample file" in result.stderr


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "held.txt"
    shutil.copy(os.path.join(CASES, "held_garbled.txt"), path)
    result, figures = run(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not figures


def test_extra_field_fails(tmp_path):
    data = record()
    path = tmp_path / "held.txt"
    write(path, np.column_stack([data, data[:, 1]]))
    result, _ = run(path)
    assert result.returncode != 0


@pytest.mark.parametrize("kept", [1000, 1023, 0])
def test_short_record_fails(tmp_path, kept):
    path = tmp_path / "held.txt"
    write(path, record()[:kept])
    result, figures = run(path)
    assert result.returncode != 0
    assert f"{kept} samples" in result.stderr
    assert not figures


def put_nan(data):
    data[500, 1] = np.nan


def shift_times(data):
    data[600:, 0] += PERIOD / 2


@pytest.mark.parametrize("damage", [put_nan, shift_times], ids=["nan", "uneven_times"])
def test_damaged_record_fails(tmp_path, damage):
    data = record()
    damage(data)
    path = tmp_path / "held.txt"
    write(path, data)
    result, _ = run(path)
    assert result.returncode != 0


def test_fundamental_in_wrong_bin_fails(tmp_path):
    data = record()
    index = np.arange(COUNT)
    data[:, 1] = PEAK * np.sin(2 * np.pi * 4 * index / COUNT)
    path = tmp_path / "held.txt"
    write(path, data)
    result, _ = run(path)
    assert result.returncode != 0
    assert "bin 4" in result.stderr


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert result.returncode != 0
