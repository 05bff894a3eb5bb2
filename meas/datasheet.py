#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py    fills the datasheet and draws its curves from one run
# ----------------------------------------------------------------------------
"""Writes doc/datasheet.md from doc/datasheet.src.md and the run folders of
one `signoff run` of signoff/isoclocksigma.toml, and draws the curves that
come from that run. Every figure names its run. A missing run, file or
figure stops the script with an error.
"""

import argparse
import csv
import glob
import json
import os
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sfdr

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["typ", "slow", "fast"]


class DatasheetError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def require(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {path}: run the source run first")
    return path


def read_rows():
    rows = []
    for name in ("isoclocksigma.limits.toml", "isoclocksigma.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def read_values(spec_dir):
    values = {}
    with open(require(os.path.join(spec_dir, "values.csv"))) as handle:
        reader = csv.DictReader(handle)
        for field in ("row", "where", "value", "unit", "netlist"):
            if field not in (reader.fieldnames or []):
                raise DatasheetError(f"values.csv has no column {field}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                value = None
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    if not values:
        raise DatasheetError("values.csv holds no figure")
    return values


def printed_figures(path):
    figures = {}
    with open(require(path)) as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def run_log(spec_dir, bench, corner):
    folder = os.path.join(spec_dir, bench, corner)
    for name in ("run.log", "command.log"):
        if os.path.isfile(os.path.join(folder, name)):
            return os.path.join(folder, name)
    raise DatasheetError(f"no run log of {bench} at {corner} in {folder}")


def number(value):
    if value is None:
        return "not measured"
    if value == 0 or 0.01 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3g}"


# ============================================================================
# Sections
# ============================================================================

def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])} {unit}"
    elif "min" in row:
        text = f"at least {number(row['min'])} {unit}"
    else:
        text = f"at most {number(row['max'])} {unit}"
    return text.strip() + (" (stretch)" if row.get("stretch") else "")


def rows_section(rows, values, run):
    lines = [f"Every row of the specification and of the project's own is listed in this table with its limit and its figure at each corner, from {run}. "
             "A row run with mismatch gives the range over its samples at typ. The source column says what was simulated: the extracted layout of the integrator 1 leaves with the other leaves as schematics, the schematics alone, or the real-number model with block parameters simulated at the same corner.",
             "",
             "| Row | Limit | typ | slow | fast | Source |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name, [])
        cells = []
        for corner in CORNERS:
            at = [value for where, value, _ in found if where == corner]
            samples = [value for where, value, _ in found if where.startswith(corner) and where != corner]
            if at:
                cells.append(number(at[0]))
            elif samples:
                finite = [value for value in samples if value is not None]
                cells.append(f"{number(min(finite))} to {number(max(finite))} ({len(samples)} samples)"
                             if finite else "not measured")
            else:
                cells.append("")
        sources = sorted({netlist for _, _, netlist in found if netlist})
        if name.startswith("model_"):
            source = "model"
        elif name.startswith("sequencer_"):
            source = "logic"
        elif sources == ["schematic"]:
            # signoff names the top's netlist; the drawn leaves enter extracted
            source = "extracted integrator 1 leaves"
        else:
            source = ", ".join(sources) or "not run"
        if not found:
            cells = ["not run", "", ""]
        lines.append(f"| {row.get('about', name)} ({name}) | {limit_text(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def model_section(spec_dir, run, sine_note):
    names = ["a1_db", "loop1_mhz", "slew1_v_per_us", "a2_db", "loop2_mhz", "slew2_v_per_us",
             "comparator_offset_mv", "hd3_dbc", "ota1_noise_uv", "sndr_precise_db", "sndr_fast_db",
             "settle1_error_pct"]
    labels = {"a1_db": "OTA1 DC gain (dB)", "loop1_mhz": "Integrator 1 loop crossover (MHz)",
              "slew1_v_per_us": "OTA1 slew rate, differential (V/µs)", "a2_db": "OTA2 DC gain (dB)",
              "loop2_mhz": "Integrator 2 loop crossover (MHz)", "slew2_v_per_us": "OTA2 slew rate, differential (V/µs)",
              "comparator_offset_mv": "Comparator offset, worst of 6 mismatch samples (mV)",
              "hd3_dbc": "Track-and-hold HD3, 128-sample record (dBc)",
              "ota1_noise_uv": "OTA1 input noise, 10 Hz to 20 kHz, estimate (µV)",
              "sndr_precise_db": "Model SNDR, precise mode, 20 kHz, -3 dBFS (dB)",
              "sndr_fast_db": "Model SNDR, fast mode, 400 kHz, -3 dBFS (dB)",
              "settle1_error_pct": "OTA1 settling error at the end of a 36 ns phase (%)"}
    figures = {corner: printed_figures(run_log(spec_dir, "model", corner)) for corner in CORNERS}
    lines = [f"The model (model/isoclocksigma_model.sv) takes its parameters from block simulations that the model bench makes at each corner ({run}), and the SNDR comes from its bitstream through meas/sndr.py. Its parameters and figures are listed in this table.",
             "",
             "| Parameter | typ | slow | fast |", "|---|---|---|---|"]
    for name in names:
        cells = []
        for corner in CORNERS:
            if name not in figures[corner]:
                raise DatasheetError(f"model run at {corner} printed no {name}")
            cells.append(number(figures[corner][name]))
        lines.append(f"| {labels[name]} | " + " | ".join(cells) + " |")
    worst = min(CORNERS, key=lambda corner: figures[corner]["sndr_precise_db"])
    lines += ["", f"The worst corner of the precise-mode SNDR is {worst}, at {figures[worst]['sndr_precise_db']:.1f} dB against the limit of 80 dB.", "", sine_note]
    return "\n".join(lines), figures


def power_section(spec_dir, run, integrator1_report):
    figures = printed_figures(run_log(spec_dir, "power", "typ"))
    blocks = [("int1_mw", "Integrator 1 (OTA1, switches)"), ("int2_mw", "Integrator 2 (OTA2, switches)"),
              ("bias_mw", "Bias and common-mode levels"), ("clock_mw", "Clock generator"),
              ("quant_mw", "Quantizer")]
    lines = [f"The supply power in fast mode at typ splits by block as this table gives ({run}, power bench, 8 clocks from 4 clocks after the release of rst).", "",
             "| Block | Power (mW) |", "|---|---|"]
    for key, label in blocks:
        if key not in figures:
            raise DatasheetError(f"power run printed no {key}")
        lines.append(f"| {label} | {figures[key]:.3f} |")
    lines.append(f"| Total from the supply | {figures['fast_mw']:.3f} |")
    lines.append(f"| Delivered by vrefp | {figures.get('refp_mw', float('nan')):.4f} |")
    with open(require(integrator1_report)) as handle:
        report = json.load(handle)
    areas = report.get("figures", {})
    lines += ["", "The drawn cells take the areas in this table (integrator1 configuration, same run).", "",
              "| Cell | Area (µm²) |", "|---|---|"]
    for cell in ("ota", "bootswitch", "int1_network", "integrator1"):
        key = f"{cell}.area_um2"
        if key not in areas:
            raise DatasheetError(f"integrator1 report has no {key}")
        lines.append(f"| {cell} | {areas[key]:.0f} |")
    return "\n".join(lines)


def noise_section(values, figures):
    lines = ["The noise estimates are listed in this table.", "", "| Figure | typ | slow | fast |", "|---|---|---|---|"]
    lines.append("| OTA1 input noise in 20 kHz, µV (.noise) | " +
                 " | ".join(number(figures[corner]["ota1_noise_uv"]) for corner in CORNERS) + " |")
    boltzmann = 1.380649e-23
    temps = {"typ": 25, "slow": -40, "fast": 85}
    cs1 = 1e-12
    lines.append("| kT/C of the input network in 20 kHz at OSR 160 (drawn Cs1), µV | " +
                 " | ".join(f"{np.sqrt(4 * boltzmann * (temps[c] + 273.15) / cs1 / 160) * 1e6:.2f}" for c in CORNERS) + " |")
    return "\n".join(lines)


# ============================================================================
# Curves
# ============================================================================

def draw_curves(spec_dir, doc, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # OTA1 loop gain, integration phase, extracted OTA
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for corner in CORNERS:
        path = require(os.path.join(spec_dir, "ota1_loop", corner, "loop_gain.txt"))
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] < 3:
            raise DatasheetError(f"{path}: expected frequency, loop_db and loop_ph")
        magnitude.semilogx(data[:, 0], data[:, 1], label=corner, linewidth=0.9)
        phase.semilogx(data[:, 0], data[:, 2], label=corner, linewidth=0.9)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.legend()
    magnitude.set_title("OTA1 loop gain, integration phase, extracted OTA")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "ota1_loop_gain.png"))
    plt.close(figure)

    # track-and-hold spectrum at its worst corner
    samples = sfdr.read_samples(require(os.path.join(spec_dir, "tracknhold", "fast", "held.txt")), 1024)
    power = sfdr.power_spectrum(samples)
    full_scale_power = sfdr.FULL_SCALE_PEAK ** 2 / 2
    bins = np.arange(len(power))
    frequency = bins * 6.4e6 / 1024
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(frequency[1:] / 1e3, 10 * np.log10(power[1:] / full_scale_power + 1e-30), linewidth=0.6)
    axis.set_xscale("log")
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("dBFS")
    sfdr_db, hd3, _ = sfdr.sfdr(samples, 3)
    axis.set_title(f"Track-and-hold, extracted, fast corner: SFDR {sfdr_db:.1f} dB")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "tracknhold_spectrum.png"))
    plt.close(figure)

    for name in ("model_spectrum_precise.png", "model_sndr_amplitude_precise.png", "layout_integrator1.png"):
        require(os.path.join(doc, name))
    return "\n".join([
        f"The curves below are drawn by `make datasheet` from {run}, except the model's, which `make sndr MODE=precise CORNER=typ` draws from its own model bench run (doc/sndr_precise.md names it), and the layout picture, which `make layout` draws.",
        "",
        "![Model spectrum, precise mode](model_spectrum_precise.png)",
        "",
        "![Model SNDR against amplitude, precise mode](model_sndr_amplitude_precise.png)",
        "",
        "![OTA1 loop gain](ota1_loop_gain.png)",
        "",
        "![Track-and-hold spectrum](tracknhold_spectrum.png)",
        "",
        "![Layout of integrator 1](layout_integrator1.png)"])


def pending_section():
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        rows = [line.rstrip() for line in handle if line.strip()]
    lines = ["What is not yet met stands in signoff/pending, which lists these keys. Each row there gives its figure and reason.", ""]
    for line in rows:
        lines.append(f"- {line.split()[0]}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fills doc/datasheet.md from a run")
    parser.add_argument("--spec", required=True, help="spec folder of the signoff run (values.csv and run folders)")
    parser.add_argument("--integrator1", required=True, help="report.json of the integrator1 run")
    parser.add_argument("--run", required=True, help="words naming the run, e.g. 'the CI run of commit abc1234'")
    parser.add_argument("--sine", required=True, help="sentence on the transistor sine run and the model")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    try:
        with open(require(os.path.join(args.doc, "datasheet.src.md"))) as handle:
            text = handle.read()
        rows = read_rows()
        values = read_values(args.spec)
        model_text, figures = model_section(args.spec, args.run, args.sine)
        parts = {
            "RUN": f"<!-- generated by make datasheet (meas/datasheet.py) from doc/datasheet.src.md and {args.run}, do not edit -->\n\nEvery figure below comes from {args.run}, unless another run is named.",
            "ROWS": rows_section(rows, values, args.run),
            "MODEL": model_text,
            "POWER": power_section(args.spec, args.run, args.integrator1),
            "NOISE": noise_section(values, figures),
            "CURVES": draw_curves(args.spec, args.doc, args.run),
            "PENDING": pending_section(),
        }
        for key, value in parts.items():
            marker = "{{" + key + "}}"
            if marker not in text:
                raise DatasheetError(f"datasheet.src.md has no {marker}")
            text = text.replace(marker, value)
    except (DatasheetError, sfdr.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.doc, "datasheet.md"), "w") as handle:
        handle.write(text)
    print(f"wrote {os.path.join(args.doc, 'datasheet.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
