# Stepped-power compression measurement
import argparse
import csv
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from .harmonics import Window
from .rawfile import RawFileError, read_transient

RANGES = ("high", "low")
SOURCE_OHMS = 50.0
LOAD_OHMS = 100.0
DRAINS = ("d1a", "d1b", "d2a", "d2b", "d3a", "d3b", "d4a", "d4b")
CORNERS = ("c12", "c23", "c34", "c41")

# Deck contract
# A deck may copy inner nodes and coil currents into vectors of these names
# (let d1a = v(xdut.d1a)); ngspice writes them back as v(d1a) and i(vsd1a).
CONTRACT = (
    "time",
    "v(env)",
    "v(src_p)", "v(src_n)",
    "v(rfin_p)", "v(rfin_n)",
    "v(rfout_p)", "v(rfout_n)",
    "v(vsup)", "i(vvdd)",
    "v(vdd_chip)", "v(vss_chip)",
    "i(vbw_vdd)", "i(vbw_vss)",
    "i(vc12)", "i(vc23)", "i(vc34)", "i(vc41)",
    "v(d1a)", "v(d1b)", "v(d2a)", "v(d2b)", "v(d3a)", "v(d3b)", "v(d4a)", "v(d4b)",
    "i(vsd1a)", "i(vsd1b)", "i(vsd2a)", "i(vsd2b)", "i(vsd3a)", "i(vsd3b)", "i(vsd4a)", "i(vsd4b)",
    "i(vsct)",
    "v(pre_p)", "v(pre_n)",
)

# Device voltages over the sweep
# A deck writes one vector per terminal pair of a device it watches, named
# lv_DEVICE_vds (or _vgs, _vgd) for thin-oxide and hv_DEVICE_vds for thick-oxide
# devices. ngspice writes a node voltage as v(lv_...) and a computed one as lv_...
STRESS_PREFIXES = ("v(lv_", "v(hv_", "lv_", "hv_")
OXIDES = ("lv", "hv")

# Hold flatness, relative to the largest envelope value
# ngspice evaluates a flat PWL stretch exactly, so the tolerance can be tight
# enough that the smallest ramp step never passes for flat.
FLAT_TOLERANCE = 1e-9
# Drains swinging less than this share of the largest are idle
ACTIVE_DRAIN_SHARE = 0.1
# Second harmonic floor, so a pure tone still prints a number
HD2_FLOOR_DBC = -300.0


class MeasurementError(Exception):
    """Waveforms that cannot give the figures."""


class NoCompression(MeasurementError):
    """Gain never falls 1 dB below its peak within the steps."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


@dataclasses.dataclass
class Hold:
    start: float
    stop: float
    level: float


@dataclasses.dataclass
class Step:
    level_v: float
    window_start_s: float
    window_stop_s: float
    pin_dbm: float
    pout_dbm: float
    gain_db: float
    pdc_mw: float
    pae_pct: float
    de_pct: float
    eta_out: float
    preamp_gain_db: float
    hd2_dbc: float
    ripple_mv: float
    drain_min_v: float
    drain_swing_v: float
    i_c12_ma: float
    i_c23_ma: float
    i_c34_ma: float
    i_c41_ma: float
    i_bw_vdd_ma: float
    i_bw_vss_ma: float


# Figures taken at the compression point
AT_COMPRESSION = (
    "pin_dbm", "pae_pct", "de_pct", "eta_out", "drain_min_v", "drain_swing_v", "preamp_gain_db", "hd2_dbc",
    "i_c12_ma", "i_c23_ma", "i_c34_ma", "i_c41_ma", "i_bw_vdd_ma", "i_bw_vss_ma",
)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def find_holds(time, env, freq, cycles):
    """Flat stretches of the envelope long enough for the read window, lowest first."""
    span = float(np.max(np.abs(env)))
    if span == 0:
        raise MeasurementError("v(env) is zero throughout: no steps")
    flat = np.abs(np.diff(env)) <= FLAT_TOLERANCE * span
    edges = np.flatnonzero(np.diff(np.concatenate(([0], flat.astype(np.int8), [0]))))
    need = cycles / freq
    holds = []
    for first, last in zip(edges[::2], edges[1::2]):
        start, stop = float(time[first]), float(time[last])
        level = float(env[last])
        if stop - start < need * (1 - 1e-9):
            continue
        # A zero hold (before the first step) carries no signal
        if abs(level) <= 1e-6 * span:
            continue
        holds.append(Hold(start, stop, level))
    if len(holds) < 2:
        raise MeasurementError(
            f"found {len(holds)} hold(s) of v(env) at least {cycles} cycles long; a stepped run needs two or more"
        )
    levels = [hold.level for hold in holds]
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise MeasurementError(
            "v(env) holds do not rise step by step: " + ", ".join(f"{level:.4g}" for level in levels)
        )
    return holds


def measure_step(vectors, hold, freq, cycles):
    """All per-step figures over the last whole cycles of one hold."""
    window = Window(vectors["time"], hold.stop, cycles, freq)
    where = f"step at v(env) = {hold.level:.4g} V (window {window.start:.4e} s to {window.stop:.4e} s)"

    def phasor(name):
        return window.phasor(vectors[name])

    # Input power delivered into the pins
    pin = 0.0
    for side in ("p", "n"):
        volts = phasor(f"v(rfin_{side})")
        amps = (phasor(f"v(src_{side})") - volts) / SOURCE_OHMS
        pin += 0.5 * float(np.real(volts * np.conj(amps)))
    if pin <= 0:
        raise MeasurementError(f"{where}: input power {pin:.4g} W is not positive; check v(src_*) and v(rfin_*)")

    # Output power and second harmonic
    out = vectors["v(rfout_p)"] - vectors["v(rfout_n)"]
    out1, out2 = window.phasors(out, (1, 2))
    pout = abs(out1) ** 2 / (2 * LOAD_OHMS)
    if pout <= 0:
        raise MeasurementError(f"{where}: no fundamental at the output")
    hd2 = 20 * math.log10(max(abs(out2) / abs(out1), 10 ** (HD2_FLOOR_DBC / 20)))

    # Supply power, all current
    pdc = window.mean(vectors["v(vsup)"] * -vectors["i(vvdd)"])
    if pdc <= 0:
        raise MeasurementError(f"{where}: supply power {pdc:.4g} W is not positive; check the sign of i(vvdd)")

    # Centre-tap power
    rail = vectors["v(vdd_chip)"] - vectors["v(vss_chip)"]
    tap_power = window.mean(rail) * window.mean(vectors["i(vsct)"])
    if tap_power <= 0:
        raise MeasurementError(f"{where}: centre-tap power {tap_power:.4g} W is not positive; check i(vsct)")

    # Power into the output network
    drain_volts = [phasor(f"v({drain})") for drain in DRAINS]
    drain_amps = [phasor(f"i(vs{drain})") for drain in DRAINS]
    network = sum(0.5 * float(np.real(volts * np.conj(amps))) for volts, amps in zip(drain_volts, drain_amps))
    if network <= 0:
        raise MeasurementError(f"{where}: power into the output network {network:.4g} W is not positive")

    # Lowest active drain and mean swing of the active drains
    swings = np.abs(drain_volts)
    active = {drain: swing for drain, swing in zip(DRAINS, swings) if swing > ACTIVE_DRAIN_SHARE * swings.max()}
    drain_min = min(float(np.min(window.samples(vectors[f"v({drain})"]))) for drain in active)
    drain_swing = float(np.mean(list(active.values())))

    # Preamp gain
    pre = abs(window.phasor(vectors["v(pre_p)"] - vectors["v(pre_n)"]))
    rfin = abs(window.phasor(vectors["v(rfin_p)"] - vectors["v(rfin_n)"]))
    if pre <= 0:
        raise MeasurementError(f"{where}: no fundamental at the preamp output")

    def milliamps(name):
        return 1e3 * abs(phasor(name))

    return Step(
        level_v=hold.level,
        window_start_s=window.start,
        window_stop_s=window.stop,
        pin_dbm=dbm(pin),
        pout_dbm=dbm(pout),
        gain_db=dbm(pout) - dbm(pin),
        pdc_mw=1e3 * pdc,
        pae_pct=100 * (pout - pin) / pdc,
        de_pct=100 * pout / tap_power,
        eta_out=pout / network,
        preamp_gain_db=20 * math.log10(pre / rfin),
        hd2_dbc=hd2,
        ripple_mv=1e3 * float(np.ptp(window.samples(rail))),
        drain_min_v=drain_min,
        drain_swing_v=drain_swing,
        i_c12_ma=milliamps("i(vc12)"),
        i_c23_ma=milliamps("i(vc23)"),
        i_c34_ma=milliamps("i(vc34)"),
        i_c41_ma=milliamps("i(vc41)"),
        i_bw_vdd_ma=milliamps("i(vbw_vdd)"),
        i_bw_vss_ma=milliamps("i(vbw_vss)"),
    )


def device_stress(vectors):
    """Largest magnitude over the whole run of each watched device's terminal voltages."""
    worst = {}
    for name, values in vectors.items():
        if not name.startswith(STRESS_PREFIXES):
            continue
        bare = name[2:-1] if name.startswith("v(") else name
        device = bare.rsplit("_", 1)[0]
        worst[device] = max(worst.get(device, 0.0), float(np.max(np.abs(values))))
    for kind in OXIDES:
        if not any(device.startswith(kind + "_") for device in worst):
            raise MeasurementError(f"no {kind}_* device-voltage vectors: the deck must watch its {kind.upper()} devices")
    return worst


def measure_range(path, freq, cycles):
    """Steps and device voltages of one range's raw file."""
    vectors = read_transient(path, CONTRACT, STRESS_PREFIXES)
    try:
        holds = find_holds(vectors["time"], vectors["v(env)"], freq, cycles)
        steps = [measure_step(vectors, hold, freq, cycles) for hold in holds]
        return steps, device_stress(vectors)
    except (ValueError, MeasurementError) as error:
        raise MeasurementError(f"{path}: {error}") from error


def stress_figures(stress):
    """Each device's worst voltage, then the worst of each oxide, both ranges together."""
    figures = {f"vmax_{device}_v": value for device, value in sorted(stress.items())}
    for kind in OXIDES:
        figures[f"{kind}_vmax_v"] = max(value for device, value in stress.items() if device.startswith(kind + "_"))
    return figures


def compression(steps, name, knee):
    """The range's figures, in print order; raises NoCompression with the figures it could find.

    Gain expands before it compresses, so the 1 dB point is read where the gain
    has fallen 1 dB below its highest value in the sweep, not below the first step.
    The dip is the deepest fall of the gain below its highest value so far, read
    from the first step up to the peak.
    """
    gains = np.array([step.gain_db for step in steps])
    small = float(gains[0])
    peak_index = int(np.argmax(gains))
    peak = float(gains[peak_index])
    target = peak - 1.0

    # Largest fall below the running highest gain before the peak
    leading = gains[: peak_index + 1]
    dip = float(np.max(np.maximum.accumulate(leading) - leading))
    figures = {
        f"op1db_{name}_dbm": None,
        f"gain_ss_{name}_db": small,
        f"gain_peak_{name}_db": peak,
        f"expansion_{name}_db": peak - small,
        f"dip_{name}_db": dip,
        f"pin_1db_{name}_dbm": None,
        f"past_1db_{name}_db": None,
        f"pae_{name}_pct": None,
        f"de_{name}_pct": None,
        f"eta_out_{name}": None,
        f"drain_min_{name}_v": None,
        f"drain_swing_{name}_v": None,
        f"knee_margin_{name}_v": None,
        f"preamp_comp_{name}_db": None,
        f"hd2_{name}_dbc": None,
        f"ripple_{name}_mv": max(step.ripple_mv for step in steps),
        f"ripple_1db_{name}_mv": None,
        f"i_c12_{name}_ma": None,
        f"i_c23_{name}_ma": None,
        f"i_c34_{name}_ma": None,
        f"i_c41_{name}_ma": None,
        f"i_bw_vdd_{name}_ma": None,
        f"i_bw_vss_{name}_ma": None,
        f"steps_{name}": len(steps),
    }

    # First crossing after the peak
    crossing = None
    for index in range(peak_index, len(steps) - 1):
        if gains[index] > target >= gains[index + 1]:
            crossing = index
            break
    if crossing is None:
        lowest = int(np.argmin(gains[peak_index:])) + peak_index
        raise NoCompression(
            f"no 1 dB compression within the steps: gain never falls 1 dB below its peak of "
            f"{peak:.3f} dB (step {peak_index + 1} of {len(steps)}); lowest gain after it "
            f"{gains[lowest]:.3f} dB at Pout {steps[lowest].pout_dbm:.3f} dBm, {target:.3f} dB needed",
            figures,
        )

    # Interpolation in dB
    before, after = steps[crossing], steps[crossing + 1]
    fraction = (gains[crossing] - target) / (gains[crossing] - gains[crossing + 1])

    def at_point(field):
        # Every figure at compression is interpolated at the same fraction as Pout
        first, second = getattr(before, field), getattr(after, field)
        return first + fraction * (second - first)

    values = {field: at_point(field) for field in AT_COMPRESSION}
    figures[f"op1db_{name}_dbm"] = at_point("pout_dbm")
    figures[f"pin_1db_{name}_dbm"] = values["pin_dbm"]
    figures[f"past_1db_{name}_db"] = steps[-1].pin_dbm - values["pin_dbm"]
    figures[f"pae_{name}_pct"] = values["pae_pct"]
    figures[f"de_{name}_pct"] = values["de_pct"]
    figures[f"eta_out_{name}"] = values["eta_out"]
    figures[f"drain_min_{name}_v"] = values["drain_min_v"]
    figures[f"drain_swing_{name}_v"] = values["drain_swing_v"]
    figures[f"knee_margin_{name}_v"] = values["drain_min_v"] - knee
    figures[f"preamp_comp_{name}_db"] = steps[0].preamp_gain_db - values["preamp_gain_db"]
    figures[f"hd2_{name}_dbc"] = values["hd2_dbc"]
    figures[f"ripple_1db_{name}_mv"] = max(before.ripple_mv, after.ripple_mv)
    for corner in CORNERS:
        figures[f"i_{corner}_{name}_ma"] = values[f"i_{corner}_ma"]
    figures[f"i_bw_vdd_{name}_ma"] = values["i_bw_vdd_ma"]
    figures[f"i_bw_vss_{name}_ma"] = values["i_bw_vss_ma"]
    return figures


def print_figures(figures):
    for name, value in figures.items():
        if value is None:
            continue
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


def write_table(path, table):
    columns = [field.name for field in dataclasses.fields(Step)]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "step", *columns])
        for name, steps in table.items():
            for number, step in enumerate(steps, start=1):
                writer.writerow([name, number, *(f"{getattr(step, column):.6g}" for column in columns)])


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python -m sisterpairdriver.pstep",
        description="Compression figures of the stepped-power transients pstep_high.raw and pstep_low.raw.",
    )
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--freq", type=float, default=2.45e9, help="RF frequency in Hz (default 2.45e9)")
    parser.add_argument("--cycles", type=int, default=10, help="whole cycles read at the end of each hold (default 10)")
    parser.add_argument("--knee", type=float, default=0.3, help="drain knee voltage in V (default 0.3)")
    arguments = parser.parse_args(argv)
    if not arguments.freq > 0:
        parser.error("--freq must be positive")
    if arguments.cycles < 1:
        parser.error("--cycles must be at least 1")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or ".")
    errors = []
    table = {}
    compression_points = {}
    swings = {}
    stress = {}
    for name in RANGES:
        path = folder / f"pstep_{name}.raw"
        try:
            steps, watched = measure_range(path, arguments.freq, arguments.cycles)
        except (RawFileError, MeasurementError) as error:
            errors.append(f"{name} range: {error}")
            continue
        table[name] = steps
        for device, value in watched.items():
            stress[device] = max(stress.get(device, 0.0), value)
        try:
            figures = compression(steps, name, arguments.knee)
        except NoCompression as error:
            figures = error.figures
            errors.append(f"{name} range ({path}): {error}")
        print_figures(figures)
        compression_points[name] = figures[f"op1db_{name}_dbm"]
        swings[name] = figures[f"drain_swing_{name}_v"]

    # Range step and drain-swing ratio
    high, low = compression_points.get("high"), compression_points.get("low")
    if high is not None and low is not None:
        print_figures({"range_step_db": high - low, "swing_ratio": swings["high"] / swings["low"]})

    # Device voltages, only when both ranges were read
    if len(table) == len(RANGES):
        print_figures(stress_figures(stress))
    sys.stdout.flush()

    # Step table
    if table:
        csv_path = folder / "pstep_steps.csv"
        try:
            write_table(csv_path, table)
        except OSError as error:
            errors.append(f"cannot write {csv_path}: {error}")

    for error in errors:
        print(f"pstep: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
