# Command benches: decks behind signoff's models, seed and cells
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    """A run that failed or printed too little."""


def signoff_paths():
    """Run folder, header and cell netlist that signoff gives a command."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this through signoff")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def run_folder(given):
    """Work folder of a command: the one given by hand, else signoff's run folder, created and absolute."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR not set and no --dir given")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_tool(command, folder, log, environment=None, minutes=5):
    """Run one tool in folder, keep its output in log, and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {minutes} min (log {log})") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited {result.returncode} (log {log}):\n{output[-2000:]}")
    return output


def defined_subcircuits(text):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def expand(path, skip):
    """A SPICE file with its project includes written out, less files that only define subcircuits in skip."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = match.group(1).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
            if target.startswith(str(ROOT)):
                inner = Path(target).read_text()
                defined = defined_subcircuits(inner)
                if defined and defined <= skip:
                    continue
                lines.append(expand(target, skip))
                continue
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines)


def write_deck(folder, name, header, netlist_text, body_path):
    """Header, cells and bench body in one deck, with the kit's device models loaded."""
    title, _ = Path(body_path).read_text().split("\n", 1)
    cells = Path(folder) / f"{name}_cells.spice"
    cells.write_text(netlist_text)
    body = expand(body_path, defined_subcircuits(netlist_text)).split("\n", 1)[1]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {cells}", body]) + "\n")

    # Load the kit's compiled device models
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    found = sorted(models.glob("*.osdi"))
    if not found:
        raise BenchError(f"no compiled device models in {models}")
    (Path(folder) / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in found))
    return deck


def run_ngspice(deck):
    """Figures that the deck prints, from one ngspice run; any error or failed measure fails it."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck} (log {log})")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b|failed", line, re.IGNORECASE):
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck} (log {log})")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures
