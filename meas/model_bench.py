#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py    block parameters at one corner, then the model
# ----------------------------------------------------------------------------
"""Simulates the blocks that the real-number model needs at the corner that
signoff sets, then runs the model and prints its figures.

Run by signoff as a command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR name the corner's models, the cells and the run folder. Every
block result comes from a simulation made here, and nothing is cached.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import ones
import sfdr
import sndr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FULL_SCALE     = 0.8                          # V differential peak
LEVEL          = FULL_SCALE * 10 ** (-3 / 20)  # -3 dBFS
MISMATCH_SEEDS = range(1, 7)

# records: precise mode 2^15 outputs in 20 kHz, fast mode as the transistor sine run
PRECISE = {"mode": 0, "record": 32768, "bin": 25, "band_bins": 102}
FAST    = {"mode": 1, "record": 1024, "bin": 7, "band_bins": 32}
DISCARD = 16


class BenchError(Exception):
    pass


# ============================================================================
# ngspice runs
# ============================================================================

FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def netlist_cells(netlist):
    with open(netlist) as handle:
        return {line.split()[1] for line in handle if line.lower().startswith(".subckt")}


def deck_text(body_path, header, netlist, params=None, lib_suffix=""):
    """The corner's header, the cells, then the bench body with its own copies
    of listed cells dropped and its .param lines replaced where asked."""
    cells = netlist_cells(netlist)
    with open(header) as handle:
        head = handle.read()
    if lib_suffix:
        head = re.sub(r"(cornerMOS[lh]v\.lib mos_\w\w)\b", r"\1" + lib_suffix, head)
    lines = []
    with open(os.path.join(ROOT, body_path)) as handle:
        body = handle.read().splitlines()
    for line in body[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if match:
            path = match.group(1)
            name = os.path.splitext(os.path.basename(path))[0]
            if path.startswith("circuit/") and name in cells:
                continue
            if not os.path.isabs(path):
                line = f".include {os.path.join(ROOT, path)}"
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and params and match.group(1) in params:
            line = f".param {match.group(1)} = {params[match.group(1)]}"
        lines.append(line)
    return "\n".join([body[0], head, f".include {netlist}"] + lines) + "\n"


def write_spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for name in OSDI:
            handle.write(f"osdi {os.path.join(osdi, name)}\n")
        handle.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' '{os.path.join(ROOT, 'circuit')}' )\n")


def run_deck(folder, name, text):
    """Runs one deck in its own folder and returns the figures it printed."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=env,
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "Timestep too small" in output or "simulation(s) aborted" in output:
        raise BenchError(f"{name}: ngspice failed, see {folder}/{name}.log")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck}: no figure {name}")
    return figures[name]


# ============================================================================
# Block parameters
# ============================================================================

def block_parameters(env, work):
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    params = {"temp_c": float(env["SIGNOFF_TEMP"])}

    # OTA1: DC gain, loop crossover of the integration phase, in-band noise
    figures = run_deck(os.path.join(work, "ota1"), "ota1_loop",
                       deck_text("benches/ota1_loop.sp", header, netlist))
    params["a1_db"] = need(figures, "dc_gain_db", "ota1_loop")
    params["loop1_mhz"] = need(figures, "ota1_cross_dm_0", "ota1_loop") * 1e-6
    params["ota1_noise_uv"] = need(figures, "noise_in_uv", "ota1_loop")

    # OTA2
    figures = run_deck(os.path.join(work, "ota2"), "ota2_loop",
                       deck_text("benches/ota2_loop.sp", header, netlist))
    params["a2_db"] = need(figures, "dc_gain_db", "ota2_loop")
    params["loop2_mhz"] = need(figures, "ota2_cross_dm_0", "ota2_loop") * 1e-6

    # Slew rates, each OTA in its own integrator with its largest step
    figures = run_deck(os.path.join(work, "slew"), "model_slew",
                       deck_text("benches/model_slew.sp", header, netlist))
    params["slew1_v_per_us"] = need(figures, "slew1_v_per_us", "model_slew")
    params["slew2_v_per_us"] = need(figures, "slew2_v_per_us", "model_slew")

    # Comparator: worst untrimmed trip point of a fixed-seed mismatch ensemble
    worst = 0.0
    for seed in MISMATCH_SEEDS:
        text = deck_text("benches/quantizer_decision.sp", header, netlist, lib_suffix="_mismatch")
        text = re.sub(r"\.option seed=\d+", f".option seed={seed}", text, count=1)
        figures = run_deck(os.path.join(work, f"quantizer{seed}"), "quantizer_decision", text)
        offset = need(figures, "offset_mv", "quantizer_decision")
        if abs(offset) > abs(worst):
            worst = offset
    params["comparator_offset_mv"] = worst

    # Track-and-hold: a short coherent record, one input cycle in 128 samples
    folder = os.path.join(work, "tracknhold")
    figures = run_deck(folder, "tracknhold",
                       deck_text("benches/tracknhold.sp", header, netlist,
                                 {"count": "128", "fin": "50k", "lead": "4"}))
    samples = sfdr.read_samples(os.path.join(folder, "held.txt"), 128)
    sfdr.check_level(sfdr.fundamental_dbfs(samples, 1))
    _, hd3, _ = sfdr.sfdr(samples, 1)
    params["hd3_dbc"] = hd3
    params["hd3_amplitude"] = LEVEL
    return params


# ============================================================================
# Model runs
# ============================================================================

def build_model(work):
    program = os.path.join(work, "model.vvp")
    sources = [os.path.join(ROOT, "model", "isoclocksigma_model.sv"),
               os.path.join(ROOT, "model", "model_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", program] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("model does not compile:\n" + result.stderr)
    return program


def run_model(program, work, name, params, mode, outputs, **signal):
    path = os.path.join(work, f"{name}.txt")
    arguments = [f"+{key}={value}" for key, value in params.items()]
    arguments += [f"+{key}={value}" for key, value in signal.items()]
    arguments += [f"+mode={mode}", f"+outputs={outputs}", f"+out={path}"]
    result = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "finished" not in result.stdout:
        raise BenchError(f"model run {name} failed:\n{result.stdout}{result.stderr}")
    with open(path) as handle:
        bits = [line.strip() for line in handle if line.strip()]
    if len(bits) < outputs or any(bit not in ("0", "1") for bit in bits):
        raise BenchError(f"model run {name}: {len(bits)} outputs, {outputs} expected")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return np.array([int(bit) for bit in bits[:outputs]]), figures


def model_sndr(program, work, params, setup, name):
    bits, figures = run_model(program, work, name, params, setup["mode"], setup["record"],
                              vin_amplitude=f"{LEVEL:.6f}", sine_bin=setup["bin"], record=setup["record"])
    values = 2.0 * bits - 1.0
    ratio, level = sndr.sndr_db(values, setup["bin"], setup["band_bins"])
    if abs(level + 3.0) > 0.5:
        raise BenchError(f"{name}: signal at {level:.2f} dBFS, expected -3")
    return ratio, figures


def model_ones(program, work, params, vin, name):
    bits, _ = run_model(program, work, name, params, 1, DISCARD + 96, vin_dc=f"{vin:.6f}")
    return int(bits[DISCARD:DISCARD + 96].sum())


def main(argv=None):
    parser = argparse.ArgumentParser(description="block parameters, then the model")
    parser.add_argument("--agreement", action="store_true",
                        help="DC inputs of the agreement bench instead of the SNDR runs")
    args = parser.parse_args(argv)
    try:
        env = environment()
        work = env["SIGNOFF_DIR"]
        params = block_parameters(env, work)
        with open(os.path.join(work, "parameters.txt"), "w") as handle:
            for key, value in params.items():
                print(f"{key} = {value:.6g}")
                handle.write(f"{key} = {value:.6g}\n")
        program = build_model(work)
        if args.agreement:
            return agreement(env, work, program, params)
        ratio, figures = model_sndr(program, work, params, PRECISE, "precise")
        print(f"sndr_precise_db = {ratio:.3f}")
        print(f"settle1_error_pct = {need(figures, 'settle1_error_pct', 'model'):.6g}")
        ratio, _ = model_sndr(program, work, params, FAST, "fast")
        print(f"sndr_fast_db = {ratio:.3f}")
    except (BenchError, ones.MeasureError, sfdr.MeasureError, sndr.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


# ============================================================================
# Agreement with the transistors
# ============================================================================

AGREEMENT_INPUTS = (-0.4, 0.0, 0.4)   # V differential: -0.5, 0 and +0.5 of full scale


def transistor_ones(env, work, vin):
    """Whole-modulator fast-mode transient at one DC input, ones after 16."""
    name = f"dc_{'m' if vin < 0 else 'p'}{abs(vin):.1f}".replace(".", "")
    folder = os.path.join(work, name)
    text = deck_text("benches/modulator_dc_fast.sp", env["SIGNOFF_HEADER"],
                     env["SIGNOFF_NETLIST"], {"vin_diff": f"{vin}"})
    run_deck(folder, "modulator_dc_fast", text)
    waves = ones.read_waves(os.path.join(folder, "dout.txt"))
    count, _ = ones.count_ones(waves, float(os.environ["SIGNOFF_VDD"]), "rst", DISCARD, 96)
    return count


def agreement(env, work, program, params):
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(AGREEMENT_INPUTS)) as pool:
        transistor = list(pool.map(lambda vin: transistor_ones(env, work, vin), AGREEMENT_INPUTS))
    worst = 0
    for vin, count in zip(AGREEMENT_INPUTS, transistor):
        model = model_ones(program, work, params, vin, f"dc_model_{vin:+.1f}")
        print(f"ones_transistor_{vin:+.1f}".replace("+", "p").replace("-", "m").replace(".", "")
              + f" = {count}")
        print(f"ones_model_{vin:+.1f}".replace("+", "p").replace("-", "m").replace(".", "")
              + f" = {model}")
        worst = max(worst, abs(count - model))
    print(f"max_ones_error = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
