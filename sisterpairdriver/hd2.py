# Second harmonic from pair mismatch
import argparse
import sys
from pathlib import Path

from . import model
from .command import ROOT, BenchError, run_ngspice, signoff_paths, write_deck

DECK = ROOT / "benches" / "mismatch.sp"
PAIRS = (1, 2, 3, 4)

# Per-drain load of the high range
# The lowest over the corners that the ac bench prints on the neutralised
# extracted core (21.6 to 22.1 ohm), so the figure errs high; the model's own
# block run replaces it.
LOAD_OHMS = 21.6


def pair_imbalances(figures):
    """Per pair: current imbalance and capacitance imbalance.

    The current imbalance is the gate network's drive imbalance plus the
    devices' own (the larger of gm and peak current, with its sign): to first
    order a side's current is its gate drive times its transconductance.
    """
    needed = ["gm_mean_ms", "cd_mean_pf", "ipk_mean_ma", "gate_mean_v"]
    needed += [f"{kind}_p{pair}" for pair in PAIRS for kind in ("gm", "cd", "ipk", "gate")]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"the mismatch run printed no {', '.join(missing)}")
    pairs = []
    for pair in PAIRS:
        gm, peak = figures[f"gm_p{pair}"], figures[f"ipk_p{pair}"]
        device = gm if abs(gm) >= abs(peak) else peak
        pairs.append((figures[f"gate_p{pair}"] + device, figures[f"cd_p{pair}"]))
    return pairs


def second_harmonic(figures, load=LOAD_OHMS):
    """Worst pair and its second harmonic in dBc."""
    pairs = pair_imbalances(figures)
    worst = model.worst_pair(pairs)
    current, capacitance = pairs[worst]
    ratio = model.pair_second_harmonic(current, capacitance, figures["cd_mean_pf"] * 1e-12, load)
    return worst + 1, model.dbc(ratio)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sisterpairdriver.hd2",
        description="Pair imbalance of the core at one corner and seed, and the second harmonic it gives.",
    )
    parser.add_argument("--load", type=float, default=LOAD_OHMS, help=f"per-drain load in ohm (default {LOAD_OHMS})")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_paths()
        print("hd2: running the mismatch bench", file=sys.stderr)
        deck = write_deck(folder, "mismatch", header, Path(netlist).read_text(), DECK)
        figures = run_ngspice(deck)
        worst, hd2 = second_harmonic(figures, arguments.load)
    except (BenchError, OSError, ValueError) as error:
        print(f"hd2: {error}", file=sys.stderr)
        return 1

    # Figures
    for pair, (current, capacitance) in zip(PAIRS, pair_imbalances(figures)):
        print(f"imbalance_gate_p{pair}_pct = {100 * figures[f'gate_p{pair}']:.4f}")
        print(f"imbalance_current_p{pair}_pct = {100 * current:.4f}")
        print(f"imbalance_cap_p{pair}_pct = {100 * capacitance:.4f}")
    print(f"gm_mean_ms = {figures['gm_mean_ms']:.4f}")
    print(f"cd_mean_pf = {figures['cd_mean_pf']:.4f}")
    print(f"ipk_mean_ma = {figures['ipk_mean_ma']:.4f}")
    print(f"gate_mean_v = {figures['gate_mean_v']:.4f}")
    print(f"worst_pair = {worst}")
    print(f"hd2_dbc = {hd2:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
