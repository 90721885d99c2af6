# Distributed active transformer model
import math
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

# Equations (7) to (20) are those of Aoki, Kee, Rutledge and Hajimiri,
# "Fully Integrated CMOS Power Amplifier Design Using the Distributed
# Active-Transformer Architecture", IEEE JSSC, March 2002, Section IV-A
# (class-A operation) and Section IV-B (class-B operation). R_l there is the
# real load that each drain sees once its output capacitance is tuned out,
# which is the parallel resistance 1/Re(1/Z) of a drain load Z that is not
# tuned exactly.

FREQUENCY_HZ = 2.45e9
LOAD_OHMS = 100.0
SOURCE_OHMS = 100.0


# Class-A and class-B equations

def output_power(drains, vdd, knee, load, eta_out):
    """Largest output power, set by the drain swing Vdd - Vk (equations (7) and (17))."""
    return drains * (vdd - knee) ** 2 / (2 * load) * eta_out


def total_gain(input_gain, active_gain, eta_out):
    """Power gain of input network, active devices and output network in cascade (equation (8))."""
    return input_gain * active_gain * eta_out


def class_a_active_gain(gm, load, gate_resistance):
    """Active-device power gain g_m^2 R_l R_g (equation (9))."""
    return gm ** 2 * load * gate_resistance


def class_a_drain_efficiency(pout, drains, vdd, knee, load):
    """Drain efficiency at a constant class-A supply current (Vdd - Vk)/R_l per drain (equation (10))."""
    return pout / (drains * vdd * (vdd - knee) / load)


def class_a_peak_efficiency(vdd, knee, eta_out):
    """Class-A drain efficiency at full swing, (1 - Vk/Vdd) eta_out / 2 (equation (11))."""
    return 0.5 * (1 - knee / vdd) * eta_out


def power_added_efficiency(drain_efficiency, gain):
    """PAE from drain efficiency and power gain, eta (1 - 1/G) (equation (12))."""
    return drain_efficiency * (1 - 1 / gain)


def class_b_active_gain(gm, load, gate_resistance):
    """Class-B active-device gain, a quarter of class A (equation (18))."""
    return gm ** 2 * load * gate_resistance / 4


def class_b_drain_efficiency(pout, drains, vdd, load, eta_out):
    """Class-B drain efficiency, rising with the square root of output power (equation (19))."""
    return math.pi * math.sqrt(pout * load * eta_out) / (2 * math.sqrt(2 * drains) * vdd)


def class_b_peak_efficiency(vdd, knee, eta_out):
    """Class-B drain efficiency at full swing, pi/4 (1 - Vk/Vdd) eta_out (equation (20))."""
    return math.pi / 4 * (1 - knee / vdd) * eta_out


# Second harmonic from pair imbalance (Section IV-B, equations (13) to (15))

def class_b_fundamental(peak_current):
    """Fundamental of one device's drain current, I_D/2 (equation (13), odd part)."""
    return peak_current / 2


def class_b_second_harmonic(peak_current):
    """Second harmonic of the even part of equation (13), |sin| * I_D/2 - I_D/pi: 2*I_D/(3*pi)."""
    return 2 * peak_current / (3 * math.pi)


def even_drain_voltage(current, drain_capacitance, frequency=FREQUENCY_HZ, order=2):
    """Even-harmonic drain voltage: the even current flows into the drain capacitance alone (equation (14))."""
    return current / (order * 2 * math.pi * frequency * drain_capacitance)


def odd_drain_voltage(current, load):
    """Fundamental drain voltage across the per-drain load R_l (equation (15))."""
    return current * load


def pair_second_harmonic(current_imbalance, capacitance_imbalance, drain_capacitance, load, frequency=FREQUENCY_HZ):
    """Differential second harmonic of one push-pull pair over its differential fundamental, as a ratio.

    The imbalances are (a - b) over the mean of the two sides. Each side's even
    current sees its own drain capacitance, so the differential second harmonic
    is the difference of the two even voltages, to first order
    V2 * (current_imbalance - capacitance_imbalance), while the fundamentals add.
    The result reduces to (current_imbalance - capacitance_imbalance) / (3*pi*w*C_d*R_l),
    whatever the peak current.
    """
    peak = 1.0
    even = even_drain_voltage(class_b_second_harmonic(peak), drain_capacitance, frequency)
    odd = odd_drain_voltage(class_b_fundamental(peak), load)
    return abs(even * (current_imbalance - capacitance_imbalance)) / (2 * odd)


def dbc(ratio, floor=-300.0):
    """A harmonic ratio in dBc, with a floor for a perfect match."""
    return max(20 * math.log10(ratio), floor) if ratio > 0 else floor


def worst_pair(pairs):
    """Index of the pair whose imbalance gives the largest second harmonic.

    pairs: one (current_imbalance, capacitance_imbalance) per pair.
    """
    if not pairs:
        raise ValueError("no pairs to compare")
    spreads = [abs(current - capacitance) for current, capacitance in pairs]
    return max(range(len(pairs)), key=lambda index: spreads[index])


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


# Large-signal device

class DeviceTable:
    """Drain current of one cascoded device over gate and drain voltage, from the stack sweep."""

    def __init__(self, gate, drain, current):
        gate, drain, current = np.asarray(gate, float), np.asarray(drain, float), np.asarray(current, float)
        if current.shape != (gate.size, drain.size):
            raise ValueError(f"current table is {current.shape}, grid is {gate.size} x {drain.size}")
        if gate.size < 4 or drain.size < 4 or np.any(np.diff(gate) <= 0) or np.any(np.diff(drain) <= 0):
            raise ValueError("the table's gate and drain grids must rise and hold four points or more")
        self.gate, self.drain = gate, drain
        self._current = RegularGridInterpolator((gate, drain), current, bounds_error=True)

    def current(self, gate, drain):
        gate, drain = np.broadcast_arrays(np.asarray(gate, float), np.asarray(drain, float))
        try:
            return self._current(np.stack([gate.ravel(), drain.ravel()], axis=-1)).reshape(gate.shape)
        except ValueError as error:
            raise ValueError(
                f"drive outside the stack table (gate {gate.min():.3f} to {gate.max():.3f} V, "
                f"drain {drain.min():.3f} to {drain.max():.3f} V)"
            ) from error

    def transconductance(self, gate, drain, step=1e-3):
        """Small-signal gm at one bias, by central difference."""
        return float((self.current(gate + step, drain) - self.current(gate - step, drain)) / (2 * step))

    def knee(self, gate, reference_drain, share=0.9):
        """Drain voltage where the current first reaches share of its value at reference_drain."""
        drains = np.linspace(self.drain[0], reference_drain, 2001)
        currents = self.current(np.full_like(drains, gate), drains)
        target = share * currents[-1]
        index = int(np.argmax(currents >= target))
        if currents[index] < target or index == 0:
            raise ValueError(f"no knee below {reference_drain} V at a {gate} V gate")
        before, after = currents[index - 1], currents[index]
        return float(drains[index - 1] + (target - before) / (after - before) * (drains[index] - drains[index - 1]))


PHASES = np.linspace(0, 2 * math.pi, 256, endpoint=False)


def harmonic_currents(table, bias, gate_amplitude, drain_amplitude, vdd):
    """Dc and fundamental drain current of one device, gate and drain driven in antiphase.

    The gate swings bias + Vg cos(theta) and the drain vdd - Vd cos(theta),
    the quasi-static describing function of the cascoded stack.
    """
    cosine = np.cos(PHASES)
    # A drain pulled below the table's lowest point carries that point's current (none at 0 V)
    drain = np.maximum(vdd - drain_amplitude * cosine, table.drain[0])
    current = table.current(bias + gate_amplitude * cosine, drain)
    return float(np.mean(current)), float(2 * np.mean(current * cosine))


@dataclass
class BiasPath:
    """Dc path of the devices: the gate held over ground, the sources and drains fed through resistance.

    The gate bias loop is slow against a power step, so the gate stays where
    it was at idle while the dc current that the drive rectifies lifts the
    source corners and drops the drains.
    """

    gate: float               # gate over ground (V)
    supply: float             # supply voltage (V)
    ground_ohms: float        # ground pin, carrying the whole supply current
    ring_ohms: float          # source corner to ground pin, per device's current
    supply_ohms: float        # supply pin, carrying the whole supply current
    drain_ohms: float         # supply pin to drain, per device's current
    drains: int               # devices that conduct
    rest_a: float             # supply current outside the core (A)

    def terminals(self, device_a):
        """Gate-source and drain-source dc voltage at one device's dc current."""
        total = self.drains * device_a + self.rest_a
        source = self.ground_ohms * total + self.ring_ohms * device_a
        drain = self.supply - self.supply_ohms * total - self.drain_ohms * device_a
        return self.gate - source, drain - source


def biased_currents(table, path, gate_amplitude, drain_amplitude, iterations=8):
    """Dc and fundamental current of one device whose bias follows its own dc current (BiasPath)."""
    device = table.current(*path.terminals(0.0))
    for _ in range(iterations):
        bias, vdd = path.terminals(float(device))
        dc, fundamental = harmonic_currents(table, bias, gate_amplitude, drain_amplitude, vdd)
        device = 0.5 * (device + dc)
    bias, vdd = path.terminals(float(device))
    dc, fundamental = harmonic_currents(table, bias, gate_amplitude, drain_amplitude, vdd)
    return dc, fundamental, bias, vdd


def drain_swing(fundamental, load_magnitude, top):
    """Fundamental drain swing where the device's fundamental current times |Z_l| equals the swing.

    fundamental(swing) gives the device's fundamental current at a drain swing;
    the swing is sought between zero and top.
    """

    def mismatch(swing):
        return load_magnitude * fundamental(swing) - swing

    if mismatch(top) >= 0:
        return top
    if mismatch(0.0) <= 0:
        return 0.0
    return brentq(mismatch, 0.0, top, xtol=1e-7)


# Output network

def network_from_columns(frequency, columns):
    """A scikit-rf network from an impedance matrix, one column per driven port (complex, frequency first)."""
    impedance = np.stack(columns, axis=-1)
    if impedance.ndim != 3 or impedance.shape[1] != impedance.shape[2]:
        raise ValueError(f"impedance matrix of shape {impedance.shape} is not square")
    band = skrf.Frequency.from_f(np.asarray(frequency, float), unit="hz")
    return skrf.Network(frequency=band, s=skrf.network.z2s(impedance, z0=50.0), z0=50.0)


def terminate(network, ports, resistance):
    """The network with each listed port loaded by a resistance to ground, and its other ports kept."""
    loaded = network
    for port in sorted(ports, reverse=True):
        load = skrf.Network(
            frequency=network.frequency,
            s=np.full((len(network.frequency), 1, 1), (resistance - 50.0) / (resistance + 50.0), dtype=complex),
            z0=50.0,
        )
        loaded = skrf.network.connect(loaded, port, load, 0)
    return loaded


@dataclass
class Drive:
    """Drain loads and output of one output network under one drive pattern, per frequency."""

    load: np.ndarray          # per-drain load Z_l, complex, [frequency, drain]
    output: np.ndarray        # differential output volts per drive, complex, [frequency]
    drain_power: np.ndarray   # power the drains deliver per unit drive, [frequency]
    load_power: np.ndarray    # power in the output load per unit drive, [frequency]


def drive_network(network, drains, outputs, pattern, load_ohms=LOAD_OHMS):
    """Drive the drain ports with currents in pattern, each output port loaded by half the differential load."""
    pattern = np.asarray(pattern, dtype=complex)
    loaded = terminate(network, outputs, load_ohms / 2)
    impedance = loaded.z
    if impedance.shape[1] != len(drains):
        raise ValueError("ports left after the output load are not the drains")
    currents = pattern if pattern.ndim == 2 else np.broadcast_to(pattern, (impedance.shape[0], len(drains)))
    volts = np.einsum("fij,fj->fi", impedance, currents)
    drain_power = 0.5 * np.real(np.sum(volts * np.conj(currents), axis=1))

    # Output ports, with the drains driven and both output ports matched
    full = network.z
    drain_index, output_index = np.array(drains), np.array(outputs)
    output_currents = -np.einsum(
        "fij,fj->fi",
        np.linalg.inv(np.eye(len(outputs)) * (load_ohms / 2) + full[:, output_index][:, :, output_index]),
        np.einsum("fij,fj->fi", full[:, output_index][:, :, drain_index], currents),
    )
    output_volts = -output_currents * (load_ohms / 2)
    load_power = 0.5 * np.sum(np.abs(output_volts) ** 2, axis=1) / (load_ohms / 2)
    with np.errstate(divide="ignore", invalid="ignore"):
        load = np.where(np.abs(currents) > 0, volts / currents, np.nan)
    return Drive(load=load, output=output_volts[:, 0] - output_volts[:, 1], drain_power=drain_power, load_power=load_power)


def parallel_resistance(impedance):
    """Parallel resistance 1/Re(1/Z) of a drain load."""
    return 1 / np.real(1 / impedance)


# Compression

def compression_point(pout_dbm, gain_db):
    """Output 1 dB compression read 1 dB below the peak gain, and where it falls in the sweep.

    The gain expands before it compresses, so the reference is the highest gain
    of the sweep, and the point is the first crossing after the peak,
    interpolated in dB. Returns (op1db_dbm, index, fraction): the point lies
    fraction of the way from sweep point index to index + 1.
    """
    gain = np.asarray(gain_db, float)
    pout = np.asarray(pout_dbm, float)
    peak_index = int(np.argmax(gain))
    target = gain[peak_index] - 1.0
    for index in range(peak_index, len(gain) - 1):
        if gain[index] > target >= gain[index + 1]:
            fraction = (gain[index] - target) / (gain[index] - gain[index + 1])
            return float(pout[index] + fraction * (pout[index + 1] - pout[index])), index, float(fraction)
    raise ValueError(f"gain never falls 1 dB below its peak of {gain[peak_index]:.3f} dB within the sweep")


def at_fraction(values, index, fraction):
    return float(values[index] + fraction * (values[index + 1] - values[index]))


# Two-tone intermodulation

def two_tone(amplitude_transfer, tone_amplitude, samples=1024):
    """Output tone and third-order product amplitudes of a memoryless band-pass stage.

    amplitude_transfer maps an input envelope to an output envelope (AM-AM,
    no AM-PM). Two equal tones of amplitude A have the envelope 2A cos(theta)
    with theta at half the tone spacing; the stage's output envelope
    F(|e|) sign(e) holds cos(theta) (each tone) and cos(3 theta) (each
    third-order product), with half of each coefficient in each sideband.
    """
    theta = np.linspace(0, 2 * math.pi, samples, endpoint=False)
    envelope = 2 * tone_amplitude * np.cos(theta)
    output = amplitude_transfer(np.abs(envelope)) * np.sign(envelope)
    first = 2 * np.mean(output * np.cos(theta))
    third = 2 * np.mean(output * np.cos(3 * theta))
    return abs(first) / 2, abs(third) / 2


def output_intercept(tone_dbm, product_dbm):
    """Output third-order intercept from one tone and its third-order product, both in dBm."""
    return tone_dbm + (tone_dbm - product_dbm) / 2
