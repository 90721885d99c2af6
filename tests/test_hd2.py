# Second-harmonic model and mismatch command tests
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from sisterpairdriver import hd2, model

OMEGA = 2 * math.pi * model.FREQUENCY_HZ


def fourier(values, order):
    """Peak amplitude of one harmonic of a waveform sampled evenly over one period."""
    angle = 2 * np.pi * np.arange(len(values)) / len(values)
    return abs(2 * np.mean(values * np.exp(-1j * order * angle)))


def test_class_b_harmonics():
    # One device's class-B current: a half-sine of peak 1 A
    angle = 2 * np.pi * np.arange(8192) / 8192
    current = np.maximum(np.sin(angle), 0)
    assert model.class_b_fundamental(1.0) == pytest.approx(fourier(current, 1), rel=1e-6)
    assert model.class_b_second_harmonic(1.0) == pytest.approx(fourier(current, 2), rel=1e-6)


def test_known_imbalance():
    # With w*C_d*R_l = 1 the ratio is the imbalance over 3*pi
    load = 30.0
    capacitance = 1 / (OMEGA * load)
    ratio = model.pair_second_harmonic(0.1, 0.0, capacitance, load)
    assert ratio == pytest.approx(0.1 / (3 * math.pi), rel=1e-9)
    assert model.dbc(ratio) == pytest.approx(-39.49, abs=0.01)

    # Twice the capacitance halves it; the load acts the same way
    assert model.pair_second_harmonic(0.1, 0.0, 2 * capacitance, load) == pytest.approx(ratio / 2, rel=1e-9)
    assert model.pair_second_harmonic(0.1, 0.0, capacitance, 2 * load) == pytest.approx(ratio / 2, rel=1e-9)


def test_imbalance_signs():
    # More current and more capacitance on the same side cancel; opposite sides add
    load, capacitance = 30.0, 5e-12
    assert model.pair_second_harmonic(0.05, 0.05, capacitance, load) == pytest.approx(0, abs=1e-15)
    both = model.pair_second_harmonic(0.05, -0.05, capacitance, load)
    assert both == pytest.approx(model.pair_second_harmonic(0.1, 0.0, capacitance, load), rel=1e-9)
    assert model.pair_second_harmonic(-0.1, 0.0, capacitance, load) == pytest.approx(
        model.pair_second_harmonic(0.1, 0.0, capacitance, load), rel=1e-9
    )


def test_worst_pair_both_orders():
    small, large = (0.01, 0.0), (0.03, -0.02)
    assert model.worst_pair([small, large, small, small]) == 1
    assert model.worst_pair([large, small, small, small]) == 0
    assert model.worst_pair([small, small, small, large]) == 3
    with pytest.raises(ValueError):
        model.worst_pair([])


def mismatch_figures(**changes):
    figures = {"gm_mean_ms": 47.0, "cd_mean_pf": 6.9, "ipk_mean_ma": 184.0, "gate_mean_v": 0.9}
    for pair in hd2.PAIRS:
        figures.update({f"gm_p{pair}": 0.01, f"cd_p{pair}": 0.0, f"ipk_p{pair}": 0.005, f"gate_p{pair}": 0.0})
    figures.update(changes)
    return figures


def test_current_imbalance_takes_larger():
    # The larger of gm and peak-current imbalance stands for the pair, with its sign
    pairs = hd2.pair_imbalances(mismatch_figures(gm_p2=-0.02, ipk_p2=0.01, gm_p3=0.01, ipk_p3=-0.04))
    assert pairs[1] == (-0.02, 0.0)
    assert pairs[2] == (-0.04, 0.0)


def test_gate_drive_adds_to_device_imbalance():
    # A side driven 10% harder carries 10% more current, on top of its device's own imbalance
    pairs = hd2.pair_imbalances(mismatch_figures(gate_p3=0.10, gm_p3=-0.02, ipk_p3=0.01, gate_p4=-0.05))
    assert pairs[2] == (pytest.approx(0.08), 0.0)
    assert pairs[3] == (pytest.approx(-0.04), 0.0)
    assert pairs[0] == (pytest.approx(0.01), 0.0)


def test_second_harmonic_worst_pair():
    figures = mismatch_figures(gm_p3=0.08)
    worst, level = hd2.second_harmonic(figures, load=28.0)
    expected = 0.08 / (3 * math.pi * OMEGA * 6.9e-12 * 28.0)
    assert worst == 3
    assert level == pytest.approx(20 * math.log10(expected), abs=1e-6)
    swapped = mismatch_figures(gm_p1=0.08)
    assert hd2.second_harmonic(swapped, load=28.0) == (1, pytest.approx(level, abs=1e-9))


def test_missing_figure():
    figures = mismatch_figures()
    del figures["cd_p4"]
    with pytest.raises(hd2.BenchError, match="printed no cd_p4"):
        hd2.pair_imbalances(figures)
    figures = mismatch_figures()
    del figures["gate_p2"]
    with pytest.raises(hd2.BenchError, match="printed no gate_p2"):
        hd2.pair_imbalances(figures)


def run_command(tmp_path, header_text, netlist_text):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    return subprocess.run(
        [sys.executable, "-m", "sisterpairdriver.hd2"], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def test_failed_simulation(tmp_path):
    # No device models and no cells: ngspice cannot build the core
    result = run_command(tmp_path, "* no models\n.param vdd=1.2\n", "* no cells\n")
    assert result.returncode != 0
    assert "hd2:" in result.stderr
    assert "hd2_dbc" not in result.stdout


def test_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, "-m", "sisterpairdriver.hd2"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "not set: run this through signoff" in result.stderr
