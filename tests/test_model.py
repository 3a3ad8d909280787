# ----------------------------------------------------------------------------
# test_model.py  model fit and long-record readers
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from boslf import model_fit, model_records


CASES = os.path.join(os.path.dirname(__file__), "cases")


# ----------------------------------------------------------------------------
# Third-order coefficient
# ----------------------------------------------------------------------------

def transfer(gm, a3, even=0.0, span=0.08, step=0.005):
    vd = np.arange(-span, span + step / 2, step)
    return [(v, gm * (v - a3 * v ** 3) + even * v ** 2 + 1e-9) for v in vd]


def test_third_order_of_known_cubic():
    assert model_fit.third_order(transfer(0.9e-6, 6.8), 0.9e-6) == pytest.approx(6.8, rel=1e-6)


def test_third_order_ignores_even_terms_and_sign():
    points = transfer(0.9e-6, -3.0, even=2e-6)
    assert model_fit.third_order(points, 0.9e-6) == pytest.approx(-3.0, rel=1e-6)


def test_third_order_scales_with_gm():
    points = transfer(0.9e-6, 6.8)
    assert model_fit.third_order(points, 1.8e-6) == pytest.approx(3.4, rel=1e-6)


def test_third_order_needs_points_and_span():
    with pytest.raises(model_fit.FitError):
        model_fit.third_order(transfer(0.9e-6, 6.8)[:5], 0.9e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.third_order(transfer(0.9e-6, 6.8, span=0.02, step=0.002), 0.9e-6)


# ----------------------------------------------------------------------------
# Run output
# ----------------------------------------------------------------------------

def test_figures_keep_the_last_value():
    text = "gm_s = 1e-6\nnoise line\ngm_s = 9.0649E-07\ncode = 8\nbad = x\n"
    values = model_fit.figures(text)
    assert values["gm_s"] == pytest.approx(9.0649e-7)
    assert values["code"] == 8
    assert "bad" not in values


def test_require_fails_on_missing_or_nan():
    with pytest.raises(model_fit.FitError):
        model_fit.require({"gm_s": 1e-6}, ["gm_s", "go_s"], "blocks.sp")
    with pytest.raises(model_fit.FitError):
        model_fit.require({"gm_s": float("nan")}, ["gm_s"], "blocks.sp")
    assert model_fit.require({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]


def test_transfer_points_in_order_and_garbled():
    points = model_fit.transfer_points("transfer = -0.08 -7.1e-8\ntransfer = 0.08 7.2e-8\n")
    assert points == [(-0.08, -7.1e-8), (0.08, 7.2e-8)]
    with pytest.raises(model_fit.FitError):
        model_fit.transfer_points("transfer = 0.08\n")


# ----------------------------------------------------------------------------
# Core with its nodes
# ----------------------------------------------------------------------------

def test_core_nodes_become_ports(tmp_path):
    out = tmp_path / "core_nodes.spice"
    model_fit.core_with_nodes(os.path.join(CASES, "core_extracted.spice"), str(out))
    lines = out.read_text().splitlines()
    assert lines[1].split() == [".subckt", "boslf_core_nodes", "in", "inn4", "v4", "vbp", "vdd", "vss",
                                "v1", "v2", "v3"]
    assert lines[-1] == ".ends boslf_core_nodes"
    assert sum(line.startswith("X") for line in lines) == 5


def test_core_without_a_node_fails(tmp_path):
    source = tmp_path / "core.spice"
    text = open(os.path.join(CASES, "core_extracted.spice")).read().replace("X4 v3", "X4 v3x")
    source.write_text(text)
    with pytest.raises(model_fit.FitError):
        model_fit.core_with_nodes(str(source), str(tmp_path / "out.spice"))
    source.write_text(text.replace("boslf_core", "nokit_core"))
    with pytest.raises(model_fit.FitError):
        model_fit.core_with_nodes(str(source), str(tmp_path / "out.spice"))


# ----------------------------------------------------------------------------
# Transistor THD for the comparison
# ----------------------------------------------------------------------------

def thd_run(records, corner, mode, text, log="post.log"):
    folder = records / "thd" / "spec" / "thd" / f"{corner}_vcm_{mode}"
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_transistor_thd_reads_its_own_run(tmp_path):
    thd_run(tmp_path, "slow", 0.28, "thd_db = -59.93\nthd_v4_db = -60.10\n")
    thd_run(tmp_path, "slow", 0.38, "thd_db = -68.40\n")
    assert model_records.transistor_thd(str(tmp_path), "slow", 0.28) == pytest.approx(-59.93)
    assert model_records.transistor_thd(str(tmp_path), "slow", 0.38) == pytest.approx(-68.40)


def test_transistor_thd_missing_fails(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.transistor_thd(str(tmp_path), "tt", 0.33)
    thd_run(tmp_path, "tt", 0.33, "thd_v4_db = -65.4\n")
    with pytest.raises(model_records.RecordError):
        model_records.transistor_thd(str(tmp_path), "tt", 0.33)
    with pytest.raises(model_records.RecordError):
        model_records.transistor_thd(str(tmp_path), "fast", 0.33)


# ----------------------------------------------------------------------------
# Output characteristic
# ----------------------------------------------------------------------------

def test_output_characteristic_of_known_polynomial():
    voltage = np.arange(0.20, 0.4601, 0.005)
    dv = voltage - 0.33
    current = 2.2e-9 - (11.6e-9 * dv - 6.8e-9 * dv ** 2 + 21e-9 * dv ** 3)
    go, gq, gc = model_fit.output_characteristic(voltage, current)
    assert go == pytest.approx(11.6e-9, rel=1e-6)
    assert gq == pytest.approx(-6.8e-9, rel=1e-6)
    assert gc == pytest.approx(21e-9, rel=1e-6)


def test_output_characteristic_needs_the_input_range():
    voltage = np.arange(0.30, 0.3601, 0.005)
    with pytest.raises(model_fit.FitError):
        model_fit.output_characteristic(voltage, 1e-9 * (voltage - 0.33))
