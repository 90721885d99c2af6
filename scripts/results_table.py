"""README results table from a signoff run's spec/values.csv and the configurations' rows"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")

# Benches whose figures are not simulations of the driver with its drawn core
OWN_SOURCES = {
    "rail": "schematic, the rail's leaves alone",
    "model": "model",
    "agree": "model against extracted core",
    "logic": "RTL (Icarus)",
    "flow": "routed logic (OpenROAD)",
}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']}")
    if "max" in row:
        parts.append(f"≤ {row['max']}")
    return " and ".join(parts)


def worst(row, old, new):
    """The worse of two samples of a row: the one nearer its bound."""
    if old is None:
        return new
    if "max" in row:
        return new if new[0] > old[0] else old
    return new if new[0] < old[0] else old


def main():
    if len(sys.argv) < 3:
        print("usage: results_table.py VALUES.csv CONFIG.toml [CONFIG.toml ...] (run from the project root)", file=sys.stderr)
        return 2
    values_path = Path(sys.argv[1])
    if not values_path.exists():
        print(f"results_table: {values_path} is missing", file=sys.stderr)
        return 1
    rows = []
    for config in sys.argv[2:]:
        data = tomllib.loads(Path(config).read_text())
        included = data.get("include", [])
        specs = []
        for path in [included] if isinstance(included, str) else included:
            specs += tomllib.loads(Path(path).read_text()).get("spec", [])
        specs += data.get("spec", [])

        # signoff labels a run "schematic" even where a cell comes from its extraction
        cells = [data.get("library", {})] + data.get("cell", [])
        drawn = any(cell.get("extracted") for cell in cells)
        rows += [dict(row, drawn=drawn) for row in specs]
    by_name = {row["name"]: row for row in rows}

    # Collect values by row and corner, the worst sample where there are several
    values = {}
    for record in csv.DictReader(values_path.open()):
        corner = record["where"].split()[0]
        key = (record["row"], corner)
        row = by_name.get(record["row"], {})
        values[key] = worst(row, values.get(key), (float(record["value"]), record["netlist"]))

    # One line a row, one column a corner
    print("| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        cells = []
        sources = set()
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if found is None:
                cells.append("–")
                continue
            value, netlist = found
            if row["drawn"] and netlist in ("schematic", "configured"):
                netlist = "extracted core"
            low = row.get("min", float("-inf"))
            high = row.get("max", float("inf"))
            mark = "" if low <= value <= high else " (miss)"
            cells.append(f"{value:.4g}{mark}")
            sources.add(netlist)
        source = ", ".join(sorted(sources)) if sources else "not measured"
        bench = row["figure"].split(".")[0]
        if sources and bench in OWN_SOURCES:
            source = OWN_SOURCES[bench]
        elif sources and "(model)" in row.get("about", ""):
            source = f"model, from {source} imbalance"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {name} | {limit_text(row)} | {' | '.join(cells)} | {row.get('unit', '')} | {source} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
