#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ones.py    ones count of dout at the rising edges of dclk
# ----------------------------------------------------------------------------
"""Counts the ones of the bitstream in a window of dclk edges.

The deck writes ``dout.txt`` with ngspice's ``wrdata`` (``wr_singlescale`` and
``wr_vecnames`` set), holding time, v(dclk), v(dout) and the start signal.
"""

import argparse
import os
import sys

import numpy as np

import run_folder

REQUIRED = ("time", "v(dclk)", "v(dout)")


class MeasureError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_waves(path):
    try:
        header, data = run_folder.read_columns(path, REQUIRED, "waveform")
    except run_folder.BadRecord as error:
        raise MeasureError(str(error)) from None
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(header)}


# ============================================================================
# Edges
# ============================================================================

def crossings(time, wave, threshold, rising):
    """Times at which wave crosses threshold in the given direction, interpolated."""
    above = wave > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (threshold - w0) * (t1 - t0) / (w1 - w0)


def sample(time, wave, instants):
    return np.interp(instants, time, wave)


# ============================================================================
# Count
# ============================================================================

def sampled_bits(waves, vdd, start, discard, window):
    """dout at the dclk rises after the start signal, as 0 and 1, with the edges."""
    threshold = vdd / 2
    time = waves["time"]
    if start == "rst":
        column, rising = "v(rst)", False
    elif start == "ready":
        column, rising = "v(ready)", True
    else:
        raise MeasureError(f"unknown start signal {start}")
    if column not in waves:
        raise MeasureError(f"column {column} missing")

    starts = crossings(time, waves[column], threshold, rising)
    if len(starts) == 0:
        raise MeasureError(f"{column} never {'rises' if rising else 'falls'} through {threshold:.3f} V")
    begin = starts[0]

    edges = crossings(time, waves["v(dclk)"], threshold, rising=True)
    edges = edges[edges > begin]
    if len(edges) < discard + window:
        raise MeasureError(f"{len(edges)} dclk edges after the start, {discard + window} needed")
    edges = edges[discard:discard + window]

    levels = sample(time, waves["v(dout)"], edges)
    undecided = np.abs(levels - threshold) < 0.1 * vdd
    if np.any(undecided):
        raise MeasureError(f"{int(undecided.sum())} dout samples within 10% of vdd/2")
    return (levels > threshold).astype(int), edges


def bits_after(waves, vdd, start, discard, window):
    return sampled_bits(waves, vdd, start, discard, window)[0]


def count_ones(waves, vdd, start, discard, window):
    bits, edges = sampled_bits(waves, vdd, start, discard, window)
    return int(np.sum(bits)), edges


def main(argv=None):
    parser = argparse.ArgumentParser(description="ones of dout at dclk")
    parser.add_argument("--file", default=None, help="waveform file (default: $SIGNOFF_DIR/dout.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--start", choices=("rst", "ready"), default="rst")
    parser.add_argument("--discard", type=int, default=16)
    parser.add_argument("--window", type=int, default=96)
    parser.add_argument("--name", default="ones")
    args = parser.parse_args(argv)

    try:
        path = run_folder.record_path(args.file, "dout.txt")
        vdd = run_folder.supply(args.vdd)
    except run_folder.NoFolder as error:
        print(f"ones.py: {error}", file=sys.stderr)
        return 2

    try:
        waves = read_waves(path)
        ones, edges = count_ones(waves, vdd, args.start, args.discard, args.window)
    except MeasureError as error:
        print(f"ones.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {ones}")
    print(f"{args.name}_first_edge_us = {edges[0] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
