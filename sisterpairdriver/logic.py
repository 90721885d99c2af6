# Control logic testbenches
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .command import ROOT, BenchError

RTL = ROOT / "rtl" / "ctrl.sv"

# Testbench, top module and the summary figure it prints
BENCHES = (
    ("ctrl_tb", ROOT / "rtl" / "ctrl_tb.sv", "failures"),
    ("ctrl_reset_tb", ROOT / "rtl" / "ctrl_reset_tb.sv", "reset_unknowns"),
)
TIMEOUT_SECONDS = 120


def summary(text, name):
    """The count that a testbench printed as 'name = N', exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"[0-9]+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, log):
    """Run one tool in folder, keep its output in log, and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {TIMEOUT_SECONDS} s (log {log})") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited {result.returncode} (log {log}):\n{output[-2000:]}")
    return output


def run_bench(folder, top, source, figure):
    """Compile one testbench with the RTL, simulate it and read its summary."""
    image = folder / f"{top}.vvp"
    print(f"logic: compiling {top}", file=sys.stderr)
    run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(source)],
        folder, folder / f"{top}_compile.log")
    print(f"logic: running {top}", file=sys.stderr)
    output = run([tool("vvp"), "-n", str(image)], folder, folder / f"{top}.log")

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
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR not set and no --dir given")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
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
