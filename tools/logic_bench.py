"""Ducaro control logic bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
RTL = LOGIC / "ducaro_ctrl.sv"
BENCH = [LOGIC / "ducaro_ctrl_bench.sv", LOGIC / "ducaro_ctrl_model.sv"]
LIBERTY = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
GATE_CORNERS = ["slow", "fast"]
PULSE_FIGURES = [
    "clk_start_high_min_pct",
    "clk_start_low_min_pct",
    "clk_stop_high_min_pct",
    "clk_stop_low_min_pct",
]
FIGURES = ["checks", "clk_starts", "clk_stops", "clk_delay_ns", "reset_unknowns", "failures"] + PULSE_FIGURES
IFNONE_EDGE = re.compile(r"\n[ \t]*ifnone[ \t]*\n[ \t]*\((?:posedge|negedge)[^\n]*;")
IFNONE = re.compile(r"\bifnone\b")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
INTERCONNECT = re.compile(r"^\s*\(INTERCONNECT (\S+) (\S+) (.*)\)\s*$")
NUMBER = re.compile(r"-?\d+\.\d+|-?\d+")
SDF_HEADER = re.compile(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE) .*\)\s*$")
EMPTY_DELAY = re.compile(r"\(DELAY\s*\(ABSOLUTE\s*\)\s*\)")
EMPTY_CELL = re.compile(r"\(CELL\s*\(CELLTYPE \"[^\"]*\"\)\s*\(INSTANCE[^)]*\)\s*\)\n?")


def kit_cells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def strip_ifnone_edges(text):
    """Drop the kit models' ifnone edge paths, which Icarus refuses."""
    stripped = IFNONE_EDGE.sub("", text)
    if IFNONE.search(stripped):
        raise ValueError("an ifnone path is left that is not an edge path")
    if "module" not in stripped:
        raise ValueError("no module in the cell models")
    return stripped


def is_port(name):
    """A top-level port has no hierarchy divider outside an escape."""
    return "." not in name.replace("\\.", "")


def tidy_sdf(text, port_wire_limit_ns=0.0):
    """Drop the port wires and operating-condition lines that Icarus cannot read.

    Icarus finds no path for a wire to or from a top-level port, so such a wire
    is dropped when its delay is within the limit, and refused otherwise.
    """
    if not text.lstrip().startswith("(DELAYFILE"):
        raise ValueError("not an SDF file")
    kept = []
    for line in text.splitlines():
        match = INTERCONNECT.match(line)
        if match and (is_port(match.group(1)) or is_port(match.group(2))):
            delays = [float(value) for value in NUMBER.findall(match.group(3))]
            if not delays or max(delays) > port_wire_limit_ns:
                raise ValueError(f"a port wire over {port_wire_limit_ns} ns: {line.strip()}")
            continue
        if SDF_HEADER.match(line):
            continue
        kept.append(line)
    if not any("IOPATH" in line for line in kept):
        raise ValueError("the SDF has no cell delays")
    return EMPTY_CELL.sub("", EMPTY_DELAY.sub("", "\n".join(kept) + "\n"))


def read_figures(text, names):
    """Read 'name = number' lines, the last of each name."""
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise ValueError(f"{name} is not a number: {value}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    return figures


def run(command, log, env=None):
    print("running " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return result.stdout + result.stderr


def simulate(name, design, out, cells, sdf=None, tolerance_pct=0.01):
    udp = kit_cells() / "verilog" / "sg13g2_udp.v"
    program = out / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(program)]
    if sdf:
        compile_command += ["-gspecify", "-ginterconnect"]
    compile_command += [str(path) for path in BENCH + [design, cells, udp]]
    run(compile_command, out / f"{name}_compile.log")
    plusargs = [f"+tolerance_pct={tolerance_pct}"]
    if sdf:
        plusargs.append(f"+sdf={sdf}")
    output = run(["vvp", "-n", str(program)] + plusargs, out / f"{name}.log")
    sdf_errors = [line for line in output.splitlines() if line.startswith("SDF ERROR") or "VPI error" in line]
    if sdf_errors:
        raise RuntimeError(f"{name}: SDF not applied: {sdf_errors[0]}")
    figures = read_figures(output, FIGURES)
    print(f"{name}: failures {figures['failures']:.0f} of {figures['checks']:.0f} checks, "
          f"reset unknowns {figures['reset_unknowns']:.0f}, CLK delay {figures['clk_delay_ns']:.3f} ns", flush=True)
    return figures


def write_cells(out):
    """Copy the kit's cell models in a form that Icarus reads."""
    cells = out / "cells.v"
    cells.write_text(strip_ifnone_edges((kit_cells() / "verilog" / "sg13g2_stdcell.v").read_text()))
    return cells


def gate_level(netlist, out, cells, prefix, spef=None, sdc=None, port_wire_limit_ns=0.0):
    """Run the bench on a netlist with the cells' delays at each corner."""
    runs = {}
    for corner in GATE_CORNERS:
        raw = out / f"{prefix}_{corner}_sta.sdf"
        sdf = out / f"{prefix}_{corner}.sdf"
        env = dict(os.environ, LOGIC_LIBERTY=str(kit_cells() / "lib" / LIBERTY[corner]),
                   LOGIC_NETLIST=str(netlist), LOGIC_SDF=str(raw))
        if spef:
            env.update(LOGIC_SPEF=str(spef), LOGIC_SDC=str(sdc))
        run(["sta", "-no_splash", "-exit", str(LOGIC / "sdf.tcl")], out / f"{prefix}_{corner}_sdf.log", env)
        sdf.write_text(tidy_sdf(raw.read_text(), port_wire_limit_ns))
        figures = simulate(f"{prefix}_{corner}", netlist, out, cells, sdf=sdf, tolerance_pct=5)
        if figures["clk_delay_ns"] <= 0:
            raise RuntimeError(f"{prefix}_{corner}: CLK follows CLK_XO with no delay, so the SDF did not apply")
        runs[f"{prefix}_{corner}"] = figures
    return runs


def summary(runs):
    """Failures and unknowns over the runs, and the shortest CLK pulse."""
    for name, figures in runs.items():
        pulses = ", ".join(f"{figure} {figures[figure]:.2f}" for figure in PULSE_FIGURES)
        print(f"{name}: {pulses}")
    failures = sum(figures["failures"] for figures in runs.values())
    unknowns = sum(figures["reset_unknowns"] for figures in runs.values())
    pulse = min(figures[name] for figures in runs.values() for name in PULSE_FIGURES)
    return failures, unknowns, pulse


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--rtl", default=str(RTL), help="RTL of ducaro_ctrl")
    args = parser.parse_args()
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    rtl = Path(args.rtl).resolve()
    cells = write_cells(out)

    # RTL against the model
    runs = {"rtl": simulate("rtl", rtl, out, cells)}
    if runs["rtl"]["clk_delay_ns"] != 0:
        raise RuntimeError("the RTL run shows a delay from CLK_XO to CLK")

    # Synthesise with the typical Liberty
    netlist = out / "ducaro_ctrl_netlist.v"
    env = dict(os.environ, LOGIC_LIBERTY=str(kit_cells() / "lib" / LIBERTY["typ"]), LOGIC_RTL=str(rtl),
               LOGIC_NETLIST=str(netlist), FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    run(["yosys", "-c", str(LOGIC / "synth.tcl")], out / "synth.log", env)

    # Gate level with the cells' delays
    runs.update(gate_level(netlist, out, cells, "gate"))

    failures, unknowns, pulse = summary(runs)
    print(f"failures = {failures:.0f}")
    print(f"reset_unknowns = {unknowns:.0f}")
    print(f"clk_pulse_min_pct = {pulse:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}")
        sys.exit(1)
