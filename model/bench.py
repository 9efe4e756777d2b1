"""Model bench at one corner."""

import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import ducaro_model as dm
from model import spice, trim

BENCHES = spice.ROOT / "benches"

# Reads of the sustaining circuit
READ_CODES = (0, 16, 31)
LOOP_CODES = (0, 31)
FIRST_VCTRL = (0.44, 0.26)
CURRENT_STEP = 1.12
ROUNDS = 3

# Pin capacitance for the first guess of the motional current, pF
PIN_BASE = 14.0
PIN_UNIT = 0.23

# Loop filter fit band and the detector's held runs
FIT_BAND = (1.0, 3e5)
DETECTOR_STEP = 0.04

# Farthest that a balance may lie from its nearest read
BALANCE_REACH_V = 0.05
BALANCE_REACH_IM = 0.15

SEARCH_LINE = re.compile(
    r"^alc_balance: source (\S+) V, XI swing (\S+) V, loop current into VCTRL (\S+) A", re.MULTILINE
)


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path


def say(text):
    print(f"model: {text}", flush=True)


# Corner and files from signoff's environment
def corner_from_environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SpiceError(f"{', '.join(missing)} not set, so run this bench through signoff")
    corner = Corner(
        os.environ["SIGNOFF_CORNER"],
        Path(os.environ["SIGNOFF_HEADER"]),
        Path(os.environ["SIGNOFF_NETLIST"]),
        Path(os.environ["SIGNOFF_DIR"]),
    )
    text = corner.netlist.read_text()
    for cell in ("ducaro_amp", "ducaro_alc", "ducaro_bias", "ducaro_bank", "ducaro_squarer"):
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
            raise spice.SpiceError(f"the bench netlist {corner.netlist} has no {cell}")
    return corner


# Detector balance from the loop block alone: the project's search, then two held runs
def detector(corner):
    deck = spice.compose("Ducaro model: detector search", corner, [BENCHES / "alc_balance.spice"])
    log = spice.run(corner.folder / "detector_search", deck, "alc_balance")
    steps = [tuple(float(x) for x in match) for match in SEARCH_LINE.findall(log)]
    if len(steps) != 6 or "setpoint_mv" not in log:
        raise spice.SpiceError("alc_balance: the search found no balance, see detector_search/run.log")
    above = [source for source, _, push in steps if push > 0]
    below = [source for source, _, push in steps if push <= 0]
    source = (max(above) + min(below)) / 2
    say(f"detector search balances near {source:.4f} V at the source")

    amplitudes = [source * (1 - DETECTOR_STEP), source * (1 + DETECTOR_STEP)]
    deck = spice.compose(
        "Ducaro model: detector held runs",
        corner,
        [
            spice.expand(BENCHES / "alc_balance.spice", circuit_only=True),
            spice.control_block({"run_amp": amplitudes}),
            BENCHES / "model_detector.spice",
        ],
    )
    log = spice.run(corner.folder / "detector_held", deck, "detector held runs")
    runs = spice.expect(log, "model_detector", ("source", "swing", "push"), 2)
    for run in runs:
        say(f"detector held run: swing {run['swing'] * 1e3:.1f} mV, loop current {run['push'] * 1e9:+.2f} nA")
    swing, gm = dm.detector_balance(*[(run["swing"], run["push"]) for run in runs])
    say(f"detector balance {swing * 1e3:.1f} mV, loop current {gm * 1e9:.1f} nA per volt of swing")
    return swing, gm


# Transistor balance of the whole circuit at code 16, by the project's bisection
def reference(corner):
    deck = spice.compose("Ducaro model: transistor balance", corner, [BENCHES / "model_reference.spice"])
    log = spice.run(corner.folder / "reference", deck, "transistor balance")
    record = spice.expect(log, "model_reference", ("code", "im", "swing", "centre"), 1)[0]
    say(f"transistor balance at code 16: {record['swing'] * 1e3:.1f} mV at {record['im'] * 1e3:.3f} mA")
    return record


# One session of dipole reads, each (code, VCTRL, motional current)
def dipole_session(corner, runs, xi_start, number):
    vectors = {
        "run_code": [run[0] for run in runs],
        "run_vctrl": [run[1] for run in runs],
        "run_im": [run[2] for run in runs],
    }
    deck = spice.compose(
        "Ducaro model: dipole reads",
        corner,
        [spice.control_block(vectors, {"xi_start": xi_start}), BENCHES / "model_dipole.spice"],
    )
    log = spice.run(corner.folder / f"dipole_{number}", deck, f"dipole reads {number}")
    top = spice.expect(log, "model_range", ("top", "replica"), 1)[0]["top"]
    keys = ("code", "vctrl", "im", "swing", "rd", "xd", "centre")
    records = spice.expect(log, "model_dipole", keys, len(runs))
    reads = []
    for run, record in zip(runs, records):
        if int(record["code"]) != run[0]:
            raise spice.SpiceError(f"dipole reads {number}: code {record['code']:g} printed for code {run[0]}")
        if not 0.05 < record["swing"] < 0.8:
            raise spice.SpiceError(f"dipole reads {number}: swing {record['swing']:.3f} V at code {run[0]}")
        read = dm.DipoleRead(run[0], record["vctrl"], record["im"], record["swing"], record["rd"], record["xd"])
        say(
            f"code {read.code}, VCTRL {read.vctrl:.3f} V, Im {read.im * 1e3:.3f} mA: "
            f"swing {read.swing * 1e3:.1f} mV, Rd {read.rd:.1f} ohm, Xd {read.xd:.1f} ohm"
        )
        reads.append(read)
    return reads, top, records[-1]["centre"]


# Next read toward the balance: the local planes where the reads span current
# and VCTRL, else a line in VCTRL with the current scaled to the swing
def propose(reads, swing, rm, top):
    nearest = min(reads, key=lambda r: abs(r.rd + rm) / rm + abs(r.swing / swing - 1))
    try:
        item = dm.balance(reads, swing, rm, nearest.im * swing / nearest.swing, nearest.vctrl)
        vctrl, im = item.vctrl, item.im
    except dm.FitError:
        ordered = sorted(reads, key=lambda r: abs(r.rd + rm))[:2]
        if abs(ordered[0].vctrl - ordered[1].vctrl) < 1e-3:
            raise
        (v_a, rd_a), (v_b, rd_b) = [(r.vctrl, r.rd) for r in ordered]
        vctrl = v_a + (-rm - rd_a) * (v_b - v_a) / (rd_b - rd_a)
        im_a, im_b = [r.im * swing / r.swing for r in ordered]
        im = im_a + (vctrl - v_a) * (im_b - im_a) / (v_b - v_a)
    vctrl = min(max(vctrl, nearest.vctrl - 0.15), nearest.vctrl + 0.15)
    vctrl = min(max(vctrl, 0.03), top - 0.02)
    return vctrl, max(im, 0.2 * nearest.im)


# A balance is found once one read sits near it, within 5 % of swing and a few ohms
def settled(reads, swing, rm):
    close = [r for r in reads if abs(r.swing / swing - 1) < 0.05 and abs(r.rd + rm) < 0.12 * rm + 1.5]
    return bool(close)


# Reads of the sustaining circuit around the balance at each code and Rm
def sustaining_reads(corner, swing, reference_record):
    reads = {code: [] for code in READ_CODES}
    xi_start = reference_record["centre"]
    first = [
        (code, vctrl, reference_record["im"] * (PIN_BASE + PIN_UNIT * code) / (PIN_BASE + PIN_UNIT * 16))
        for code in READ_CODES
        for vctrl in FIRST_VCTRL
    ]
    session = 1
    found, top, xi_start = dipole_session(corner, first, xi_start, session)
    for read in found:
        reads[read.code].append(read)

    # Step toward the balances at Rm 50 and 10 together at codes 0 and 31,
    # with a read at a higher current beside the first step of each. Code 16
    # keeps its first two reads.
    stepped = set()
    for _ in range(ROUNDS):
        runs = []
        for code in LOOP_CODES:
            for rm in (50.0, 10.0):
                if (code, rm) in stepped and settled(reads[code], swing, rm):
                    continue
                vctrl, im = propose(reads[code], swing, rm, top)
                runs.append((code, vctrl, im))
                if (code, rm) not in stepped:
                    runs.append((code, vctrl, im * CURRENT_STEP))
                    stepped.add((code, rm))
        if not runs:
            break
        session += 1
        found, top, xi_start = dipole_session(corner, runs, xi_start, session)
        for read in found:
            reads[read.code].append(read)
    return reads, top


# Balance at each code and Rm, never far from a read at codes 0 and 31, and
# on the line through the first two reads at code 16
def balances(reads, swing):
    items = []
    for code in LOOP_CODES:
        for rm in dm.RM_RANGE:
            nearest = min(reads[code], key=lambda r: abs(r.rd + rm))
            item = dm.balance(reads[code], swing, rm, nearest.im * swing / nearest.swing, nearest.vctrl)
            reach = min(
                max(abs(r.vctrl - item.vctrl) / BALANCE_REACH_V, abs(r.im / item.im - 1) / BALANCE_REACH_IM)
                for r in reads[code]
            )
            if reach > 1:
                raise dm.FitError(f"code {code}, Rm {rm:g} ohm: the balance lies beyond the reads around it")
            items.append(item)
    for rm in dm.RM_RANGE:
        ends = [item for item in items if item.rm == rm]
        rd_im = sum(item.rd_im for item in ends) / len(ends)
        swing_im = sum(item.swing_im for item in ends) / len(ends)
        item = dm.line_balance(reads[16], swing, rm, rd_im, swing_im)
        low, high = sorted(r.vctrl for r in reads[16][:2])
        if not low - 0.3 * (high - low) < item.vctrl < high + 0.3 * (high - low):
            raise dm.FitError(f"code 16, Rm {rm:g} ohm: the balance lies far outside its two reads")
        items.append(item)
    items.sort(key=lambda item: (item.code, item.rm))
    for item in items:
        say(
            f"balance at code {item.code}, Rm {item.rm:g} ohm: VCTRL {item.vctrl:.3f} V, Im {item.im * 1e3:.3f} mA, "
            f"CL {dm.running_load(item.xd) * 1e12:.2f} pF, dRd/dV {item.rd_v:.0f} ohm/V, "
            f"dRd/dIm {item.rd_im:.0f} ohm/A, dA/dV {item.swing_v:.3f}, dA/dIm {item.swing_im:.1f} ohm"
        )
    return items


# Filter and transconductor at each loop case, from AC reads
def loop_reads(corner, cases):
    vectors = {"run_code": [item.code for item in cases], "run_vctrl": [item.vctrl for item in cases]}
    deck = spice.compose(
        "Ducaro model: loop reads", corner, [spice.control_block(vectors), BENCHES / "model_loop.spice"]
    )
    log = spice.run(corner.folder / "loop", deck, "loop reads")
    zeros = spice.expect(log, "model_loop_zero", ("code", "vctrl", "vpk"), len(cases))
    gains = spice.records(log, "model_loop_gm", ("code", "f", "re", "im"))
    admittances = spice.records(log, "model_loop_y", ("code", "f", "re", "im"))
    points = len(gains) // len(cases)
    if points < 20 or len(gains) != points * len(cases) or len(admittances) != len(gains):
        raise spice.SpiceError("loop reads: the AC sweeps printed unequal or too few points")
    results = []
    for index, (item, zero) in enumerate(zip(cases, zeros)):
        if not 0.15 < zero["vpk"] < 1.05:
            raise spice.SpiceError(f"loop reads: no detector level gives zero loop current at code {item.code}")
        chunk = slice(index * points, (index + 1) * points)
        frequency = np.array([g["f"] for g in gains[chunk]])
        gain = np.array([complex(g["re"], g["im"]) for g in gains[chunk]])
        admittance = np.array([complex(y["re"], y["im"]) for y in admittances[chunk]])
        band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
        loop_filter = dm.fit_filter(frequency[band], admittance[band])
        misfit = dm.filter_misfit(loop_filter, frequency[band], admittance[band])
        results.append((loop_filter, frequency, gain, misfit, zero["vpk"]))
    return results


# Worst of each figure: lowest margin, largest residue, largest swing error
def worst_figures(margins, residues, model_swings, dipole_swing):
    errors = [abs(swing / dipole_swing - 1) * 100 for swing in model_swings]
    return min(margins), max(residues), max(errors)


# Growth of the fundamental and the third overtone at start and once regulated
def overtone(corner, cases):
    runs = [(code, -1.0) for code in LOOP_CODES] + [(item.code, item.vctrl) for item in cases]
    vectors = {"run_code": [run[0] for run in runs], "run_vctrl": [run[1] for run in runs]}
    deck = spice.compose(
        "Ducaro model: overtone reads", corner, [spice.control_block(vectors), BENCHES / "model_overtone.spice"]
    )
    log = spice.run(corner.folder / "overtone", deck, "overtone reads")
    found = spice.expect(log, "model_overtone", ("code", "vctrl", "f", "re", "im"), 2 * len(runs))
    lead = math.inf
    regulated = -math.inf
    for index, run in enumerate(runs):
        fundamental, third = found[2 * index], found[2 * index + 1]
        if abs(fundamental["f"] - dm.FREQUENCY) > 1 or abs(third["f"] - 3 * dm.FREQUENCY) > 1:
            raise spice.SpiceError("overtone reads: the AC points are not at 40 and 120 MHz")
        if run[1] < 0:
            for rm in dm.RM_RANGE:
                first = dm.growth_rate(fundamental["re"], rm)
                overtone_rate = dm.growth_rate(third["re"], 3 * rm)
                lead = min(lead, first - overtone_rate)
                say(
                    f"start at code {run[0]}, VCTRL {fundamental['vctrl']:.3f} V, Rm {rm:g} ohm: "
                    f"Re Z {fundamental['re']:.1f} ohm at 40 MHz and {third['re']:.1f} ohm at 120 MHz, "
                    f"growth {first / 1e3:.1f} and {overtone_rate / 1e3:.1f} per ms"
                )
        else:
            item = cases[index - len(LOOP_CODES)]
            rate = dm.growth_rate(third["re"], 3 * item.rm)
            regulated = max(regulated, rate)
            say(
                f"regulated at code {item.code}, Rm {item.rm:g} ohm: Re Z {third['re']:.1f} ohm at 120 MHz "
                f"against {3 * item.rm:g} ohm, overtone growth {rate / 1e3:.1f} per ms"
            )
    return lead, regulated


def main():
    start = time.time()
    corner = corner_from_environment()
    say(f"corner {corner.name}, runs in {corner.folder}")

    swing, gm_swing = detector(corner)
    record = reference(corner)
    say(f"{(time.time() - start) / 60:.1f} min so far")

    reads, top = sustaining_reads(corner, swing, record)
    items = balances(reads, swing)
    say(f"VCTRL range 0 to {top:.3f} V, {(time.time() - start) / 60:.1f} min so far")

    # Regulated swing and drive over every code and Rm
    vctrl_range = (0.05, top - 0.05)
    rm_values, swings, drives, controls = dm.amplitude_grid(items, swing, vctrl_range)
    limited = int(np.sum((controls <= vctrl_range[0]) | (controls >= vctrl_range[1])))
    if limited:
        say(f"{limited} of {controls.size} code and Rm cases leave the VCTRL range and regulate off the set point")
    worst_drive = np.unravel_index(np.argmax(drives), drives.shape)
    say(
        f"highest drive {drives.max() * 1e6:.1f} uW at code {worst_drive[0]}, Rm {rm_values[worst_drive[1]]:g} ohm; "
        f"swing {swings.min() * 1e3:.1f} to {swings.max() * 1e3:.1f} mV"
    )

    # Pulling and the trim procedure
    curves = dm.pulling_curves(items)
    residues = []
    for rm, curve in curves.items():
        residue, offset, code = trim.worst_residue(curve)
        one_code = trim.worst_residue(curve, codes=(16,))[0]
        say(
            f"Rm {rm:g} ohm: pulling {curve[0]:.1f} ppm at code 0, {curve[16]:.1f} at 16, {curve[31]:.1f} at 31; "
            f"trim leaves {residue:.2f} ppm at worst (code {code}), {one_code:.2f} ppm from code 16 alone"
        )
        residues.append(residue)

    # Loop margin at codes 0 and 31, Rm 10 and 50
    cases = [item for item in items if item.code in LOOP_CODES]
    margins = []
    for item, (loop_filter, frequency, gain, misfit, vpk) in zip(cases, loop_reads(corner, cases)):
        band = frequency <= 1e6
        gm_static = float(np.real(gain[0]))
        transconductor = dm.fit_transconductor(frequency[band], gain[band], gm_static)
        transconductor.gm = gm_swing
        numerator, denominator = dm.loop_gain(item, loop_filter, transconductor)
        margin, crossover = dm.phase_margin(numerator, denominator)
        poles = dm.closed_loop_poles(numerator, denominator)
        say(
            f"loop at code {item.code}, Rm {item.rm:g} ohm: RZ {loop_filter.rz / 1e6:.2f} Mohm, "
            f"CZ {loop_filter.cz * 1e12:.2f} pF, Cp {loop_filter.cp * 1e12:.3f} pF, Go {loop_filter.go * 1e9:.2f} nS "
            f"(fit within {misfit * 100:.1f} %), detector gain {gm_swing / gm_static:.3f}, "
            f"transconductor pole {transconductor.pole_hz / 1e3:.0f} kHz, "
            f"plant zero {dm.plant_zero(item) / (2 * math.pi * 1e3):+.1f} kHz"
        )
        say(
            f"loop at code {item.code}, Rm {item.rm:g} ohm: crossover {crossover / 1e3:.2f} kHz, "
            f"phase margin {margin:.1f} deg, fastest closed-loop pole {max(poles.real):.3g} /s"
        )
        if np.any(poles.real > 0):
            say(f"loop at code {item.code}, Rm {item.rm:g} ohm has a closed-loop pole in the right half plane")
        margins.append(margin)
    lead, regulated = overtone(corner, cases)
    say(f"done in {(time.time() - start) / 60:.1f} min")

    margin, residue, amp_error = worst_figures(margins, residues, swings[16], record["swing"])
    print(f"loop_pm_deg = {margin:.2f}")
    print(f"trim_residue_ppm = {residue:.3f}")
    print(f"amp_error_pct = {amp_error:.2f}")
    print(f"model_swing_mv = {swing * 1e3:.1f}")
    print(f"dipole_swing_mv = {record['swing'] * 1e3:.1f}")
    print(f"model_drive_max_uw = {drives.max() * 1e6:.1f}")
    print(f"model_cl_min_pf = {min(dm.running_load(i.xd) for i in items if i.code == 0) * 1e12:.2f}")
    print(f"model_overtone_lead_per_ms = {lead / 1e3:.2f}")
    print(f"model_overtone_regulated_per_ms = {regulated / 1e3:.2f}")
    print(f"model_cl_max_pf = {max(dm.running_load(i.xd) for i in items if i.code == 31) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, dm.FitError, trim.TrimError, OSError) as error:
        print(f"model: failed: {error}", flush=True)
        sys.exit(1)
