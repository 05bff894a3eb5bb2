#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sndr_sweep.py    long model records: spectrum and SNDR against amplitude
# ----------------------------------------------------------------------------
"""Runs the real-number model with the block parameters that one model bench
run wrote (its parameters.txt), over records too long for CI: a spectrum at
-3 dBFS and an amplitude sweep. Writes two PNGs and a record of the run.
"""

import argparse
import datetime
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_bench
import sndr

# precise mode: 2^16 outputs at 6.4 MHz, 20 kHz band; fast: 2^13 at 12.8 MHz, 400 kHz
MODES = {
    "precise": {"mode": 0, "rate": 6.4e6, "record": 65536, "bin": 51, "band": 20e3},
    "fast":    {"mode": 1, "rate": 12.8e6, "record": 8192, "bin": 57, "band": 400e3},
}
LEVELS_DBFS = list(range(-90, -9, 6)) + [-9, -6, -4, -3, -2, -1.5, -1, -0.5]


def read_parameters(path):
    if not os.path.isfile(path):
        raise model_bench.BenchError(f"no parameter file {path}: run the model bench first")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("=")
            if len(fields) != 2:
                raise model_bench.BenchError(f"{path}:{number}: not 'name = value'")
            params[fields[0].strip()] = float(fields[1])
    for name in ("a1_db", "loop1_mhz", "slew1_v_per_us", "a2_db", "loop2_mhz", "slew2_v_per_us",
                 "comparator_offset_mv", "hd3_dbc", "ota1_noise_uv", "temp_c"):
        if name not in params:
            raise model_bench.BenchError(f"{path}: no {name}")
    return params


def record(program, work, params, setup, level_dbfs, name):
    amplitude = model_bench.FULL_SCALE * 10 ** (level_dbfs / 20)
    bits, _ = model_bench.run_model(program, work, name, params, setup["mode"], setup["record"],
                                    vin_amplitude=f"{amplitude:.8f}", sine_bin=setup["bin"],
                                    record=setup["record"])
    return 2.0 * bits - 1.0


def band_bins(setup):
    return int(setup["band"] * setup["record"] / setup["rate"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="long model records of one corner")
    parser.add_argument("--parameters", required=True, help="parameters.txt of a model bench run")
    parser.add_argument("--mode", choices=sorted(MODES), default="precise")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--work", required=True, help="folder for the model runs")
    parser.add_argument("--doc", default="doc", help="folder for the PNGs and the record")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    setup = MODES[args.mode]
    os.makedirs(args.work, exist_ok=True)
    try:
        params = read_parameters(args.parameters)
        program = model_bench.build_model(args.work)

        # spectrum at -3 dBFS
        values = record(program, args.work, params, setup, -3.0, "spectrum")
        ratio, level = sndr.sndr_db(values, setup["bin"], band_bins(setup))

        # SNDR against amplitude
        sweep = []
        for level_dbfs in LEVELS_DBFS:
            try:
                values_at = record(program, args.work, params, setup, level_dbfs, f"level{level_dbfs}")
                sweep.append((level_dbfs, sndr.sndr_db(values_at, setup["bin"], band_bins(setup))[0]))
            except sndr.MeasureError as error:
                sweep.append((level_dbfs, float("nan")))
                print(f"sndr_sweep.py: {level_dbfs} dBFS: {error}", file=sys.stderr)
    except (model_bench.BenchError, sndr.MeasureError, OSError) as error:
        print(f"sndr_sweep.py: {error}", file=sys.stderr)
        return 1

    # Hann-windowed spectrum for the plot only; the SNDR above is coherent
    count = setup["record"]
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(values * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) * setup["rate"] / count
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(frequency[1:], 20 * np.log10(spectrum[1:] + 1e-12), linewidth=0.6)
    axis.axvline(setup["band"], color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Model, {args.mode} mode, {args.corner}: -3 dBFS, SNDR {ratio:.1f} dB")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    spectrum_png = os.path.join(args.doc, f"model_spectrum_{args.mode}.png")
    figure.savefig(spectrum_png)
    plt.close(figure)

    levels = np.array([point[0] for point in sweep])
    ratios = np.array([point[1] for point in sweep])
    peak = int(np.nanargmax(ratios))
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(levels, ratios, marker="o", markersize=3)
    axis.set_xlabel("Input (dBFS)")
    axis.set_ylabel(f"SNDR in {setup['band'] / 1e3:g} kHz (dB)")
    axis.set_title(f"Model, {args.mode} mode, {args.corner}: peak {ratios[peak]:.1f} dB at {levels[peak]:g} dBFS")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    sweep_png = os.path.join(args.doc, f"model_sndr_amplitude_{args.mode}.png")
    figure.savefig(sweep_png)
    plt.close(figure)

    print(f"sndr_{args.mode}_db = {ratio:.3f}")
    print(f"peak_sndr_{args.mode}_db = {ratios[peak]:.3f}")
    print(f"peak_level_{args.mode}_dbfs = {levels[peak]:g}")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    record_path = os.path.join(args.doc, f"sndr_{args.mode}.md")
    with open(record_path, "w") as handle:
        handle.write(f"<!-- generated by make sndr (meas/sndr_sweep.py), do not edit -->\n\n")
        handle.write(f"# Model SNDR, {args.mode} mode\n\n")
        handle.write(f"Run of commit {commit} on {datetime.date.today()}, corner {args.corner}, "
                     f"block parameters from {args.parameters}. The model is the real-number "
                     f"model, its parameters come from block simulations of the same corner.\n\n")
        handle.write(f"The record holds {count} outputs at {setup['rate'] / 1e6:g} MHz, the input is in "
                     f"bin {setup['bin']} and the band is {setup['band'] / 1e3:g} kHz. At -3 dBFS the "
                     f"SNDR is {ratio:.2f} dB. The sweep gives these figures.\n\n")
        handle.write("| Input (dBFS) | SNDR (dB) |\n|---|---|\n")
        for level_dbfs, value in sweep:
            shown = "failed" if not np.isfinite(value) else f"{value:.2f}"
            handle.write(f"| {level_dbfs:g} | {shown} |\n")
        handle.write("\nThe block parameters were:\n\n| Parameter | Value |\n|---|---|\n")
        for key, value in params.items():
            handle.write(f"| {key} | {value:.6g} |\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
