"""Datasheet plots from a signoff run"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
RANGES = ("high", "low")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SWEEP_COLUMNS = ("range", "pin_dbm", "pout_dbm", "gain_db", "pae_pct", "de_pct", "pdc_mw")
STEP_COLUMNS = ("range", "pout_dbm", "gain_db", "pae_pct")
BAND_COLUMNS = ("frequency", "high_gain_db", "high_s11_db", "low_gain_db", "low_s11_db")
MODEL_BAND_COLUMNS = ("range", "freq_ghz", "gain_db")


class InputError(Exception):
    pass


def number(text, path, line):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise InputError(f"{path} line {line}: {text!r} is not a number") from None


def read_ranged_csv(path, columns):
    """Rows of a CSV with a range column, as {range: {column: [values]}}."""
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise InputError(f"{path} has no column {', '.join(missing)}")
        table = {}
        for line, record in enumerate(reader, start=2):
            name = record["range"]
            if name not in RANGES:
                raise InputError(f"{path} line {line}: range {name!r} is neither high nor low")
            values = table.setdefault(name, {column: [] for column in columns if column != "range"})
            for column in values:
                values[column].append(number(record[column], path, line))
    absent = [name for name in RANGES if name not in table]
    if absent:
        raise InputError(f"{path} has no {' or '.join(absent)}-range rows")
    return table


def read_band_table(path):
    """The ac bench's band table: a header line of names, then one line a frequency."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path} is empty")
    header = lines[0]
    missing = [column for column in BAND_COLUMNS if column not in header]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)}")
    if len(lines) < 3:
        raise InputError(f"{path} has fewer than two frequencies")
    table = {column: [] for column in BAND_COLUMNS}
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise InputError(f"{path} line {line}: {len(fields)} fields under {len(header)} names")
        for column in BAND_COLUMNS:
            table[column].append(number(fields[header.index(column)], path, line))
    return table


def sorted_by(values, key):
    order = sorted(range(len(values[key])), key=values[key].__getitem__)
    return {column: [values[column][i] for i in order] for column in values}


def check_present(paths):
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise InputError("missing " + ", ".join(missing))


def limits():
    """The specification's bounds that the band plot draws, from the locked limits."""
    rows = tomllib.loads((ROOT / "signoff/sisterpairdriver.limits.toml").read_text())["spec"]
    by_name = {row["name"]: row for row in rows}
    return {
        "gain": (by_name["gain_min"]["min"], by_name["gain_max"]["max"]),
        "s11_high": by_name["s11_high"]["max"],
        "s11_low": by_name["s11_low"]["max"],
    }


def legend(figure, transistor_label):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [
        Line2D([], [], color="grey", marker="o", markersize=3, label=transistor_label),
        Line2D([], [], color="grey", linestyle="--", label="model"),
    ]
    figure.legend(handles=handles, loc="lower center", ncol=5, fontsize=8, frameon=False)


def finish(figure, axes, path):
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 0.97))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"plot_datasheet: wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_gain_pae(spec, path):
    steps = {corner: spec / "pstep" / corner / "pstep_steps.csv" for corner in CORNERS}
    sweeps = {corner: spec / "model" / corner / "model_sweep.csv" for corner in CORNERS}
    check_present([*steps.values(), *sweeps.values()])

    # Draw gain and PAE per range
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex="col")
    for corner in CORNERS:
        transistor = read_ranged_csv(steps[corner], STEP_COLUMNS)
        model = read_ranged_csv(sweeps[corner], SWEEP_COLUMNS)
        for column, name in enumerate(RANGES):
            measured = sorted_by(transistor[name], "pout_dbm")
            swept = sorted_by(model[name], "pin_dbm")
            for row, quantity in enumerate(("gain_db", "pae_pct")):
                axis = axes[row, column]
                axis.plot(measured["pout_dbm"], measured[quantity], "o-", color=COLOURS[corner], markersize=2.5, linewidth=1)
                axis.plot(swept["pout_dbm"], swept[quantity], "--", color=COLOURS[corner], linewidth=1)

    # Label and save
    for column, name in enumerate(RANGES):
        axes[0, column].set_title(f"{name} range", fontsize=9)
        axes[1, column].set_xlabel("output power (dBm)", fontsize=8)
    axes[0, 0].set_ylabel("gain (dB)", fontsize=8)
    axes[1, 0].set_ylabel("PAE (%)", fontsize=8)
    figure.suptitle("Gain and PAE against output power, extracted core (stepped-power transient) and model (full sweep)", fontsize=9)
    legend(figure, "extracted core")
    finish(figure, axes, path)


def plot_band(spec, path):
    tables = {corner: spec / "ac" / corner / "ac_band.txt" for corner in CORNERS}
    bands = {corner: spec / "model" / corner / "model_band.csv" for corner in CORNERS}
    check_present([*tables.values(), *bands.values()])
    bounds = limits()

    # Draw gain and match per range
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for corner in CORNERS:
        transistor = read_band_table(tables[corner])
        model = read_ranged_csv(bands[corner], MODEL_BAND_COLUMNS)
        frequency = [value / 1e9 for value in transistor["frequency"]]
        for column, name in enumerate(RANGES):
            swept = sorted_by(model[name], "freq_ghz")
            colour = COLOURS[corner]
            axes[0, column].plot(frequency, transistor[f"{name}_gain_db"], "o-", color=colour, markersize=2.5, linewidth=1)
            axes[0, column].plot(swept["freq_ghz"], swept["gain_db"], "--", color=colour, linewidth=1)
            axes[1, column].plot(frequency, transistor[f"{name}_s11_db"], "o-", color=colour, markersize=2.5, linewidth=1)

    # Draw the specification's bounds
    for bound in bounds["gain"]:
        axes[0, 0].axhline(bound, color="grey", linestyle=":", linewidth=1)
    axes[1, 0].axhline(bounds["s11_high"], color="grey", linestyle=":", linewidth=1)
    axes[1, 1].axhline(bounds["s11_low"], color="grey", linestyle=":", linewidth=1)

    # Label and save
    for column, name in enumerate(RANGES):
        axes[0, column].set_title(f"{name} range", fontsize=9)
        axes[1, column].set_xlabel("frequency (GHz)", fontsize=8)
    axes[0, 0].set_ylabel("small-signal gain (dB)", fontsize=8)
    axes[1, 0].set_ylabel("input return loss (dB)", fontsize=8)
    figure.suptitle("Small-signal gain and input match, extracted core (ac bench) and model (gain only)", fontsize=9)
    legend(figure, "extracted core")
    finish(figure, axes, path)


def main():
    parser = argparse.ArgumentParser(description="Gain, PAE and band plots of the datasheet from a signoff results folder.")
    parser.add_argument("results", nargs="?", default=str(ROOT / "build/signoff/sisterpairdriver"),
                        help="signoff results folder of the driver (default build/signoff/sisterpairdriver)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the pictures (default doc)")
    arguments = parser.parse_args()
    results = Path(arguments.results)
    out = Path(arguments.out)
    print(f"plot_datasheet: reading {results.resolve()}")
    if not (results / "spec").is_dir():
        print(f"plot_datasheet: {results} has no spec folder", file=sys.stderr)
        return 1

    # Every plot is drawn, and any that cannot be fails the run
    failed = False
    for plot, name in ((plot_gain_pae, "gain_pae.png"), (plot_band, "band.png")):
        try:
            plot(results / "spec", out / name)
        except (InputError, OSError) as error:
            print(f"plot_datasheet: {name} not drawn: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
