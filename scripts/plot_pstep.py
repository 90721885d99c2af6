"""Gain and PAE against output power from a pstep run folder"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 3:
        print("usage: plot_pstep.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    table = Path(sys.argv[1]) / "pstep_steps.csv"
    if not table.exists():
        print(f"plot_pstep: {table} is missing", file=sys.stderr)
        return 1
    rows = list(csv.DictReader(table.open()))

    # Draw both ranges
    figure, (gain_axis, pae_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for name, style in (("high", "o-"), ("low", "s--")):
        steps = [row for row in rows if row["range"] == name]
        if not steps:
            print(f"plot_pstep: no {name}-range steps in {table}", file=sys.stderr)
            return 1
        pout = [float(row["pout_dbm"]) for row in steps]
        gain_axis.plot(pout, [float(row["gain_db"]) for row in steps], style, label=f"{name} range", markersize=3)
        pae_axis.plot(pout, [float(row["pae_pct"]) for row in steps], style, label=f"{name} range", markersize=3)

    # Label and save
    gain_axis.set_xlabel("output power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    pae_axis.set_xlabel("output power (dBm)")
    pae_axis.set_ylabel("PAE (%)")
    for axis in (gain_axis, pae_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"Stepped-power transient, extracted core ({Path(sys.argv[1]).name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)
    print(f"plot_pstep: wrote {sys.argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
