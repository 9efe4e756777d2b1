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
INTERCONNECT = re.compile(r"^\s*\(INTERCONNECT \S+ \S+ (.*)\)\s*$")
SDF_HEADER = re.compile(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE) .*\)\s*$")
ZERO_TRIPLE = re.compile(r"^(\(0?\.?0*:0?\.?0*:0?\.?0*\)\s*)+$")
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


def tidy_sdf(text):
    """Drop zero interconnect delays and the operating-condition lines that Icarus cannot read."""
    if not text.lstrip().startswith("(DELAYFILE"):
        raise ValueError("not an SDF file")
    kept = []
    for line in text.splitlines():
        match = INTERCONNECT.match(line)
        if match:
            if not ZERO_TRIPLE.match(match.group(1).strip()):
                raise ValueError(f"a wire delay that is not zero: {line.strip()}")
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
        compile_command.append("-gspecify")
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--rtl", default=str(RTL), help="RTL of ducaro_ctrl")
    args = parser.parse_args()
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    rtl = Path(args.rtl).resolve()
    kit = kit_cells()

    # Copy the kit's cell models in a form that Icarus reads
    cells = out / "cells.v"
    cells.write_text(strip_ifnone_edges((kit / "verilog" / "sg13g2_stdcell.v").read_text()))

    # RTL against the model
    runs = {"rtl": simulate("rtl", rtl, out, cells)}
    if runs["rtl"]["clk_delay_ns"] != 0:
        raise RuntimeError("the RTL run shows a delay from CLK_XO to CLK")

    # Synthesise with the typical Liberty
    netlist = out / "ducaro_ctrl_netlist.v"
    env = dict(os.environ, LOGIC_LIBERTY=str(kit / "lib" / LIBERTY["typ"]), LOGIC_RTL=str(rtl),
               LOGIC_NETLIST=str(netlist), FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    run(["yosys", "-c", str(LOGIC / "synth.tcl")], out / "synth.log", env)

    # Gate level with the cells' delays at each corner
    for corner in GATE_CORNERS:
        raw = out / f"ducaro_ctrl_{corner}_sta.sdf"
        sdf = out / f"ducaro_ctrl_{corner}.sdf"
        env = dict(os.environ, LOGIC_LIBERTY=str(kit / "lib" / LIBERTY[corner]),
                   LOGIC_NETLIST=str(netlist), LOGIC_SDF=str(raw))
        run(["sta", "-no_splash", "-exit", str(LOGIC / "sdf.tcl")], out / f"sdf_{corner}.log", env)
        sdf.write_text(tidy_sdf(raw.read_text()))
        figures = simulate(f"gate_{corner}", netlist, out, cells, sdf=sdf, tolerance_pct=5)
        if figures["clk_delay_ns"] <= 0:
            raise RuntimeError(f"gate_{corner}: CLK follows CLK_XO with no delay, so the SDF did not apply")
        runs[f"gate_{corner}"] = figures

    # Figures over every run
    for name, figures in runs.items():
        pulses = ", ".join(f"{figure} {figures[figure]:.2f}" for figure in PULSE_FIGURES)
        print(f"{name}: {pulses}")
    print(f"failures = {sum(figures['failures'] for figures in runs.values()):.0f}")
    print(f"reset_unknowns = {sum(figures['reset_unknowns'] for figures in runs.values()):.0f}")
    print(f"clk_pulse_min_pct = {min(figures[name] for figures in runs.values() for name in PULSE_FIGURES):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}")
        sys.exit(1)
