# Driver model and block table tests
import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from conftest import CASES
from sisterpairdriver import blocks, model
from sisterpairdriver.command import BenchError

COMPRESSION_1DB = 10 ** (-1 / 20)


# Class-A and class-B equations

def test_output_power():
    # 4 * (1.5 - 0.3)^2 / (2 * 18) * 0.75 = 4 * 1.44 / 36 * 0.75 = 0.12 W
    assert model.output_power(4, 1.5, 0.3, 18.0, 0.75) == pytest.approx(0.12, rel=1e-12)

    # No knee, one drain: 1.2^2 / (2 * 9) = 0.08 W
    assert model.output_power(1, 1.2, 0.0, 9.0, 1.0) == pytest.approx(0.08, rel=1e-12)


def test_total_gain():
    # 0.5 * 20 * 0.8 = 8
    assert model.total_gain(0.5, 20.0, 0.8) == pytest.approx(8.0, rel=1e-12)


def test_active_gains():
    # 0.05^2 * 20 * 40 = 0.0025 * 800 = 2
    assert model.class_a_active_gain(0.05, 20.0, 40.0) == pytest.approx(2.0, rel=1e-12)

    # Class B is exactly a quarter: 2 / 4
    assert model.class_b_active_gain(0.05, 20.0, 40.0) == pytest.approx(0.5, rel=1e-12)
    for gm, load, gate in ((0.03, 12.0, 150.0), (0.2, 7.5, 3.0)):
        assert model.class_b_active_gain(gm, load, gate) == pytest.approx(
            model.class_a_active_gain(gm, load, gate) / 4, rel=1e-12
        )


def test_class_a_efficiency():
    # Supply 4 * 1.5 * (1.5 - 0.3) / 18 = 0.4 W, so 0.12 W out is 0.3
    assert model.class_a_drain_efficiency(0.12, 4, 1.5, 0.3, 18.0) == pytest.approx(0.3, rel=1e-12)

    # 0.5 * (1 - 0.3/1.5) * 0.75 = 0.5 * 0.8 * 0.75 = 0.3, the same full-swing case
    assert model.class_a_peak_efficiency(1.5, 0.3, 0.75) == pytest.approx(0.3, rel=1e-12)
    assert model.class_a_peak_efficiency(1.2, 0.0, 1.0) == pytest.approx(0.5, rel=1e-12)


def test_power_added_efficiency():
    # 0.4 * (1 - 1/10) = 0.36
    assert model.power_added_efficiency(0.4, 10.0) == pytest.approx(0.36, rel=1e-12)

    # Unity gain adds nothing
    assert model.power_added_efficiency(0.4, 1.0) == pytest.approx(0.0, abs=1e-15)


def test_class_b_efficiency():
    # Two drains of 8 ohm, 62.5 mW out: V^2 = 2 * 8 * 0.0625 / 2 = 0.5, eta = pi * sqrt(0.5) / (4 * 1 V)
    expected = math.pi * math.sqrt(0.5) / 4
    assert model.class_b_drain_efficiency(0.0625, 2, 1.0, 8.0, 1.0) == pytest.approx(expected, rel=1e-12)

    # A quarter of the power halves the efficiency
    assert model.class_b_drain_efficiency(0.0625 / 4, 2, 1.0, 8.0, 1.0) == pytest.approx(expected / 2, rel=1e-12)

    # pi/4 * (1 - 0.3/1.5) * 0.75 = 0.15 pi
    assert model.class_b_peak_efficiency(1.2, 0.0, 1.0) == pytest.approx(math.pi / 4, rel=1e-12)
    assert model.class_b_peak_efficiency(1.5, 0.3, 0.75) == pytest.approx(0.15 * math.pi, rel=1e-12)


def test_class_b_full_swing_consistency():
    # Equation (19) at the power of (17) is (20) for the same knee
    for drains, vdd, knee, load, eta_out in ((4, 1.5, 0.3, 18.0, 0.75), (8, 1.2, 0.25, 30.0, 0.6), (2, 3.3, 0.0, 50.0, 1.0)):
        pout = model.output_power(drains, vdd, knee, load, eta_out)
        assert model.class_b_drain_efficiency(pout, drains, vdd, load, eta_out) == pytest.approx(
            model.class_b_peak_efficiency(vdd, knee, eta_out), rel=1e-12
        )

    # Hand case: sqrt(0.12 * 18 * 0.75) = sqrt(1.62), pi * sqrt(1.62) / (2 * sqrt(8) * 1.5) = pi * 0.45 / 3
    assert model.class_b_drain_efficiency(0.12, 4, 1.5, 18.0, 0.75) == pytest.approx(0.15 * math.pi, rel=1e-12)


# Knee-limited device

GM, THRESHOLD, VDD, LOAD = 0.1, 0.4, 1.2, 20.0
GATE_GRID = np.linspace(-1.0, 3.0, 401)
DRAIN_GRID = np.linspace(0.0, 3.0, 301)


def ideal_table(knee):
    """Ideal device: constant gm above threshold, current falling linearly with drain below the knee."""
    current = GM * np.clip(GATE_GRID[:, None] - THRESHOLD, 0, None) * np.minimum(DRAIN_GRID[None, :] / knee, 1)
    return model.DeviceTable(GATE_GRID, DRAIN_GRID, current)


def class_a_swing(table, knee, overdrive):
    """Swing for a class-A drive whose linear swing is overdrive times Vdd - Vk."""
    gate = overdrive * (VDD - knee) / (LOAD * GM)
    bias = THRESHOLD + gate

    def fundamental(swing):
        return model.harmonic_currents(table, bias, gate, swing, VDD)[1]

    return model.drain_swing(fundamental, LOAD, VDD)


def test_ideal_device_table():
    table = ideal_table(0.3)

    # gm is 0.1 S at any gate above threshold and drain above the knee
    assert table.transconductance(1.0, 1.0) == pytest.approx(GM, rel=1e-6)

    # Current is linear in drain below the knee, so 90 % is reached at 0.9 * 0.3 = 0.27 V
    assert table.knee(1.5, 1.5) == pytest.approx(0.27, abs=1e-3)


def test_linear_harmonic_currents():
    # No clipping: gate 0.9 +- 0.3 V above 0.4 V threshold, drain 1.2 +- 0.5 V above the 0.3 V knee
    table = ideal_table(0.3)
    dc, fundamental = model.harmonic_currents(table, 0.9, 0.3, 0.5, VDD)

    # Dc is 0.1 * (0.9 - 0.4) = 50 mA, the fundamental 0.1 * 0.3 = 30 mA
    assert dc == pytest.approx(0.05, rel=1e-3)
    assert fundamental == pytest.approx(0.03, rel=1e-3)


def test_drive_below_threshold_rectifies():
    # Class B: bias at threshold, 0.5 V drive, half sine of peak 50 mA
    table = ideal_table(0.3)
    dc, fundamental = model.harmonic_currents(table, THRESHOLD, 0.5, 0.0, VDD)

    # Dc is 50 mA / pi = 15.9 mA, the fundamental 50 mA / 2 = 25 mA
    assert dc == pytest.approx(0.05 / math.pi, rel=5e-3)
    assert fundamental == pytest.approx(0.025, rel=5e-3)


@pytest.mark.parametrize("knee", [0.3, 0.6])
def test_knee_limited_swing(knee):
    table = ideal_table(knee)

    # Below the edge the swing is linear, 0.9 * (1.2 - Vk)
    assert class_a_swing(table, knee, 0.9) == pytest.approx(0.9 * (VDD - knee), abs=2e-3)

    # At the edge the trough just reaches the knee
    assert class_a_swing(table, knee, 1.0) == pytest.approx(VDD - knee, abs=2e-3)

    # 20 % overdrive moves the swing less than 0.4 Vk past Vdd - Vk, a linear stage 0.2 (Vdd - Vk)
    overdriven = class_a_swing(table, knee, 1.2)
    print(f"knee {knee} V: swing {overdriven:.4f} V at 20 % overdrive, Vdd - Vk = {VDD - knee:.2f} V")
    assert VDD - knee < overdriven < VDD - knee + 0.4 * knee
    assert overdriven < 1.2 * (VDD - knee) - 0.03

    # Never beyond the supply
    assert class_a_swing(table, knee, 2.5) <= VDD


# AM-AM of a tanh stage

TANH_CURRENT, TANH_CENTRE, TANH_SPREAD = 0.05, 0.6, 0.2


def tanh_current(gate):
    return TANH_CURRENT * (1 + np.tanh((gate - TANH_CENTRE) / TANH_SPREAD))


def tanh_table():
    gate = np.linspace(-1.0, 2.2, 641)
    drain = np.linspace(0.0, 3.0, 7)
    current = np.repeat(tanh_current(gate)[:, None], drain.size, axis=1)
    return model.DeviceTable(gate, drain, current)


def quad_fundamental(amplitude):
    """Fundamental of the tanh current under bias + A cos(theta), (1/pi) times the integral over a period."""
    value, _ = quad(lambda theta: tanh_current(TANH_CENTRE + amplitude * math.cos(theta)) * math.cos(theta), 0, 2 * math.pi, limit=200)
    return value / math.pi


def test_tanh_fundamental():
    table = tanh_table()

    # Small signal: gm = 0.05 / 0.2 = 0.25 S
    assert quad_fundamental(1e-3) / 1e-3 == pytest.approx(0.25, rel=1e-4)
    for amplitude in (0.01, 0.1, 0.2, 0.4, 0.8, 1.2):
        fundamental = model.harmonic_currents(table, TANH_CENTRE, amplitude, 0.0, VDD)[1]
        assert fundamental == pytest.approx(quad_fundamental(amplitude), rel=0.01), amplitude


def test_tanh_compression():
    table = tanh_table()
    small_signal = TANH_CURRENT / TANH_SPREAD
    reference = brentq(lambda amplitude: quad_fundamental(amplitude) / amplitude - COMPRESSION_1DB * small_signal, 0.01, 1.0)

    def model_gain(amplitude):
        return model.harmonic_currents(table, TANH_CENTRE, amplitude, 0.0, VDD)[1] / amplitude

    found = brentq(lambda amplitude: model_gain(amplitude) - COMPRESSION_1DB * small_signal, 0.01, 1.0)
    print(f"tanh 1 dB input amplitude: {reference:.4f} V by quad, {found:.4f} V by the model")
    assert model_gain(reference) == pytest.approx(COMPRESSION_1DB * small_signal, rel=0.01)
    assert found == pytest.approx(reference, rel=0.01)


# Two-tone intermodulation

CUBIC_GAIN, CUBIC_THIRD = 10.0, 30.0


def cubic_transfer(envelope):
    # Band-pass describing function of y = a x - c x^3
    return CUBIC_GAIN * envelope - 0.75 * CUBIC_THIRD * envelope ** 3


@pytest.mark.parametrize("tone", [0.01, 0.1, 0.2])
def test_two_tone_cubic(tone):
    # Tone a A - 2.25 c A^3, product 0.75 c A^3; at 0.2 V: 2 - 2.25 * 30 * 0.008 = 1.46 and 0.18
    first, third = model.two_tone(cubic_transfer, tone)
    assert first == pytest.approx(CUBIC_GAIN * tone - 2.25 * CUBIC_THIRD * tone ** 3, rel=1e-9)
    assert third == pytest.approx(0.75 * CUBIC_THIRD * tone ** 3, rel=1e-9)


def test_output_intercept():
    # -10 dBm tone and -50 dBm product: -10 + 40 / 2 = 10 dBm
    assert model.output_intercept(-10.0, -50.0) == pytest.approx(10.0, abs=1e-12)

    # Input intercept sqrt(4 * 10 / (3 * 30)) = 2/3 V, output 10 * 2/3 V into 100 ohm: (20/3)^2 / 200 = 0.2222 W
    intercept_dbm = 10 * math.log10((20 / 3) ** 2 / 200 / 1e-3)
    assert intercept_dbm == pytest.approx(23.468, abs=1e-3)

    # At 1 % of the input intercept the tone's own compression is 0.004 dB off the extrapolation
    first, third = model.two_tone(cubic_transfer, 0.01 * 2 / 3)
    tone_dbm = 10 * math.log10(first ** 2 / 200 / 1e-3)
    product_dbm = 10 * math.log10(third ** 2 / 200 / 1e-3)
    assert model.output_intercept(tone_dbm, product_dbm) == pytest.approx(intercept_dbm, abs=0.01)


# Compression point

def test_compression_below_peak():
    # Peak 11 dB at index 2, target 10 dB, between 10.2 and 9.8 halfway: 4.5 dBm
    pout = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    gain = [10.0, 10.5, 11.0, 10.6, 10.2, 9.8, 9.0]
    op1db, index, fraction = model.compression_point(pout, gain)
    assert (index, fraction) == (4, pytest.approx(0.5, abs=1e-12))
    assert op1db == pytest.approx(4.5, abs=1e-12)


def test_compression_picks_peak_both_orders():
    pout = [0.0, 2.0, 4.0, 6.0, 8.0, 10.0]

    # Higher peak first: 12 dB at index 1, target 11, 1/1.2 of the way to 10.8: 2 + 2/1.2 dBm
    op1db, index, fraction = model.compression_point(pout, [10.0, 12.0, 10.8, 11.5, 10.6, 10.0])
    assert (index, fraction) == (1, pytest.approx(1 / 1.2, abs=1e-12))
    assert op1db == pytest.approx(2.0 + 2.0 / 1.2, abs=1e-12)

    # Higher peak second: 12 dB at index 3, target 11, 1/1.4 of the way to 10.6: 6 + 2/1.4 dBm
    op1db, index, fraction = model.compression_point(pout, [10.0, 11.5, 10.8, 12.0, 10.6, 10.0])
    assert (index, fraction) == (3, pytest.approx(1 / 1.4, abs=1e-12))
    assert op1db == pytest.approx(6.0 + 2.0 / 1.4, abs=1e-12)


def test_compression_never_reached():
    pout = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(ValueError, match="never falls 1 dB"):
        model.compression_point(pout, [10.0, 10.2, 10.4, 10.6])

    # 0.9 dB below the peak is not yet compressed
    with pytest.raises(ValueError, match="never falls 1 dB"):
        model.compression_point(pout, [10.0, 11.0, 10.5, 10.1])


# Output network

def node_network(resistances):
    """Impedance matrix of drains 1, 2 and outputs p, n, one T per side.

    Each side: drain, series r1, node, series r2, output, with a shunt rs from the node to ground.
    """
    matrix = np.zeros((4, 4))
    for drain, output, (series_drain, shunt, series_output) in zip((0, 1), (2, 3), resistances):
        matrix[drain, drain] = series_drain + shunt
        matrix[output, output] = series_output + shunt
        matrix[drain, output] = matrix[output, drain] = shunt
    frequency = np.array([2.4e9, 2.45e9])
    columns = [np.repeat(matrix[:, port][None, :], frequency.size, axis=0).astype(complex) for port in range(4)]
    return model.network_from_columns(frequency, columns)


def test_drive_two_tees():
    # Side 1: 10 + (50 + 50 || 100) = 60 ohm; node at 50 V/A, output 50 * 50 / 100 = 25 V/A
    # Side 2: 30 + (40 + 50 || 60) = 66 ohm; node at 36 V/A, output 36 * 50 / 90 = 20 V/A
    network = node_network([(10.0, 100.0, 50.0), (30.0, 60.0, 40.0)])
    drive = model.drive_network(network, [0, 1], [2, 3], [1.0, -1.0])
    assert drive.load == pytest.approx(np.array([[60.0, 66.0]] * 2), rel=1e-9)

    # Differential output 25 - (-20) = 45 V
    assert drive.output == pytest.approx(np.array([45.0, 45.0]), rel=1e-9)

    # Drains 0.5 * (60 + 66) = 63 W, load 0.5 * (25^2 + 20^2) / 50 = 10.25 W
    assert drive.drain_power == pytest.approx(np.array([63.0, 63.0]), rel=1e-9)
    assert drive.load_power == pytest.approx(np.array([10.25, 10.25]), rel=1e-9)
    assert np.all(drive.load_power <= drive.drain_power)


def test_drive_one_side():
    # Drain 1 alone: +25 V at output p, none at n; the idle drain has no load
    network = node_network([(10.0, 100.0, 50.0), (30.0, 60.0, 40.0)])
    drive = model.drive_network(network, [0, 1], [2, 3], [2.0, 0.0])
    assert drive.load[:, 0] == pytest.approx(np.array([60.0, 60.0]), rel=1e-9)
    assert np.all(np.isnan(drive.load[:, 1]))
    assert drive.output == pytest.approx(np.array([50.0, 50.0]), rel=1e-9)

    # 0.5 * 4 * 60 = 120 W in, 0.5 * 50^2 / 50 = 25 W out
    assert drive.drain_power == pytest.approx(np.array([120.0, 120.0]), rel=1e-9)
    assert drive.load_power == pytest.approx(np.array([25.0, 25.0]), rel=1e-9)


def coupled_network():
    """Drain 1 and output p on node 1, drain 2 and output n on node 2, 100 ohm to ground each, 200 ohm between."""
    admittance = np.array([[1 / 100 + 1 / 200, -1 / 200], [-1 / 200, 1 / 100 + 1 / 200]])
    nodes = np.linalg.inv(admittance)
    port_node = [0, 1, 0, 1]
    matrix = nodes[np.ix_(port_node, port_node)]
    frequency = np.array([2.45e9])
    columns = [matrix[None, :, port].astype(complex) for port in range(4)]
    return model.network_from_columns(frequency, columns)


def test_drive_coupled_network():
    network = coupled_network()

    # Differential: node shunt 100 || 50 = 33.3 ohm, half of 200 ohm to the virtual ground, 33.3 || 100 = 25 ohm
    drive = model.drive_network(network, [0, 1], [2, 3], [1.0, -1.0])
    assert drive.load[0] == pytest.approx(np.array([25.0, 25.0]), rel=1e-6)
    assert drive.output[0] == pytest.approx(50.0, rel=1e-6)

    # Drains 0.5 * 2 * 25 = 25 W, load 0.5 * 2 * 25^2 / 50 = 12.5 W
    assert drive.drain_power[0] == pytest.approx(25.0, rel=1e-6)
    assert drive.load_power[0] == pytest.approx(12.5, rel=1e-6)
    assert drive.load_power[0] <= drive.drain_power[0]

    # Common mode: no current in the 200 ohm, 33.3 ohm per drain and no differential output
    common = model.drive_network(network, [0, 1], [2, 3], [1.0, 1.0])
    assert common.load[0] == pytest.approx(np.array([100 / 3, 100 / 3]), rel=1e-6)
    assert abs(common.output[0]) == pytest.approx(0.0, abs=1e-6)


def test_network_not_square():
    frequency = np.array([2.45e9])
    columns = [np.ones((1, 4), dtype=complex) for _ in range(3)]
    with pytest.raises(ValueError, match="not square"):
        model.network_from_columns(frequency, columns)


def test_parallel_resistance():
    # 1 / Re(1 / (50 + 50j)) = 1 / (50 / 5000) = 100 ohm
    assert model.parallel_resistance(np.array([50 + 50j]))[0] == pytest.approx(100.0, rel=1e-12)


# Block tables

def test_read_columns_good():
    table = blocks.read_columns(CASES / "model_table.txt", 2, rows=3)
    assert table.shape == (3, 3)
    assert table[1].tolist() == [1.0e9, 1.5, -2.5]
    assert blocks.complex_columns(table)[:, 0] == pytest.approx(np.array([1 - 2j, 1.5 - 2.5j, 2 - 3j]))


def test_read_columns_missing(tmp_path):
    with pytest.raises(BenchError, match="wrote no"):
        blocks.read_columns(tmp_path / "model_absent.txt", 2)


def test_read_columns_garbled():
    with pytest.raises(BenchError, match="not a table of numbers"):
        blocks.read_columns(CASES / "model_garbled.txt", 2)


def test_read_columns_shape():
    with pytest.raises(BenchError, match="3 columns, 4 expected"):
        blocks.read_columns(CASES / "model_table.txt", 3)
    with pytest.raises(BenchError, match="3 rows, 4 expected"):
        blocks.read_columns(CASES / "model_table.txt", 2, rows=4)


def test_read_columns_not_finite():
    with pytest.raises(BenchError, match="not finite"):
        blocks.read_columns(CASES / "model_nonfinite.txt", 2)
