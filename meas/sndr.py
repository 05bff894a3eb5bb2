#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sndr.py    in-band SNDR of the bitstream
# ----------------------------------------------------------------------------
"""SNDR of a coherently sampled bitstream in a band above DC.

The bits are read as +1 and -1, so a sine of amplitude 1 is full scale. The
record must hold a whole number of input periods, so no window is applied.
"""

import argparse
import sys

import numpy as np

import ones
import run_folder


class MeasureError(Exception):
    pass


# ============================================================================
# Spectrum
# ============================================================================

def in_band(values, signal_bin, band_bins):
    """Signal power, noise and distortion power in bins 1..band_bins, in FS^2."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 64 or count & (count - 1):
        raise MeasureError(f"record of {count} samples, a power of two of at least 64 needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("record holds a value that is not a number")
    if not 1 <= signal_bin < band_bins < count // 2:
        raise MeasureError(f"signal bin {signal_bin} and band of {band_bins} bins do not fit {count} samples")

    spectrum = np.fft.rfft(values) / count
    power = 2 * np.abs(spectrum) ** 2
    band = power[1:band_bins + 1]
    largest = int(np.argmax(band)) + 1
    if largest != signal_bin:
        raise MeasureError(f"largest in-band tone in bin {largest}, expected the signal in bin {signal_bin}")
    signal = power[signal_bin]
    noise = float(np.sum(band) - signal)
    if noise <= 0:
        raise MeasureError("no noise in the band")
    return signal, noise


def sndr_db(values, signal_bin, band_bins):
    signal, noise = in_band(values, signal_bin, band_bins)
    return 10 * np.log10(signal / noise), 10 * np.log10(signal / 0.5)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of dout at dclk")
    parser.add_argument("--file", default=None, help="waveform file (default: $SIGNOFF_DIR/dout.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--discard", type=int, default=16)
    parser.add_argument("--count", type=int, default=1024)
    parser.add_argument("--signal-bin", type=int, required=True)
    parser.add_argument("--band-bins", type=int, required=True)
    parser.add_argument("--name", default="sndr")
    args = parser.parse_args(argv)

    try:
        path = run_folder.record_path(args.file, "dout.txt")
        vdd = run_folder.supply(args.vdd)
    except run_folder.NoFolder as error:
        print(f"sndr.py: {error}", file=sys.stderr)
        return 2

    try:
        waves = ones.read_waves(path)
        bits = ones.bits_after(waves, vdd, "rst", args.discard, args.count)
        sndr, signal_dbfs = sndr_db(2.0 * bits - 1.0, args.signal_bin, args.band_bins)
    except (MeasureError, ones.MeasureError) as error:
        print(f"sndr.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.name}_db = {sndr:.2f}")
    print(f"{args.name}_signal_dbfs = {signal_dbfs:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
