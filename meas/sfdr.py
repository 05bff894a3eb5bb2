#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sfdr.py    SFDR and HD3 of coherently held samples
# ----------------------------------------------------------------------------
"""Spurious-free dynamic range of the track-and-hold output.

The deck writes ``held.txt`` with ngspice's ``wrdata``: one line per sample,
holding the sample time and the held differential voltage across Cs1, which
equals the input for an ideal switch. The record is coherent, so no window is
applied. A record whose fundamental is not at the test level gives no SFDR.
"""

import argparse
import os
import sys

import numpy as np

import run_folder

FULL_SCALE_PEAK = 0.8     # V, differential (1.6 Vpp)
LEVEL_DBFS      = -3.0
LEVEL_TOLERANCE = 0.2     # dB


class MeasureError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_samples(path, count):
    if not os.path.isfile(path):
        raise MeasureError(f"no sample file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected time and value")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) != count:
        raise MeasureError(f"{path}: {len(rows)} samples, expected {count}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0) or np.ptp(steps) > 0.01 * np.mean(steps):
        raise MeasureError(f"{path}: sample times are not evenly spaced")
    return data[:, 1]


# ============================================================================
# Spectrum
# ============================================================================

def power_spectrum(samples):
    """One-sided power of each bin from DC to Nyquist."""
    count = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2 / count ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def folded_bin(harmonic, signal_bin, count):
    position = (harmonic * signal_bin) % count
    return min(position, count - position)


def fundamental_dbfs(samples, signal_bin, full_scale=FULL_SCALE_PEAK):
    """Level of the fundamental against a full-scale sine of the given peak."""
    power = power_spectrum(samples)
    peak = np.sqrt(2 * power[signal_bin])
    return 20 * np.log10(max(peak, np.finfo(float).tiny) / full_scale)


def check_level(level_dbfs, target=LEVEL_DBFS, tolerance=LEVEL_TOLERANCE, full_scale=FULL_SCALE_PEAK):
    if not abs(level_dbfs - target) <= tolerance:
        peak = full_scale * 10 ** (level_dbfs / 20)
        raise MeasureError(
            f"fundamental at {level_dbfs:.2f} dBFS ({peak:.4f} V peak), expected "
            f"{target:.2f} dBFS within {tolerance:.2f} dB of {full_scale} V peak differential")


def sfdr(samples, signal_bin):
    """SFDR in dB and third harmonic in dBc, DC excluded."""
    power = power_spectrum(samples)
    largest = int(np.argmax(power[1:])) + 1
    if largest != signal_bin:
        raise MeasureError(f"largest tone in bin {largest}, expected the fundamental in bin {signal_bin}")

    spurs = power.copy()
    spurs[0] = 0.0
    spurs[signal_bin] = 0.0
    floor = np.finfo(float).tiny
    spur_bin = int(np.argmax(spurs))
    sfdr_db = 10 * np.log10(power[signal_bin] / max(spurs[spur_bin], floor))

    third = folded_bin(3, signal_bin, len(samples))
    hd3_dbc = 10 * np.log10(max(power[third], floor) / power[signal_bin])
    return sfdr_db, hd3_dbc, spur_bin


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of held samples")
    parser.add_argument("--file", default=None, help="sample file (default: $SIGNOFF_DIR/held.txt)")
    parser.add_argument("--count", type=int, default=1024, help="samples in the record")
    parser.add_argument("--cycles", type=int, default=3, help="signal cycles in the record")
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE_PEAK, help="full-scale peak, V differential")
    parser.add_argument("--level", type=float, default=LEVEL_DBFS, help="expected fundamental, dBFS")
    parser.add_argument("--tolerance", type=float, default=LEVEL_TOLERANCE, help="allowed level error, dB")
    args = parser.parse_args(argv)

    try:
        path = run_folder.record_path(args.file, "held.txt")
    except run_folder.NoFolder as error:
        print(f"sfdr.py: {error}", file=sys.stderr)
        return 2

    try:
        samples = read_samples(path, args.count)
        sfdr_db, hd3_dbc, spur_bin = sfdr(samples, args.cycles)
        level_dbfs = fundamental_dbfs(samples, args.cycles, args.full_scale)
        check_level(level_dbfs, args.level, args.tolerance, args.full_scale)
    except MeasureError as error:
        print(f"sfdr.py: {error}", file=sys.stderr)
        return 1
    print(f"fundamental_dbfs = {level_dbfs:.3f}")
    print(f"sfdr_db = {sfdr_db:.2f}")
    print(f"hd3_dbc = {hd3_dbc:.2f}")
    print(f"largest spur in bin {spur_bin} of {args.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
