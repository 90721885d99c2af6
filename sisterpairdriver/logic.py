# Control logic testbenches
import argparse
import re
import sys

from .command import ROOT, BenchError, run_folder, run_tool, tool

RTL = ROOT / "rtl" / "ctrl.sv"

# Testbench, top module and the summary figure it prints
BENCHES = (
    ("ctrl_tb", ROOT / "rtl" / "ctrl_tb.sv", "failures"),
    ("ctrl_reset_tb", ROOT / "rtl" / "ctrl_reset_tb.sv", "reset_unknowns"),
)
TOOL_MINUTES = 2


def summary(text, name):
    """The count that a testbench printed as 'name = N', exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"[0-9]+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def run_bench(folder, top, source, figure):
    """Compile one testbench with the RTL, simulate it and read its summary."""
    image = folder / f"{top}.vvp"
    print(f"logic: compiling {top}", file=sys.stderr)
    run_tool([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(source)],
             folder, folder / f"{top}_compile.log", minutes=TOOL_MINUTES)
    print(f"logic: running {top}", file=sys.stderr)
    output = run_tool([tool("vvp"), "-n", str(image)], folder, folder / f"{top}.log", minutes=TOOL_MINUTES)

    # A bench that stops early prints no $finish
    if "$finish called" not in output:
        raise BenchError(f"{top} did not reach its end (log {folder / f'{top}.log'})")
    return summary(output, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sisterpairdriver.logic",
        description="Run the control logic's decode and reset testbenches in Icarus.",
    )
    parser.add_argument("--dir", help="run folder when not run through signoff (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder(arguments.dir)
        figures = {figure: run_bench(folder, top, source, figure) for top, source, figure in BENCHES}
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Figures
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
