# ----------------------------------------------------------------------------
# test_sndr.py    known answers for the in-band SNDR
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "meas", "sndr.py")
sys.path.insert(0, os.path.join(ROOT, "meas"))
import sndr  # noqa: E402
from test_ones import VDD, waves, write  # noqa: E402

COUNT = 1024
SIGNAL_BIN = 7
BAND_BINS = 32
SIGNAL_AMPLITUDE = 10 ** (-3 / 20)


def tone(amplitude, index, phase=0.3):
    n = np.arange(COUNT)
    return amplitude * np.cos(2 * np.pi * index * n / COUNT + phase)


def record(noise_amplitudes):
    values = tone(SIGNAL_AMPLITUDE, SIGNAL_BIN)
    for index, amplitude in noise_amplitudes.items():
        values = values + tone(amplitude, index, phase=0.1 * index)
    return values


# ============================================================================
# Known answers
# ============================================================================

def test_tones_in_band_give_exact_answer():
    # two in-band tones of 1e-3 and 2e-3, one out of band that must not count
    values = record({12: 1e-3, 30: 2e-3, 40: 0.1})
    expected = 10 * np.log10(SIGNAL_AMPLITUDE ** 2 / (1e-3 ** 2 + 2e-3 ** 2))
    result, signal_dbfs = sndr.sndr_db(values, SIGNAL_BIN, BAND_BINS)
    assert result == pytest.approx(expected, abs=0.01)
    assert signal_dbfs == pytest.approx(-3.0, abs=0.01)


def test_white_noise_gives_its_share_of_the_band():
    sigma = 1e-3
    noise = np.random.default_rng(3).normal(0, sigma, COUNT)
    values = tone(SIGNAL_AMPLITUDE, SIGNAL_BIN) + noise
    # the band holds 32 of the 512 bins above DC
    expected = 10 * np.log10((SIGNAL_AMPLITUDE ** 2 / 2) / (sigma ** 2 * BAND_BINS / (COUNT / 2)))
    result, _ = sndr.sndr_db(values, SIGNAL_BIN, BAND_BINS)
    assert result == pytest.approx(expected, abs=1.5)


def test_half_amplitude_reads_six_db_lower():
    noise = {12: 1e-3}
    full, _ = sndr.sndr_db(record(noise), SIGNAL_BIN, BAND_BINS)
    half, half_dbfs = sndr.sndr_db(record(noise) - tone(SIGNAL_AMPLITUDE / 2, SIGNAL_BIN), SIGNAL_BIN, BAND_BINS)
    assert full - half == pytest.approx(6.02, abs=0.05)
    assert half_dbfs == pytest.approx(-9.02, abs=0.05)


def test_wider_band_counts_the_tone_outside_it():
    values = record({12: 1e-3, 40: 1e-2})
    narrow, _ = sndr.sndr_db(values, SIGNAL_BIN, BAND_BINS)
    wide, _ = sndr.sndr_db(values, SIGNAL_BIN, 64)
    assert narrow - wide > 15


def test_wrong_signal_bin_fails():
    with pytest.raises(sndr.MeasureError, match="largest in-band tone"):
        sndr.sndr_db(record({12: 1e-3}), SIGNAL_BIN + 1, BAND_BINS)


# ============================================================================
# Bad records
# ============================================================================

@pytest.mark.parametrize("values", [np.ones(1000), np.ones(32)], ids=["not a power of two", "short"])
def test_bad_length_fails(values):
    with pytest.raises(sndr.MeasureError, match="power of two"):
        sndr.sndr_db(values, SIGNAL_BIN, BAND_BINS)


def test_not_a_number_fails():
    values = record({12: 1e-3})
    values[100] = np.nan
    with pytest.raises(sndr.MeasureError, match="not a number"):
        sndr.sndr_db(values, SIGNAL_BIN, BAND_BINS)


def test_band_beyond_nyquist_fails():
    with pytest.raises(sndr.MeasureError, match="do not fit"):
        sndr.sndr_db(record({}), SIGNAL_BIN, COUNT)


# ============================================================================
# Command line, from a waveform file
# ============================================================================

def bitstream_of(values):
    """First-order delta-sigma of the values, bits 0 and 1."""
    state, bits = 0.0, []
    for value in values:
        bit = 1 if state >= 0 else 0
        state += value - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


def run_script(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, "--file", str(path), "--vdd", str(VDD),
                           "--signal-bin", str(SIGNAL_BIN), "--band-bins", str(BAND_BINS), *extra],
                          capture_output=True, text=True)


def test_script_reads_a_bitstream(tmp_path):
    bits = np.concatenate([np.ones(16, dtype=int), bitstream_of(tone(0.5, SIGNAL_BIN)), np.ones(4, dtype=int)])
    path = tmp_path / "dout.txt"
    write(path, waves(bits))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert float(figures["sndr_signal_dbfs"]) == pytest.approx(-6.02, abs=0.3)
    assert float(figures["sndr_db"]) > 20


def test_script_fails_on_short_record(tmp_path):
    bits = np.concatenate([np.ones(16, dtype=int), bitstream_of(tone(0.5, SIGNAL_BIN))[:900]])
    path = tmp_path / "dout.txt"
    write(path, waves(bits))
    result = run_script(path)
    assert result.returncode == 1
    assert "needed" in result.stderr


def test_script_fails_without_file(tmp_path):
    result = run_script(tmp_path / "missing.txt")
    assert result.returncode == 1
    assert "no waveform file" in result.stderr
