# Model against transistors
import argparse
import sys
from pathlib import Path

from . import blocks, pstep
from .command import ROOT, BenchError, run_ngspice, signoff_paths, write_deck
from .modelbench import corner_supply
from .rawfile import RawFileError

DECK = ROOT / "benches" / "agree.sp"
FREQUENCY_HZ = 2.45e9
CYCLES = 10
KNEE_V = 0.3


def transistor_compression(folder, header, netlist_text):
    """High-range op1dB of the short stepped-power transient, read as pstep reads it."""
    deck = write_deck(folder, "agree", header, netlist_text, DECK)
    run_ngspice(deck)
    try:
        steps, _ = pstep.measure_range(Path(folder) / "pstep_high.raw", FREQUENCY_HZ, CYCLES)
        return pstep.compression(steps, "high", KNEE_V)
    except (RawFileError, pstep.MeasurementError) as error:
        raise BenchError(str(error)) from error


def main(argv=None):
    argparse.ArgumentParser(
        prog="python -m sisterpairdriver.agree",
        description="High-range output 1 dB compression of the transistors and of the model at one corner.",
    ).parse_args(argv)
    try:
        folder, header, netlist = signoff_paths()
        netlist_text = Path(netlist).read_text()
        print("agree: running the short stepped-power transient", file=sys.stderr)
        transistors = transistor_compression(folder, header, netlist_text)
        print("agree: building the model", file=sys.stderr)
        rangemodel = blocks.simulate(folder, header, netlist_text, corner_supply())["high"]
        modelled = blocks.compression(rangemodel, blocks.sweep(rangemodel))
    except (BenchError, OSError, ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    # Figures
    figures = {
        "op1db_transistors_dbm": transistors["op1db_high_dbm"],
        "op1db_model_dbm": modelled["op1db_dbm"],
        "gain_peak_transistors_db": transistors["gain_peak_high_db"],
        "gain_peak_model_db": modelled["gain_peak_db"],
        "pae_transistors_pct": transistors["pae_high_pct"],
        "pae_model_pct": modelled["pae_pct"],
        "steps": transistors["steps_high"],
        "op1db_error_db": abs(modelled["op1db_dbm"] - transistors["op1db_high_dbm"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
