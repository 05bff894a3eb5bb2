# ----------------------------------------------------------------------------
# test_ones.py    known answers for the ones count
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "meas", "ones.py")
sys.path.insert(0, os.path.join(ROOT, "meas"))
import ones  # noqa: E402

VDD = 1.2
PERIOD = 78.125e-9
STEP = PERIOD / 64


def bitstream(window_ones=60, window=96, discard=16):
    # discarded outputs and the ones after the window are all 1, so a
    # missed discard or a long window changes the count
    window_bits = np.array([1] * window_ones + [0] * (window - window_ones))
    np.random.default_rng(7).shuffle(window_bits)
    return np.concatenate([np.ones(discard), window_bits, np.ones(8)]).astype(int)


def waves(bits, start="rst", lead=10):
    """dclk rises at k*PERIOD; dout holds bit k around that edge and its
    complement around the falling edge, so a falling-edge count differs."""
    edges = len(bits) + lead
    time = np.arange(0, edges * PERIOD, STEP)
    phase = (time / PERIOD) % 1.0
    dclk = np.where(phase < 0.5, VDD, 0.0)
    index = np.floor(time / PERIOD + 0.25).astype(int) - lead
    near_rise = (phase < 0.25) | (phase >= 0.75)
    value = np.ones_like(time)
    valid = (index >= 0) & (index < len(bits))
    value[valid] = bits[index[valid]]
    value = np.where(near_rise, value, 1 - value)
    dout = value * VDD
    # start signal changes a quarter period before edge `lead`
    begin = (lead - 0.75) * PERIOD
    if start == "rst":
        control = np.where(time < begin, VDD, 0.0)
        name = "v(rst)"
    else:
        control = np.where(time < begin, 0.0, VDD)
        name = "v(ready)"
    return {"time": time, "v(dclk)": dclk, "v(dout)": dout, name: control}


def write(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def run(args):
    return subprocess.run([sys.executable, SCRIPT] + args, capture_output=True, text=True)


# ============================================================================
# Known answers
# ============================================================================

def test_counts_rising_edges_after_discard(tmp_path):
    path = tmp_path / "dout.txt"
    write(path, waves(bitstream(60)))
    result = run(["--file", str(path), "--vdd", str(VDD)])
    assert result.returncode == 0, result.stderr
    assert "ones = 60" in result.stdout.splitlines()


def test_other_density(tmp_path):
    path = tmp_path / "dout.txt"
    write(path, waves(bitstream(30)))
    result = run(["--file", str(path), "--vdd", str(VDD)])
    assert "ones = 30" in result.stdout.splitlines()


def test_falling_edge_would_give_complement():
    data = waves(bitstream(60))
    falls = ones.crossings(data["time"], data["v(dclk)"], VDD / 2, rising=False)
    start = ones.crossings(data["time"], data["v(rst)"], VDD / 2, rising=False)[0]
    falls = falls[falls > start][16:112]
    sampled = ones.sample(data["time"], data["v(dout)"], falls + STEP)
    assert int(np.sum(sampled > VDD / 2)) == 36
    count, _ = ones.count_ones(data, VDD, "rst", 16, 96)
    assert count == 60


def test_start_on_ready_without_discard(tmp_path):
    path = tmp_path / "dout.txt"
    write(path, waves(bitstream(60)[16:], start="ready"))
    result = run(["--file", str(path), "--vdd", str(VDD), "--start", "ready", "--discard", "0"])
    assert result.returncode == 0, result.stderr
    assert "ones = 60" in result.stdout.splitlines()


def test_discard_matters():
    data = waves(bitstream(60))
    count, _ = ones.count_ones(data, VDD, "rst", 0, 96)
    assert count != 60


# ============================================================================
# Bad input
# ============================================================================

def test_missing_file_fails(tmp_path):
    result = run(["--file", str(tmp_path / "none.txt"), "--vdd", str(VDD)])
    assert result.returncode != 0


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "dout.txt"
    write(path, waves(bitstream(60)))
    with open(path, "a") as handle:
        handle.write("1.0e-6 0.0 garbage 0.0\n")
    result = run(["--file", str(path), "--vdd", str(VDD)])
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_column_fails(tmp_path):
    data = waves(bitstream(60))
    del data["v(rst)"]
    path = tmp_path / "dout.txt"
    write(path, data)
    result = run(["--file", str(path), "--vdd", str(VDD)])
    assert result.returncode != 0


def test_short_run_fails(tmp_path):
    path = tmp_path / "dout.txt"
    write(path, waves(bitstream(60)[:80]))
    result = run(["--file", str(path), "--vdd", str(VDD)])
    assert result.returncode != 0
    assert "needed" in result.stderr


def test_no_supply_fails(tmp_path):
    path = tmp_path / "dout.txt"
    write(path, waves(bitstream(60)))
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run([sys.executable, SCRIPT, "--file", str(path)], capture_output=True, text=True, env=env)
    assert result.returncode != 0


def test_reads_run_folder(tmp_path):
    write(tmp_path / "dout.txt", waves(bitstream(58)))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    assert "ones = 58" in result.stdout


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["SIGNOFF_VDD"] = str(VDD)
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
