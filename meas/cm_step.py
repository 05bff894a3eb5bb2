#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cm_step.py    common-mode margin from a sampled step response
# ----------------------------------------------------------------------------
"""Common-mode loop figures from the sampled step response of an OTA bench.

The deck writes ``cm_step.txt`` with ngspice's ``wrdata`` (``wr_singlescale``
and ``wr_vecnames`` set): a cycle index and the response at the end of each
phase, ``phase1_mv`` and ``phase2_mv``, one line per cycle. The first line is
the cycle before the step, where both copies must still agree, and the step
acts from the second line on.

The clocked loop seen once per cycle is a linear time-invariant map, so the
response is a constant plus a sum of modes p^m. The first difference of the
response removes the constant, and the matrix pencil of its Hankel matrix
gives the poles p. Modes whose singular value is below ``MODE_FLOOR`` of the
largest are left out, because a fit of a first-order response puts any
further pole wherever the solver noise leads it.

Each pole is mapped to a phase margin:

* real p: the sampled first-order loop k / (z - 1) with k = 1 - p, whose
  margin is 90 - asin(k / 2) degrees. A negative p is the alternating mode
  of a loop gain above 1, and p = -0.1 reads 56.6 degrees.
* complex p: the continuous pole pair s = ln(p) / T has the damping ratio
  zeta = -Re(s) / |s|, and a second-order loop with that damping has a margin
  of atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
* |p| at or above 1 reads 0 degrees.

The printed margin is the lowest over every mode and both phase ends, and the
decay is the largest |p|, so a weak alternating mode beside a well-damped main
mode still sets both figures.
"""

import argparse
import math
import os
import sys

import numpy as np

import run_folder

COLUMNS    = ("phase1_mv", "phase2_mv")
MIN_CYCLES = 13
MODE_FLOOR = 0.01
MAX_MODES  = 3
TAIL       = 4


class MeasureError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_response(path):
    try:
        header, data = run_folder.read_columns(path, COLUMNS, "response")
    except run_folder.BadRecord as error:
        raise MeasureError(str(error)) from None
    if len(data) < MIN_CYCLES:
        raise MeasureError(f"{path}: {len(data)} cycles, at least {MIN_CYCLES} needed")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return {name: data[:, header.index(name)] for name in COLUMNS}


# ============================================================================
# Poles
# ============================================================================

def fit(response, count):
    """Poles of COUNT modes (matrix pencil), their amplitudes and the rms residual.

    The 2-cycle DAC pattern of the two copies differs a little once the
    step has moved the operating point, which adds a component in (-1)^m
    that is forced, not a mode. The poles are therefore taken from the sum
    of neighbouring samples, which cancels it, and the amplitudes from a
    fit that holds a term for it.
    """
    paired = response[:-1] + response[1:]
    step = np.diff(paired)
    columns = MAX_MODES + 2
    hankel = np.array([step[row:row + columns] for row in range(len(step) - columns + 1)])
    _, _, right = np.linalg.svd(hankel, full_matrices=False)
    basis = right[:count].conj().T
    found = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])

    cycles = np.arange(len(response))
    terms = [np.ones(len(response)), (-1.0) ** cycles] + [pole ** cycles for pole in found]
    model = np.column_stack(terms)
    weights, *_ = np.linalg.lstsq(model, response.astype(complex), rcond=None)
    residual = np.sqrt(np.mean(np.abs(model @ weights - response) ** 2))
    return found, np.abs(weights[2:]), abs(weights[0]), residual


def poles(response):
    """Poles of the modes that the response shows above the solver noise.

    A further mode is taken only if every mode then stands above
    MODE_FLOOR of the final value and the rms residual falls to at most
    half, because a fit of a first-order response puts any further pole
    where the noise leads it.
    """
    response = np.asarray(response, dtype=float)
    if np.ptp(response) <= 0:
        raise MeasureError("the response does not move")

    found, _, _, residual = fit(response, 1)
    for count in range(2, MAX_MODES + 1):
        candidate, amplitude, final, candidate_residual = fit(response, count)
        if candidate_residual <= residual / 2 and np.min(amplitude) >= MODE_FLOOR * final:
            found, residual = candidate, candidate_residual
    return found


def margin_deg(pole):
    """Phase margin of the loop that gives this closed-loop pole."""
    pole = complex(pole)
    if abs(pole) >= 1:
        return 0.0
    if abs(pole.imag) <= 1e-9 * max(abs(pole), 1e-30):
        gain = 1 - pole.real
        return 90 - math.degrees(math.asin(gain / 2))
    if abs(pole) == 0:
        return 90.0
    s = complex(math.log(abs(pole)), abs(math.atan2(pole.imag, pole.real)))
    zeta = -s.real / abs(s)
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan(2 * zeta / root))


# ============================================================================
# Figures
# ============================================================================

def overshoot_pct(record):
    """Peak past the final value against the whole step, in percent.

    record[0] is the level before the step, so a first sample that the step
    has only partly reached is a point on the rise and not an excursion.
    """
    record = np.asarray(record, dtype=float)
    final = np.mean(record[-TAIL:])
    step = final - record[0]
    if step == 0:
        raise MeasureError("the step moved nothing, so it has no overshoot")
    beyond = np.max((record[1:] - final) * np.sign(step))
    return 100 * max(beyond, 0.0) / abs(step)


def phase_figures(record):
    """Figures of one phase end; record[0] is the cycle before the step."""
    record = np.asarray(record, dtype=float)
    final = np.mean(record[-TAIL:])
    if abs(record[0]) > MODE_FLOOR * abs(final):
        raise MeasureError(f"response before the step is {record[0]:.4g} mV against a final {final:.4g} mV")
    found = poles(record[1:])
    return {
        "poles": found,
        "margin": min(margin_deg(pole) for pole in found),
        "decay": max(abs(pole) for pole in found),
        "overshoot": overshoot_pct(record),
        "final": float(final),
    }


def figures(responses):
    """Worse phase end of each figure."""
    each = [phase_figures(responses[name]) for name in COLUMNS]
    return {
        "pm_cm_deg": min(phase["margin"] for phase in each),
        "cm_decay_per_cycle": max(phase["decay"] for phase in each),
        "cm_overshoot_pct": max(phase["overshoot"] for phase in each),
        "cm_final_mv": each[1]["final"],
    }, each


def describe(pole):
    pole = complex(pole)
    if abs(pole.imag) < 1e-9:
        return f"{pole.real:+.4f}"
    return f"{abs(pole):.4f} at {math.degrees(abs(math.atan2(pole.imag, pole.real))):.1f} deg"


def main(argv=None):
    parser = argparse.ArgumentParser(description="common-mode margin from a sampled step")
    parser.add_argument("--file", default=None, help="response file (default: $SIGNOFF_DIR/cm_step.txt)")
    args = parser.parse_args(argv)

    try:
        path = run_folder.record_path(args.file, "cm_step.txt")
    except run_folder.NoFolder as error:
        print(f"cm_step.py: {error}", file=sys.stderr)
        return 2

    try:
        result, each = figures(read_response(path))
    except (MeasureError, np.linalg.LinAlgError) as error:
        print(f"cm_step.py: {error}", file=sys.stderr)
        return 1

    for name, phase in zip(COLUMNS, each):
        listed = ", ".join(describe(pole) for pole in phase["poles"])
        print(f"{name[:6]} poles: {listed}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
