# Preamp feedback loop gain
import re
import sys
from pathlib import Path

from .command import ROOT, BenchError, run_ngspice, signoff_paths, write_deck

DECK = ROOT / "benches" / "prestab.sp"
SIDES = (("p", "cp"), ("n", "cn"))


def insert_probes(netlist):
    """The cells with a Tian probe between each common-source drain and its feedback resistor."""
    match = re.search(r"^\.subckt\s+preamp\s.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("the cells hold no preamp subcircuit")
    block = match.group(0)
    for side, output in SIDES:
        pattern = re.compile(rf"^(x\S+\s+){output}(\s+\S+\s+\S+\s+rsil\b.*)$", re.MULTILINE | re.IGNORECASE)
        found = pattern.findall(block)
        if len(found) != 1:
            raise BenchError(f"expected one rsil feedback resistor on {output} in the preamp, found {len(found)}")
        probe = f"probe_{side}"
        block = pattern.sub(
            rf"\g<1>{probe}\g<2>\nvprobe{side} {output} {probe} dc 0 ac 0\niprobe{side} 0 {output} dc 0 ac 0",
            block,
        )
    return netlist[: match.start()] + block + netlist[match.end():]


def main():
    try:
        folder, header, netlist = signoff_paths()
        print("prestab: running the loop-gain bench", file=sys.stderr)
        deck = write_deck(folder, "prestab", header, insert_probes(Path(netlist).read_text()), DECK)
        figures = run_ngspice(deck)
        if "pre_pm_min_deg" not in figures:
            raise BenchError(f"{deck} printed no pre_pm_min_deg")
    except (BenchError, OSError) as error:
        print(f"prestab: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name.startswith("pre_"):
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
