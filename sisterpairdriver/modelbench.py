# Model bench
import argparse
import csv
import math
import os
import sys
from pathlib import Path

from . import blocks, model
from .command import BenchError, signoff_paths


def corner_supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise BenchError("SIGNOFF_VDD not set: run this through signoff")
    return float(value)


def range_figures(rangemodel, points):
    """Parameters, equations and sweep figures of one range."""
    name = rangemodel.name
    point = blocks.compression(rangemodel, points)
    input_gain = (
        rangemodel.drains * rangemodel.gate_per_volt ** 2 / (2 * rangemodel.gate_resistance) / rangemodel.pin_per_volt2
    )
    class_a = model.total_gain(
        input_gain, model.class_a_active_gain(rangemodel.gm, rangemodel.load, rangemodel.gate_resistance), rangemodel.eta_out
    )
    class_b = model.total_gain(
        input_gain, model.class_b_active_gain(rangemodel.gm, rangemodel.load, rangemodel.gate_resistance), rangemodel.eta_out
    )
    drain = rangemodel.idle()[1]
    knee_power = model.output_power(rangemodel.drains, drain, rangemodel.knee, rangemodel.load, rangemodel.eta_out)
    return {
        f"drains_{name}": rangemodel.drains,
        f"rl_{name}_ohm": rangemodel.load,
        f"zl_{name}_ohm": rangemodel.load_magnitude,
        f"load_angle_{name}_deg": rangemodel.load_angle_deg,
        f"eta_out_{name}": rangemodel.eta_out,
        f"input_gain_{name}_db": 10 * math.log10(input_gain),
        f"gain_class_a_{name}_db": 10 * math.log10(class_a),
        f"gain_class_b_{name}_db": 10 * math.log10(class_b),
        f"gain_band_min_{name}_db": float(min(rangemodel.band_gain_db)),
        f"gain_band_max_{name}_db": float(max(rangemodel.band_gain_db)),
        f"pout_knee_{name}_dbm": model.dbm(knee_power),
        f"de_peak_class_a_{name}_pct": 100 * model.class_a_peak_efficiency(drain, rangemodel.knee, rangemodel.eta_out),
        f"de_peak_class_b_{name}_pct": 100 * model.class_b_peak_efficiency(drain, rangemodel.knee, rangemodel.eta_out),
        f"gain_ss_{name}_db": point["gain_ss_db"],
        f"gain_peak_{name}_db": point["gain_peak_db"],
        f"expansion_{name}_db": point["expansion_db"],
        f"op1db_{name}_dbm": point["op1db_dbm"],
        f"pae_{name}_pct": point["pae_pct"],
        f"de_{name}_pct": point["de_pct"],
        f"drain_swing_{name}_v": point["drain_swing_v"],
    }


def write_sweeps(folder, sweeps):
    with open(folder / "model_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "pin_dbm", "pout_dbm", "gain_db", "pae_pct", "de_pct", "pdc_mw"])
        for name, points in sweeps.items():
            for entry in points:
                writer.writerow([name] + [f"{value:.5g}" for value in (
                    entry.pin_dbm, entry.pout_dbm, entry.gain_db, entry.pae_pct, entry.de_pct, entry.pdc_mw)])


def write_band(folder, models):
    with open(folder / "model_band.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "freq_ghz", "gain_db"])
        for name, rangemodel in models.items():
            for frequency, gain in zip(rangemodel.band_frequency, rangemodel.band_gain_db):
                writer.writerow([name, f"{frequency / 1e9:.4f}", f"{gain:.4f}"])


def plot_sweeps(folder, sweeps, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, gain_axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    efficiency_axis = gain_axis.twinx()
    for name, colour in (("high", "tab:blue"), ("low", "tab:orange")):
        points = sweeps[name]
        pout = [entry.pout_dbm for entry in points]
        gain_axis.plot(pout, [entry.gain_db for entry in points], color=colour, label=f"gain, {name} range")
        efficiency_axis.plot(pout, [entry.pae_pct for entry in points], color=colour, linestyle="--", label=f"PAE, {name} range")
    gain_axis.set_xlabel("output power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    efficiency_axis.set_ylabel("PAE (%)")
    gain_axis.set_title(f"Model power sweeps at {corner}")
    gain_axis.grid(True, alpha=0.3)
    gain_axis.legend(loc="lower left", fontsize=8)
    efficiency_axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model_sweep.png")
    plt.close(figure)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def main(argv=None):
    argparse.ArgumentParser(
        prog="python -m sisterpairdriver.modelbench",
        description="Block runs at one corner, the model built from them, its figures and power sweeps.",
    ).parse_args(argv)
    try:
        folder, header, netlist = signoff_paths()
        vdd = corner_supply()
        print("model: running the input, stack and output-network benches", file=sys.stderr)
        models = blocks.simulate(folder, header, Path(netlist).read_text(), vdd)
        rangemodel = models["high"]

        # Parameters shared by both ranges
        figures = {
            "bias_v": rangemodel.idle()[0],
            "drain_v": rangemodel.idle()[1],
            "ground_ohm": rangemodel.path.ground_ohms,
            "ring_ohm": rangemodel.path.ring_ohms,
            "drain_ohm": rangemodel.path.drain_ohms,
            "gm_ms": 1e3 * rangemodel.gm,
            "gm_dc_ms": 1e3 * rangemodel.gm_dc,
            "current_gain": rangemodel.current_gain,
            "gate_res_ohm": rangemodel.gate_resistance,
            "knee_v": rangemodel.knee,
        }

        # Ranges
        print("model: sweeping both ranges", file=sys.stderr)
        sweeps = {name: blocks.sweep(models[name]) for name in blocks.RANGES}
        for name in blocks.RANGES:
            figures.update(range_figures(models[name], sweeps[name]))
        figures["range_step_db"] = figures["op1db_high_dbm"] - figures["op1db_low_dbm"]

        # Two-tone intercept
        print("model: two-tone intercept", file=sys.stderr)
        for name in blocks.RANGES:
            oip3, tone, product = blocks.intercept(models[name], figures[f"op1db_{name}_dbm"])
            figures[f"oip3_{name}_dbm"] = oip3
            figures[f"im3_tone_{name}_dbm"] = tone
            figures[f"im3_product_{name}_dbm"] = product

        write_sweeps(folder, sweeps)
        write_band(folder, models)
        plot_sweeps(folder, sweeps, os.environ.get("SIGNOFF_CORNER", "this corner"))
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
