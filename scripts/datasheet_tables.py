"""Datasheet results tables from a signoff run"""
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import OWN_SOURCES, limit_text, worst

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")

CONDITIONS = {"temp": "{} °C", "vdd": "{} V"}

# Figures that benches print and no row judges, with the log that holds them
LOGS = {"ac": "run.log", "pstep": "post.log", "model": "command.log", "spur": "post.log"}
OTHER_FIGURES = [
    ("ac", "gain_low_db", "Small-signal gain, low range, at 2.45 GHz", "dB"),
    ("pstep", "expansion_high_db", "Gain expansion ahead of compression, high range", "dB"),
    ("pstep", "expansion_low_db", "Gain expansion ahead of compression, low range", "dB"),
    ("pstep", "pae_low_pct", "Power-added efficiency at low-range compression", "%"),
    ("pstep", "de_high_pct", "Drain efficiency at high-range compression", "%"),
    ("pstep", "ripple_1db_high_mv", "Supply ripple, vdd to vss, at high-range compression", "mV"),
    ("pstep", "hd2_high_dbc", "Second harmonic at high-range compression, no mismatch", "dBc"),
    ("pstep", "preamp_comp_high_db", "Preamp compression at high-range compression", "dB"),
    ("spur", "f_pump_mhz", "Pump frequency in the driver, high range, +2 dBm available", "MHz"),
    ("spur", "vcg_mean_v", "Cascode-gate rail vcg, mean, same drive", "V"),
    ("spur", "vcg_ripple_mv", "Ripple on vcg, peak to peak, carrier feed-through included, same drive", "mV"),
]
# The model's own figures, per range
MODEL_FIGURES = [
    ("model", name.format(band=band), f"{text}, {band} range", unit)
    for band in ("high", "low")
    for name, text, unit in (
        ("gain_ss_{band}_db", "Small-signal gain at 2.45 GHz", "dB"),
        ("op1db_{band}_dbm", "Output 1 dB compression, 1 dB below the peak gain", "dBm"),
        ("pae_{band}_pct", "Power-added efficiency at compression", "%"),
        ("expansion_{band}_db", "Gain expansion ahead of compression", "dB"),
        ("oip3_{band}_dbm", "Output third-order intercept", "dBm"),
        ("rl_{band}_ohm", "Per-drain load, real part", "ohm"),
        ("eta_out_{band}", "Output network efficiency", "ratio"),
    )
]
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)")


def config_rows(path):
    """Rows of a configuration as (specification rows, own rows), each marked drawn or not."""
    data = tomllib.loads((ROOT / path).read_text())
    included = data.get("include", [])
    specified = []
    for name in [included] if isinstance(included, str) else included:
        specified += tomllib.loads((ROOT / name).read_text()).get("spec", [])

    # signoff labels a run "schematic" even where a cell comes from its extraction
    cells = [data.get("library", {})] + data.get("cell", [])
    drawn = any(cell.get("extracted") for cell in cells)
    own = data.get("spec", [])
    return [dict(row, drawn=drawn) for row in specified], [dict(row, drawn=drawn) for row in own]


def shown(path):
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path.resolve()


DATASHEET_OUTPUTS = {"doc/band.png", "doc/gain_pae.png", "doc/datasheet_results.rst"}


def run_name(results):
    """The commit that a results folder was made from, and whether its tree had changes."""
    def git(*arguments):
        return subprocess.run(["git", "--no-optional-locks", "-C", str(results), *arguments],
                              capture_output=True, text=True, check=True).stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        status = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        return None

    # Skip what make datasheet itself rewrites ahead of this script
    changed = [line for line in status.splitlines() if line[3:] not in DATASHEET_OUTPUTS]
    return f"the sign-off run on commit {commit}" + (" with uncommitted changes" if changed else "")


def read_printed(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    printed = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                printed[match[1]] = float(match[2])
            except ValueError:
                continue
    return printed


def other_table(spec, title="Other figures of the same run, extracted core", figures=OTHER_FIGURES):
    lines = [
        f".. list-table:: {title}",
        "   :header-rows: 1",
        "   :widths: 44 12 12 12 8 12",
        "",
        "   * - Figure",
        *(f"     - {corner}" for corner in CORNERS),
        "     - Unit",
        "     - Bench",
    ]
    logs = {}
    for bench, name, text, unit in figures:
        cells = []
        for corner in CORNERS:
            path = spec / bench / corner / LOGS[bench]
            if path not in logs:
                logs[path] = read_printed(path)
            if name not in logs[path]:
                raise KeyError(f"{path} prints no {name}")
            cells.append(f"{logs[path][name]:.4g}")
        lines += [f"   * - {text}", *(f"     - {cell}" for cell in cells), f"     - {unit}", f"     - {bench}"]
    return lines + [""]


def read_values(path):
    """Values by (row, corner), each as (value, netlist, conditions, whether it is a seed)."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    samples = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            corner, *rest = record["where"].split()
            conditions = [part for part in rest if "=" in part]
            key = (record["row"], corner)
            samples.setdefault(key, []).append((float(record["value"]), record["netlist"], conditions, "sample" in rest))
    return samples


def source(row, netlists, seeds):
    if not netlists:
        return "not measured"
    bench = row["figure"].split(".")[0]
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    labels = set()
    for netlist in netlists:
        if netlist == "layout" or (row["drawn"] and netlist in ("schematic", "configured")):
            labels.add("extracted core")
        else:
            labels.add(netlist)
    text = ", ".join(sorted(labels))
    if "(model)" in row.get("about", ""):
        text = f"model, from {text} imbalance"
    if seeds:
        text += f", worst of {seeds} seeds"
    return text


def cell_text(row, found):
    value, _, conditions, _ = found
    text = f"{value:.4g}"
    for condition in conditions:
        name, _, level = condition.partition("=")
        text += " (" + CONDITIONS.get(name, name + " {}").format(level) + ")"
    low = row.get("min", float("-inf"))
    high = row.get("max", float("inf"))
    if not low <= value <= high:
        text += " (not met)"
    return text


def table(title, rows, values):
    lines = [
        f".. list-table:: {title}",
        "   :header-rows: 1",
        "   :widths: 14 30 10 10 10 10 6 16",
        "",
        "   * - Row",
        "     - Description",
        "     - Limit",
        *(f"     - {corner}" for corner in CORNERS),
        "     - Unit",
        "     - Source",
    ]
    for row in rows:
        cells = []
        netlists = set()
        seeds = 0
        for corner in CORNERS:
            found = None
            entries = values.get((row["name"], corner), [])
            for entry in entries:
                found = worst(row, found, entry)
            if found is None:
                cells.append("–")
                continue
            cells.append(cell_text(row, found))
            netlists.update(entry[1] for entry in entries)
            seeds = max(seeds, sum(entry[3] for entry in entries))
        about = row.get("about", "")
        lines += [
            f"   * - ``{row['name']}``",
            f"     - {about[:1].upper() + about[1:]}",
            f"     - {limit_text(row)}",
            *(f"     - {cell}" for cell in cells),
            f"     - {row.get('unit', '') or '–'}",
            f"     - {source(row, netlists, seeds)}",
        ]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description="Results tables of the datasheet, as an RST fragment, from signoff results folders.")
    parser.add_argument("results", nargs="?", default=str(ROOT / "build/signoff/sisterpairdriver"),
                        help="signoff results folder of the driver (default build/signoff/sisterpairdriver)")
    parser.add_argument("--core", help="signoff results folder of the core (default: core beside the driver's)")
    parser.add_argument("--run", help="words naming the run, such as 'the clean-clone CI run on commit 1234abc' (default: from git)")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet_results.rst"), help="output file (default doc/datasheet_results.rst)")
    arguments = parser.parse_args()
    results = Path(arguments.results)
    core = Path(arguments.core) if arguments.core else results.parent / "core"
    print(f"datasheet_tables: reading {shown(results)} and {shown(core)}")

    # Name the run
    run = arguments.run or run_name(results)
    if not run:
        print(f"datasheet_tables: {results} is in no git tree, so name its run with --run", file=sys.stderr)
        return 1

    # Read both configurations and their values
    specified, own = config_rows("signoff/sisterpairdriver.toml")
    _, core_own = config_rows("signoff/core.toml")
    try:
        values = read_values(results / "spec/values.csv")
        values.update(read_values(core / "spec/values.csv"))
        other = other_table(results / "spec")
        other += other_table(results / "spec", "The model's figures in the same run, from its block runs on the extracted core",
                             MODEL_FIGURES)
    except (FileNotFoundError, KeyError, ValueError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1

    # Write the specification's, stretch and own rows
    binding = [row for row in specified if not row.get("stretch")]
    stretch = [row for row in specified if row.get("stretch")]
    lines = [
        f".. Generated by scripts/datasheet_tables.py from {shown(results)} and {shown(core)}. Do not edit by hand.",
        "",
        f"Every figure in these tables is from {run}.",
        "",
    ]
    lines += table("Rows of the specification", binding, values)
    lines += table("Stretch rows, which gate nothing", stretch, values)
    lines += table("Rows of the project's own", own + core_own, values)
    lines += other
    out = Path(arguments.out)
    out.write_text("\n".join(lines))
    measured = sum(1 for row in binding + stretch + own + core_own if any((row["name"], c) in values for c in CORNERS))
    print(f"datasheet_tables: wrote {shown(out)}, {measured} of {len(binding + stretch + own + core_own)} rows measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
