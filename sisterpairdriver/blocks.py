# Block simulations behind the model
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model
from .command import ROOT, BenchError, run_ngspice, write_deck

STACK_DECK = ROOT / "benches" / "model_stack.sp"
NETWORK_DECK = ROOT / "benches" / "model_network.sp"
INPUT_DECK = ROOT / "benches" / "model_input.sp"

RANGES = ("high", "low")
DRAINS = ("1a", "1b", "2a", "2b", "3a", "3b", "4a", "4b")
PORTS = tuple(f"ip{drain}" for drain in DRAINS) + ("ipop", "ipon")
ACTIVE = {"high": (1, 2, 3, 4), "low": (1, 3)}
FREQUENCY_POINTS = 11
# Gate voltage at which the stack's knee is read, the largest the preamp drives
KNEE_GATE_V = 1.1
KNEE_REFERENCE_V = 1.5


def read_columns(path, columns, rows=None):
    """A wrdata table (one scale column, then one column per vector) as an array, checked for shape."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"the simulation wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is not a table of numbers: {error}") from error
    if table.shape[1] != columns + 1:
        raise BenchError(f"{path.name} has {table.shape[1]} columns, {columns + 1} expected")
    if rows is not None and table.shape[0] != rows:
        raise BenchError(f"{path.name} has {table.shape[0]} rows, {rows} expected")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds values that are not finite")
    return table


def complex_columns(table):
    """Pairs of real and imaginary columns after the scale, as complex [row, pair]."""
    values = table[:, 1:]
    return values[:, 0::2] + 1j * values[:, 1::2]


def set_parameter(deck, name, value):
    """Rewrite one parameter's value on a written deck's .param line."""
    text = deck.read_text()
    pattern = re.compile(rf"^(\.param\b.*?\s){name}=\S+", re.MULTILINE | re.IGNORECASE)
    if not pattern.search(text):
        raise BenchError(f"{deck.name} has no .param {name}")
    deck.write_text(pattern.sub(lambda match: f"{match.group(1)}{name}={value:.6g}", text, count=1))


def figure(figures, name, deck):
    if name not in figures:
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]


@dataclass
class InputRun:
    dc: dict                  # dc readings of device 1a, the pins and the supply (V, A)
    frequency: np.ndarray
    gates: np.ndarray         # gate volts per volt of differential source, complex [frequency, device]
    pin: np.ndarray           # power into the pins per square volt of differential source [frequency]
    output: np.ndarray        # differential output per volt of differential source, complex [frequency]

    def device_current(self, name):
        return self.dc["icore"] / (2 * len(ACTIVE[name]))

    def bias(self):
        return self.dc["vgate"] - self.dc["vsource"]

    def drain(self):
        return self.dc["vdrain"] - self.dc["vsource"]

    def gate(self):
        return self.dc["vgate"] - self.dc["vground"]


DC_READINGS = ("vgate", "vsource", "vdrain", "vground", "vrail", "vsupply", "isupply", "icore")


def run_input(folder, header, netlist_text):
    """The whole driver at small signal in both ranges."""
    deck = write_deck(folder, "model_input", header, netlist_text, INPUT_DECK)
    figures = run_ngspice(deck)
    runs = {}
    for name in RANGES:
        table = read_columns(Path(folder) / f"model_gates_{name}.txt", 2 * len(DRAINS) + 8, FREQUENCY_POINTS)
        values = complex_columns(table)
        gates, rfin_p, rfin_n = values[:, : len(DRAINS)], values[:, len(DRAINS)], values[:, len(DRAINS) + 1]
        output = values[:, len(DRAINS) + 2] - values[:, len(DRAINS) + 3]

        # Power into the pins from 0.5 V per side behind 50 ohm each
        current_p = (0.5 - rfin_p) / 50
        current_n = (-0.5 - rfin_n) / 50
        pin = 0.5 * np.real(rfin_p * np.conj(current_p) + rfin_n * np.conj(current_n))
        if np.any(pin <= 0):
            raise BenchError(f"input power from model_gates_{name}.txt is not positive")
        runs[name] = InputRun(
            dc={reading: figure(figures, f"{reading}_{name}", deck.name) for reading in DC_READINGS},
            frequency=table[:, 0],
            gates=gates,
            pin=pin,
            output=output,
        )
    return runs


@dataclass
class StackRun:
    table: model.DeviceTable
    frequency: np.ndarray
    gm: np.ndarray            # drain current per gate volt at the bias, complex [frequency]
    gate_admittance: np.ndarray


def run_stack(folder, header, netlist_text, bias, drain):
    """The core's pairs: ac transconductance and gate admittance at the bias, and device 1a's current table."""
    deck = write_deck(folder, "model_stack", header, netlist_text, STACK_DECK)
    set_parameter(deck, "vgd", bias)
    set_parameter(deck, "vdrain", drain)
    run_ngspice(deck)
    ac = read_columns(Path(folder) / "model_stack_ac.txt", 4, FREQUENCY_POINTS)
    values = complex_columns(ac)

    # Current table, drain voltage fastest
    iv = read_columns(Path(folder) / "model_stack_iv.txt", 2)
    drain, gate, current = iv[:, 0], iv[:, 1], iv[:, 2]
    drains, gates = np.unique(np.round(drain, 9)), np.unique(np.round(gate, 9))
    if drains.size * gates.size != iv.shape[0]:
        raise BenchError(f"model_stack_iv.txt holds {iv.shape[0]} rows, not a {gates.size} x {drains.size} grid")
    order = np.lexsort((drain, gate))
    grid = current[order].reshape(gates.size, drains.size)
    return StackRun(model.DeviceTable(gates, drains, grid), ac[:, 0], values[:, 0], values[:, 1])


@dataclass
class NetworkRun:
    frequency: np.ndarray
    networks: dict            # range -> scikit-rf network of the ten ports


def run_network(folder, header, netlist_text, bias):
    """The core with its passives and output network as ten ports, both ranges."""
    deck = write_deck(folder, "model_network", header, netlist_text, NETWORK_DECK)
    set_parameter(deck, "vgd", bias)
    run_ngspice(deck)
    networks = {}
    frequency = None
    for name in RANGES:
        columns = []
        for port in PORTS:
            table = read_columns(Path(folder) / f"model_z_{name}_{port}.txt", 2 * len(PORTS), FREQUENCY_POINTS)
            frequency = table[:, 0]
            columns.append(complex_columns(table))
        networks[name] = model.network_from_columns(frequency, columns)
    return NetworkRun(frequency, networks)


def drain_pattern(name):
    """Unit drive of the drains of one range: a side in phase, b side in antiphase, idle pairs off."""
    return np.array([
        (1.0 if side == "a" else -1.0) if int(pair) in ACTIVE[name] else 0.0
        for pair, side in DRAINS
    ])


@dataclass
class RangeModel:
    """Every parameter of one range at one corner."""

    name: str
    drains: int
    path: model.BiasPath      # dc path that sets each device's bias under drive
    table: model.DeviceTable
    gate_per_volt: float      # gate amplitude per volt of differential source, mean of active devices
    pin_per_volt2: float      # power into the pins per square volt of differential source
    current_gain: float       # |gm| at 2.45 GHz over the table's dc gm at the bias
    gm: float                 # |gm| at 2.45 GHz (S)
    gm_dc: float              # table's gm at the bias (S)
    gate_resistance: float    # 1/Re(Y) of one gate (ohm)
    load_magnitude: float     # |Z_l| per active drain (ohm)
    load: float               # R_l, parallel resistance per active drain (ohm)
    load_angle_deg: float
    eta_out: float
    knee: float
    band_frequency: np.ndarray
    band_gain_db: np.ndarray  # linear cascade across the band

    @property
    def supply(self):
        return self.path.supply

    def idle(self):
        """Gate-source and drain-source bias at idle."""
        return self.path.terminals(model.biased_currents(self.table, self.path, 0.0, 0.0)[0])


def centre_index(frequency):
    index = int(np.argmin(np.abs(frequency - model.FREQUENCY_HZ)))
    if abs(frequency[index] - model.FREQUENCY_HZ) > 1e6:
        raise BenchError(f"no simulated point at {model.FREQUENCY_HZ / 1e9} GHz")
    return index


def range_model(name, vdd, inputs, stack, network):
    """Assemble one range's model from the three block runs."""
    run = inputs[name]
    for other in (stack.frequency, network.frequency):
        if other.shape != run.frequency.shape or np.any(np.abs(other - run.frequency) > 1.0):
            raise BenchError("the block runs do not share one frequency grid")
    centre = centre_index(run.frequency)
    pattern = drain_pattern(name)
    active = np.flatnonzero(pattern)

    # Drain currents that the gates drive, per volt of source
    currents = -stack.gm[:, None] * run.gates * np.abs(pattern)[None, :]
    drive = model.drive_network(network.networks[name], list(range(8)), [8, 9], currents)
    loads = drive.load[centre, active]

    # Gain across the band
    band_gain = 0.5 * np.abs(drive.output) ** 2 / model.LOAD_OHMS / run.pin
    bias, drain = run.bias(), run.drain()
    gm_dc = stack.table.transconductance(bias, drain)
    if gm_dc <= 0:
        raise BenchError(f"the stack table gives no transconductance at the {bias:.3f} V bias")

    # Dc path, from the idle readings
    dc, device = run.dc, run.device_current(name)
    path = model.BiasPath(
        gate=dc["vgate"],
        supply=vdd,
        ground_ohms=dc["vground"] / dc["isupply"],
        ring_ohms=(dc["vsource"] - dc["vground"]) / device,
        supply_ohms=(dc["vsupply"] - dc["vrail"]) / dc["isupply"],
        drain_ohms=(dc["vrail"] - dc["vdrain"]) / device,
        drains=len(active),
        rest_a=dc["isupply"] - dc["icore"],
    )
    return RangeModel(
        name=name,
        drains=len(active),
        path=path,
        table=stack.table,
        gate_per_volt=float(np.mean(np.abs(run.gates[centre, active]))),
        pin_per_volt2=float(run.pin[centre]),
        current_gain=float(abs(stack.gm[centre]) / gm_dc),
        gm=float(abs(stack.gm[centre])),
        gm_dc=gm_dc,
        gate_resistance=float(1 / np.real(stack.gate_admittance[centre])),
        load_magnitude=float(np.mean(np.abs(loads))),
        load=float(np.mean(model.parallel_resistance(loads))),
        load_angle_deg=float(np.degrees(np.mean(np.angle(loads)))),
        eta_out=float(drive.load_power[centre] / drive.drain_power[centre]),
        knee=stack.table.knee(KNEE_GATE_V, KNEE_REFERENCE_V),
        band_frequency=run.frequency,
        band_gain_db=10 * np.log10(band_gain),
    )


def simulate(folder, header, netlist_text, vdd):
    """The three block runs at one corner, and both ranges' models."""
    inputs = run_input(folder, header, netlist_text)
    high = inputs["high"]
    stack = run_stack(folder, header, netlist_text, high.bias(), high.drain())
    network = run_network(folder, header, netlist_text, high.gate())
    return {name: range_model(name, vdd, inputs, stack, network) for name in RANGES}


@dataclass
class SweepPoint:
    pin_dbm: float
    pout_dbm: float
    gain_db: float
    pae_pct: float
    de_pct: float
    pdc_mw: float
    drain_swing_v: float


def point(rangemodel, source_volts):
    """One drive level: the drain swing that the device's fundamental current sets across its load."""
    gate = rangemodel.gate_per_volt * source_volts
    table, path = rangemodel.table, rangemodel.path

    def fundamental(swing):
        return rangemodel.current_gain * model.biased_currents(table, path, gate, swing)[1]

    top = min(path.supply, table.drain[-1] - path.supply)
    swing = model.drain_swing(fundamental, rangemodel.load_magnitude, top) if gate > 0 else 0.0
    dc = model.biased_currents(table, path, gate, swing)[0]
    drain_power = rangemodel.drains * swing ** 2 / (2 * rangemodel.load)
    pout = rangemodel.eta_out * drain_power
    pin = rangemodel.pin_per_volt2 * source_volts ** 2
    core = path.supply * rangemodel.drains * dc
    pdc = core + path.supply * path.rest_a
    return SweepPoint(
        pin_dbm=model.dbm(pin),
        pout_dbm=model.dbm(pout),
        gain_db=model.dbm(pout) - model.dbm(pin),
        pae_pct=100 * (pout - pin) / pdc,
        de_pct=100 * pout / core,
        pdc_mw=1e3 * pdc,
        drain_swing_v=swing,
    )


def source_volts(rangemodel, pin_dbm):
    return math.sqrt(1e-3 * 10 ** (pin_dbm / 10) / rangemodel.pin_per_volt2)


def sweep(rangemodel, first_dbm=-20.0, last_dbm=10.0, step_db=0.25):
    count = int(round((last_dbm - first_dbm) / step_db)) + 1
    return [point(rangemodel, source_volts(rangemodel, level)) for level in np.linspace(first_dbm, last_dbm, count)]


def compression(rangemodel, points):
    """Op1dB, PAE and drain efficiency at it, and the small-signal and peak gains of a sweep."""
    gains = [entry.gain_db for entry in points]
    op1db, index, fraction = model.compression_point([entry.pout_dbm for entry in points], gains)
    return {
        "op1db_dbm": op1db,
        "pae_pct": model.at_fraction([entry.pae_pct for entry in points], index, fraction),
        "de_pct": model.at_fraction([entry.de_pct for entry in points], index, fraction),
        "gain_ss_db": gains[0],
        "gain_peak_db": max(gains),
        "expansion_db": max(gains) - gains[0],
        "drain_swing_v": model.at_fraction([entry.drain_swing_v for entry in points], index, fraction),
    }


def output_volts(rangemodel, source):
    """Differential output amplitude for a source amplitude, the stage's AM-AM."""
    return math.sqrt(2 * model.LOAD_OHMS * 1e-3 * 10 ** (point(rangemodel, source).pout_dbm / 10))


def intercept(rangemodel, op1db_dbm, backoff_db=10.0):
    """OIP3 from two equal tones, each tone's output backoff_db under the single-tone op1dB."""

    # Source amplitude whose single tone comes out backoff_db under op1dB
    target = op1db_dbm - backoff_db
    levels = np.linspace(-30.0, 10.0, 161)
    pouts = np.array([point(rangemodel, source_volts(rangemodel, level)).pout_dbm for level in levels])
    if not pouts[0] < target < pouts[-1]:
        raise BenchError(f"no drive gives {target:.2f} dBm out in the {rangemodel.name} range")
    tone_source = source_volts(rangemodel, float(np.interp(target, pouts, levels)))

    # AM-AM up to the two-tone envelope's peak
    grid = np.linspace(0, 2 * tone_source, 201)
    outputs = np.array([0.0] + [output_volts(rangemodel, level) for level in grid[1:]])

    def transfer(envelope):
        return np.interp(envelope, grid, outputs)

    tone, product = model.two_tone(transfer, tone_source)
    tone_dbm = model.dbm(tone ** 2 / (2 * model.LOAD_OHMS))
    product_dbm = model.dbm(product ** 2 / (2 * model.LOAD_OHMS))
    return model.output_intercept(tone_dbm, product_dbm), tone_dbm, product_dbm
