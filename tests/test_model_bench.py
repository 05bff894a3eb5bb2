# ----------------------------------------------------------------------------
# test_model_bench.py    model bench: decks, model runs and their checks
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))

import model_bench

# plan targets, far from every limit
IDEAL = {"a1_db": 80, "loop1_mhz": 50, "slew1_v_per_us": 300, "a2_db": 80, "loop2_mhz": 20,
         "slew2_v_per_us": 100, "comparator_offset_mv": 0, "hd3_dbc": -200, "ota1_noise_uv": 0,
         "temp_c": 27}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_bench.build_model(str(tmp_path_factory.mktemp("model")))


# ============================================================================
# Decks
# ============================================================================

def test_deck_drops_listed_cells_and_replaces_params(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n.temp 85\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\n.ends\n.subckt bias a b\n.ends\n")
    body = os.path.join(model_bench.ROOT, "benches", "tracknhold.sp")
    text = model_bench.deck_text(os.path.relpath(body, model_bench.ROOT), str(header), str(netlist),
                                 {"count": "128"}, lib_suffix="_mismatch")
    assert ".include circuit/bias.spice" not in text
    assert os.path.join(model_bench.ROOT, "circuit", "bias.spice") not in text
    assert ".param count = 128" in text
    assert ".param count    = 1024" not in text
    assert "mos_ss_mismatch" in text and "mos_ss\n" not in text
    assert text.index(".temp 85") < text.index(f".include {netlist}")


def test_figure_lines_are_read_and_others_left():
    assert model_bench.FIGURE.match("slew_v_per_us = 231.5").groups() == ("slew_v_per_us", "231.5")
    assert model_bench.FIGURE.match("offset_mv           =  -9.19e-01").group(2) == "-9.19e-01"
    assert model_bench.FIGURE.match("Error: measure slope failed") is None


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"a": 1.0}, "b", "deck")
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"a": float("nan")}, "a", "deck")


# ============================================================================
# Model runs
# ============================================================================

def test_dc_input_gives_its_density(program, tmp_path):
    # 0.25 of full scale gives 0.625 x 96 = 60 ones, and its negative 36
    assert abs(model_bench.model_ones(program, str(tmp_path), IDEAL, 0.2, "up") - 60) <= 1
    assert abs(model_bench.model_ones(program, str(tmp_path), IDEAL, -0.2, "down") - 36) <= 1
    assert abs(model_bench.model_ones(program, str(tmp_path), IDEAL, 0.4, "half") - 72) <= 1


def test_precise_sndr_of_the_ideal_loop(program, tmp_path):
    ratio, figures = model_bench.model_sndr(program, str(tmp_path), IDEAL, model_bench.PRECISE, "p")
    assert 82 < ratio < 92
    assert figures["settle1_error_pct"] < 0.01


def test_slow_ota_fails_settling(program, tmp_path):
    slow = dict(IDEAL, loop1_mhz=5, slew1_v_per_us=20)
    _, figures = model_bench.model_sndr(program, str(tmp_path), slow, model_bench.PRECISE, "s")
    assert figures["settle1_error_pct"] > 1


def test_slewing_distorts(program, tmp_path):
    # single-pole settling only scales the step, unfinished slewing bends it
    starved = dict(IDEAL, slew1_v_per_us=5)
    ratio, _ = model_bench.model_sndr(program, str(tmp_path), starved, model_bench.PRECISE, "r")
    ideal, _ = model_bench.model_sndr(program, str(tmp_path), IDEAL, model_bench.PRECISE, "i")
    assert ratio < ideal - 6


def test_noise_lowers_sndr(program, tmp_path):
    noisy = dict(IDEAL, ota1_noise_uv=60)
    ratio, _ = model_bench.model_sndr(program, str(tmp_path), noisy, model_bench.PRECISE, "n")
    # 60 uV in band against 0.4 V rms is -76.5 dBc
    assert 70 < ratio < 78


def test_third_harmonic_lowers_sndr(program, tmp_path):
    distorted = dict(IDEAL, hd3_dbc=-70, hd3_amplitude=0.5663)
    ratio, _ = model_bench.model_sndr(program, str(tmp_path), distorted, model_bench.PRECISE, "d")
    assert 66 < ratio < 72


def test_short_record_fails(program, tmp_path, monkeypatch):
    original = model_bench.run_model

    def truncated(program, work, name, params, mode, outputs, **signal):
        return original(program, work, name, params, mode, outputs // 2, **signal)

    monkeypatch.setattr(model_bench, "run_model", truncated)
    with pytest.raises(Exception):
        model_bench.model_sndr(program, str(tmp_path), IDEAL, model_bench.PRECISE, "t")


def test_garbled_output_fails(program, tmp_path, monkeypatch):
    path = tmp_path / "g.txt"
    path.write_text("1\n0\nx\n")
    monkeypatch.setattr(model_bench.subprocess, "run",
                        lambda *a, **k: type("R", (), {"returncode": 0, "stdout": "finished", "stderr": ""})())
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(program, str(tmp_path), "g", IDEAL, 1, 3)


def test_wrong_level_fails(program, tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "LEVEL", model_bench.LEVEL / 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.model_sndr(program, str(tmp_path), IDEAL, model_bench.PRECISE, "w")
