"""Ngspice runs of the model bench."""

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Cell netlists that the sign-off netlist supplies
CELL_FOLDER = "/build/xschem/"

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PAIR = re.compile(r"(\w+) (\S+)")


class SpiceError(RuntimeError):
    pass


# Lines of a deck with its includes inlined. A file whose first line is a
# title is a whole deck, and loses that line; circuit_only also drops its
# control blocks.
def expand(path, root=ROOT, circuit_only=False):
    path = Path(str(path).replace("$ROOT", str(root)))
    lines = path.read_text().splitlines()
    if lines and not lines[0].lstrip().startswith(("*", ".")) and lines[0].strip():
        lines = lines[1:]
    out = [f"* from {path.relative_to(root) if path.is_relative_to(root) else path}"]
    in_control = False
    for line in lines:
        word = line.strip().lower()
        if word == ".end":
            continue
        if circuit_only:
            if word == ".control":
                in_control = True
            if in_control:
                if word == ".endc":
                    in_control = False
                continue
        match = INCLUDE.match(line)
        if match:
            target = match.group(1).replace("$ROOT", str(root))
            if CELL_FOLDER in target:
                out.append(f"* {target} comes from the sign-off netlist")
                continue
            out.extend(expand(target, root))
            continue
        out.append(line.replace("$ROOT", str(root)))
    return out


# Control block that sets vectors before a deck's own control. Each element
# is set on its own, because compose reads "-1 -1" as one expression.
def control_block(vectors, scalars=None):
    lines = [".control", "setplot const"]
    for name, values in vectors.items():
        lines.append(f"let {name} = vector({max(len(values), 2)})")
        for index, value in enumerate(values):
            lines.append(f"let {name}[{index}] = {value:.9g}")
        lines.append(f"let {name}_count = {len(values)}")
    for name, value in (scalars or {}).items():
        lines.append(f"let {name} = {value:.9g}")
    lines.append(".endc")
    return lines


# One deck: title, the corner's header and cells, then the parts in order
def compose(title, corner, parts):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    for part in parts:
        if isinstance(part, (list, tuple)):
            lines.extend(part)
        else:
            lines.extend(expand(part))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# Run one deck in a folder of its own, one thread, and return its log
def run(folder, deck, label):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(deck)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"{label}: the kit's .spiceinit is missing at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    begun = time.time()
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    print(f"model: {label} took {time.time() - begun:.0f} s", flush=True)
    errors = [line for line in log.splitlines() if line.startswith("Error") and "osdi" not in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise SpiceError(f"{label}: ngspice failed ({detail}), see {folder / 'run.log'}")
    return log


# Records printed as "tag: key value key value ..."
def records(log, tag, keys):
    found = []
    for line in log.splitlines():
        if not line.startswith(f"{tag}:"):
            continue
        pairs = dict(PAIR.findall(line[len(tag) + 1 :]))
        record = {}
        for key in keys:
            if key not in pairs:
                raise SpiceError(f"{tag}: '{key}' is missing from the line '{line.strip()}'")
            try:
                value = float(pairs[key])
            except ValueError:
                raise SpiceError(f"{tag}: '{key}' reads '{pairs[key]}' in the line '{line.strip()}'") from None
            if not math.isfinite(value):
                raise SpiceError(f"{tag}: '{key}' is not finite in the line '{line.strip()}'")
            record[key] = value
        found.append(record)
    return found


# Exactly the expected number of records
def expect(log, tag, keys, count):
    found = records(log, tag, keys)
    if len(found) != count:
        raise SpiceError(f"{tag}: {len(found)} records printed where {count} were expected")
    return found
