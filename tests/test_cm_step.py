# ----------------------------------------------------------------------------
# test_cm_step.py    known answers for the common-mode margin
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "meas", "cm_step.py")
sys.path.insert(0, os.path.join(ROOT, "meas"))
import cm_step  # noqa: E402

CYCLES = np.arange(13)
FINAL = 0.45


def first_order(ratio, final=FINAL):
    """Zero in the cycle before the step, then the sampled response."""
    return np.concatenate([[0.0], final * (1 - ratio ** (CYCLES + 1))])


def complex_pair(radius, angle_deg, final=FINAL):
    pole = radius * np.exp(1j * math.radians(angle_deg))
    return np.concatenate([[0.0], final * (1 - np.real(pole ** (CYCLES + 1)))])


def write(path, phase1, phase2, header="cycle phase1_mv phase2_mv"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for cycle, (one, two) in enumerate(zip(phase1, phase2), start=-1):
            handle.write(f"{cycle} {one:.9e} {two:.9e}\n")


def run(path):
    return subprocess.run([sys.executable, SCRIPT, "--file", str(path)],
                          capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values


# ============================================================================
# Single modes
# ============================================================================

@pytest.mark.parametrize("ratio", [0.6, 0.3, -0.1])
def test_first_order_margin(ratio):
    expected = 90 - math.degrees(math.asin((1 - ratio) / 2))
    result = cm_step.phase_figures(first_order(ratio))
    assert result["margin"] == pytest.approx(expected, abs=1.0)
    assert result["decay"] == pytest.approx(abs(ratio), abs=0.01)


def test_first_order_with_noise():
    noise = np.concatenate([[0.0], np.random.default_rng(3).normal(0, 0.001, len(CYCLES))])
    result = cm_step.phase_figures(first_order(0.6) + noise)
    assert len(result["poles"]) == 1
    assert result["margin"] == pytest.approx(78.5, abs=1.0)


def test_forced_dac_pattern_is_not_a_mode():
    # a steady 2-cycle component of 0.5% of the level, as the DAC pattern
    # leaves in the difference of the two copies
    pattern = np.concatenate([[0.0], 0.005 * FINAL * (-1.0) ** CYCLES])
    result = cm_step.phase_figures(first_order(0.6) + pattern)
    assert result["margin"] == pytest.approx(78.5, abs=1.0)
    assert result["decay"] == pytest.approx(0.6, abs=0.01)


def test_alternating_reads_low():
    result = cm_step.phase_figures(first_order(-0.6))
    assert result["margin"] < 40
    assert result["decay"] == pytest.approx(0.6, abs=0.01)


def test_weak_alternating_mode_beside_main_mode():
    response = first_order(0.5) + np.concatenate([[0.0], 0.03 * FINAL * (-0.6) ** CYCLES])
    result = cm_step.phase_figures(response)
    assert result["margin"] < 40
    assert result["decay"] == pytest.approx(0.6, abs=0.02)


def test_complex_pair():
    zeta = -math.log(0.7) / abs(complex(math.log(0.7), math.radians(60)))
    expected = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    result = cm_step.phase_figures(complex_pair(0.7, 60))
    assert result["margin"] == pytest.approx(expected, abs=1.0)
    assert 30 < result["margin"] < 40
    assert result["decay"] == pytest.approx(0.7, abs=0.01)


def test_growing_response_reads_zero():
    result = cm_step.phase_figures(first_order(-1.05))
    assert result["margin"] == 0.0


# ============================================================================
# Worse phase end
# ============================================================================

@pytest.mark.parametrize("order", ["good first", "bad first"])
def test_worse_phase_end(tmp_path, order):
    good, bad = first_order(0.6), first_order(-0.5)
    pair = (good, bad) if order == "good first" else (bad, good)
    path = tmp_path / "cm_step.txt"
    write(path, *pair)
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["pm_cm_deg"] == pytest.approx(90 - math.degrees(math.asin(0.75)), abs=1.0)
    assert values["cm_decay_per_cycle"] == pytest.approx(0.6, abs=0.01)
    assert values["cm_overshoot_pct"] == pytest.approx(50, abs=1.0)


# ============================================================================
# Bad input
# ============================================================================

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "pm_cm_deg" not in result.stdout


def test_missing_column(tmp_path):
    path = tmp_path / "cm_step.txt"
    write(path, first_order(0.6), first_order(0.6), header="cycle phase1_mv other_mv")
    result = run(path)
    assert result.returncode != 0
    assert "pm_cm_deg" not in result.stdout


def test_garbled_value(tmp_path):
    path = tmp_path / "cm_step.txt"
    write(path, first_order(0.6), first_order(0.6))
    text = path.read_text().splitlines()
    text[5] = "4 0.1e-3 nan"
    path.write_text("\n".join(text) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "pm_cm_deg" not in result.stdout


def test_overshoot_against_the_whole_step():
    record = np.concatenate([[0.0], FINAL * np.array([1.5, 0.95] + [1.0] * (len(CYCLES) - 2))])
    assert cm_step.overshoot_pct(record) == pytest.approx(50, abs=0.1)


def test_partial_first_sample_is_not_an_excursion():
    record = np.concatenate([[0.0], FINAL * np.array([0.3, 1.24, 1.1] + [1.0] * (len(CYCLES) - 3))])
    assert cm_step.overshoot_pct(record) == pytest.approx(24, abs=0.1)


def test_overshoot_of_a_negative_step():
    record = np.concatenate([[0.0], -FINAL * np.array([1.2, 0.9] + [1.0] * (len(CYCLES) - 2))])
    assert cm_step.overshoot_pct(record) == pytest.approx(20, abs=0.1)


def test_no_overshoot_reads_zero():
    assert cm_step.overshoot_pct(first_order(0.3)) == pytest.approx(0, abs=0.01)


def test_response_before_step(tmp_path):
    path = tmp_path / "cm_step.txt"
    shifted = first_order(0.6) + 0.05
    write(path, shifted, first_order(0.6))
    result = run(path)
    assert result.returncode != 0
    assert "pm_cm_deg" not in result.stdout


def test_short_record(tmp_path):
    path = tmp_path / "cm_step.txt"
    write(path, first_order(0.6)[:5], first_order(0.6)[:5])
    result = run(path)
    assert result.returncode != 0


def test_flat_response(tmp_path):
    path = tmp_path / "cm_step.txt"
    write(path, np.zeros(len(CYCLES) + 1), np.zeros(len(CYCLES) + 1))
    result = run(path)
    assert result.returncode != 0
    assert "pm_cm_deg" not in result.stdout
