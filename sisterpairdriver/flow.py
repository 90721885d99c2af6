# Control logic flow
import argparse
import os
import re
import shutil
import sys
import time
from pathlib import Path

from .command import ROOT, BenchError, run_folder, run_tool, tool

DESIGN = ROOT / "flow" / "ctrl"
PLATFORM = "ihp-sg13g2"
PORTS = ("en", "range_hi", "rail_ok", "on1", "on1_b", "on2", "on2_b", "on3", "on3_b", "on4", "on4_b", "bias_en", "rail_en")
FILLERS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8", "sg13g2_decap_4", "sg13g2_decap_8")
RULES = ("max slew", "max capacitance", "max fanout")
FLOW_MINUTES = 20
CORES = 2


def flow_environment(folder):
    """The stock flow's settings, with every work folder under folder."""
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise BenchError(f"no flow in {flow_home}")
    environment = dict(os.environ)
    environment.update(FLOW_HOME=str(flow_home), WORK_HOME=str(folder / "work"),
                       DESIGN_CONFIG=str(DESIGN / "config.mk"), NUM_CORES=str(CORES))
    results = folder / "work" / "results" / PLATFORM / "ctrl" / "base"
    libraries = flow_home / "platforms" / PLATFORM / "lib"
    environment.update(RESULTS=str(results), CONSTRAINTS=str(DESIGN / "constraint.sdc"),
                       SLOW_LIB=str(libraries / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                       FAST_LIB=str(libraries / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    return environment, flow_home, results


def worst_slack(text, kind):
    """Worst slack that report_worst_slack printed, kind max (setup) or min (hold)."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"'worst slack {kind} {found[0]}' is not a number") from None


def rule_violations(text):
    """Violated pins per rule in report_check_types -violators, and antenna nets."""
    counts = dict.fromkeys(RULES, 0)
    rule = None
    for line in text.splitlines():
        if line.strip() in RULES:
            rule = line.strip()
        elif "(VIOLATED)" in line:
            if rule is None:
                raise BenchError(f"violation outside any rule: {line.strip()}")
            counts[rule] += 1
    antenna = re.findall(r"Found (\d+) net violations", text)
    if len(antenna) != 1:
        raise BenchError(f"expected one antenna summary, found {len(antenna)}")
    counts["antenna"] = int(antenna[0])
    return counts


def routing_violations(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def check(folder, environment, results):
    """Slack and violations of the routed design."""
    print("flow: checking the routed design", file=sys.stderr)
    output = run_tool([tool("openroad"), "-exit", "-no_init", str(DESIGN / "report.tcl")], folder,
                      folder / "report.log", environment)
    drc = folder / "work" / "reports" / PLATFORM / "ctrl" / "base" / "5_route_drc.rpt"
    if not drc.is_file():
        raise BenchError(f"no DRC report {drc}")
    counts = rule_violations(output)
    counts["routing"] = routing_violations(drc.read_text())
    return worst_slack(output, "max"), worst_slack(output, "min"), counts


def kit_stubs():
    """Blackbox modules of the kit's cells, ports in the order of their SPICE subcircuits."""
    spice = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    modules = []
    for name, ports in re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", spice.read_text(), re.MULTILINE | re.IGNORECASE):
        names = ports.split()
        modules.append(f"module {name} ({', '.join(names)});\n" + "".join(f"  inout {port};\n" for port in names) + "endmodule\n")
    if not modules:
        raise BenchError(f"no subcircuits in {spice}")
    return "".join(modules)


def write_spice(folder, environment, target):
    """The routed netlist as subcircuit ctrl of kit cells, ports in the order the top level uses."""
    print(f"flow: writing {target}", file=sys.stderr)
    routed = folder / "ctrl_routed.v"
    environment = dict(environment, NETLIST=str(routed), FILLERS=" ".join(FILLERS))
    run_tool([tool("openroad"), "-exit", "-no_init", str(DESIGN / "netlist.tcl")], folder, folder / "netlist.log", environment)

    # Put the ports in order, supplies last
    text, count = re.subn(r"^module ctrl \([^)]*\);", f"module ctrl ({', '.join(PORTS)}, VDD, VSS);",
                          routed.read_text(), count=1, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"no module ctrl in {routed}")
    ordered = folder / "ctrl_ordered.v"
    ordered.write_text(text)
    stubs = folder / "kit_cells.v"
    stubs.write_text(kit_stubs())

    # Write it with Yosys
    script = folder / "spice.ys"
    script.write_text("\n".join([
        f"read_verilog -lib {stubs}",
        f"read_verilog {ordered}",
        "hierarchy -check -top ctrl",
        "setattr -mod -unset top ctrl",
        "cd ctrl",
        "rename VDD vdd",
        "rename VSS vss",
        "cd",
        f"write_spice {target.resolve()}",
    ]) + "\n")
    run_tool([tool("yosys"), "-q", "-s", str(script)], folder, folder / "spice.log")
    header = f".SUBCKT ctrl {' '.join(PORTS)} vdd vss"
    written = target.read_text()
    if header not in written.splitlines():
        raise BenchError(f"{target} lacks '{header}'")
    cells = sorted(set(re.findall(r"^X\S+\s.*\s(\S+)$", written, re.MULTILINE)))
    print(f"flow: cells {' '.join(cells)}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sisterpairdriver.flow",
        description="Run the stock OpenROAD flow on the control logic and check the routed design.",
    )
    parser.add_argument("--dir", help="work folder when not run through signoff (default $SIGNOFF_DIR)")
    parser.add_argument("--spice", help="also write the routed netlist as a SPICE subcircuit here")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder(arguments.dir)
        environment, flow_home, results = flow_environment(folder)
        for name in ("yosys", "openroad", "klayout"):
            tool(name)

        # Run the flow from scratch
        shutil.rmtree(folder / "work", ignore_errors=True)
        print(f"flow: running the stock flow into {folder / 'work'}", file=sys.stderr)
        start = time.monotonic()
        run_tool([tool("make"), "-C", str(flow_home), "finish"], folder, folder / "flow.log", environment, FLOW_MINUTES)
        seconds = time.monotonic() - start

        setup, hold, counts = check(folder, environment, results)
        if arguments.spice:
            write_spice(folder, environment, Path(arguments.spice))
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Figures
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for name, value in counts.items():
        print(f"{name.replace(' ', '_')}_violations = {value}")
    print(f"violations = {sum(counts.values())}")
    print(f"flow_seconds = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
