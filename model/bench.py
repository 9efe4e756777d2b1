"""Model bench at one corner."""

import json
import math
import os
import re
import resource
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from model import ducaro_model as dm
from model import spice, trim

BENCHES = spice.ROOT / "benches"

# Reads of the sustaining circuit
READ_CODES = (0, 16, 31)
LOOP_CODES = (0, 31)
FIRST_VCTRL = (0.44, 0.26)
CURRENT_STEP = 0.12

# Transistor balance at code 16: first swing, current per volt of swing and
# loop current per volt of swing, from the project's bisection and the
# detector at tt, ss_cold and ff_hot, and the spread of the two reads around
# the balance
REFERENCE_VCTRL = 0.45
REFERENCE_SWING = 0.33
REFERENCE_ADMITTANCE = 5.9e-3
REFERENCE_GM = 430e-9
REFERENCE_SPREAD = 0.025

# Time steps of the whole-circuit reads (trapezoidal) and of the loop
# block's held runs (gear). At tt, 250 ps moved swing, Rd and Xd by under
# 0.05 % against 62.5 ps, and the detector balance by 0.04 mV against 125 ps.
READ_STEP = 250e-12
HELD_STEP = 250e-12

# Pin capacitance for the first guess of the motional current, pF
PIN_BASE = 14.0
PIN_UNIT = 0.23

# Loop filter fit band, and the detector's held runs: swing per volt at the
# source at tt, and their spread around the target
FIT_BAND = (1.0, 3e5)
DETECTOR_TRANSFER = 0.186
DETECTOR_STEP = 0.03

# Start of the long whole-circuit run, and the times it reports
SETTLE_SHARE = 0.8
SETTLE_TIMES = (10, 20, 50, 100, 150, 200)

# Corner temperatures for the thermal start
CORNER_CELSIUS = {"tt": 27.0, "ss_cold": -40.0, "ss_hot": 105.0, "ff_cold": -40.0, "ff_hot": 105.0}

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


# Detector balance from the loop block alone: two held runs on either side
# of the transistor balance
def detector(corner, target):
    deck = spice.compose(
        "Ducaro model: detector held runs",
        corner,
        [
            spice.expand(BENCHES / "alc_balance.spice", circuit_only=True),
            spice.control_block(
                {},
                {
                    "amp_first": target * (1 - DETECTOR_STEP) / DETECTOR_TRANSFER,
                    "target_swing": target,
                    "swing_spread": DETECTOR_STEP,
                    "held_step": HELD_STEP,
                },
            ),
            BENCHES / "model_detector.spice",
        ],
    )
    log = spice.run(corner.folder / "detector_held", deck, "detector held runs")
    runs = spice.expect(log, "model_detector", ("source", "swing", "push", "vpk"), 2)
    for run in runs:
        say(
            f"detector held run: source {run['source']:.4f} V, swing {run['swing'] * 1e3:.1f} mV, "
            f"loop current {run['push'] * 1e9:+.2f} nA, VPK {run['vpk']:.4f} V"
        )
    swing, gm = dm.detector_balance(*[(run["swing"], run["push"]) for run in runs])
    say(f"detector balance {swing * 1e3:.1f} mV, loop current {gm * 1e9:.1f} nA per volt of swing")
    return swing, gm, [(run["swing"], run["vpk"]) for run in runs]


# Transistor balance of the whole circuit at code 16: the swing at which the
# loop current into VCTRL, held mid-range, changes sign
def reference(corner):
    deck = spice.compose(
        "Ducaro model: transistor balance",
        corner,
        [
            spice.control_block(
                {},
                {
                    "im_first": REFERENCE_SWING * REFERENCE_ADMITTANCE,
                    "gm_guess": REFERENCE_GM,
                    "im_spread": REFERENCE_SPREAD,
                    "read_step": READ_STEP,
                },
            ),
            BENCHES / "model_reference.spice",
        ],
    )
    log = spice.run(corner.folder / "reference", deck, "transistor balance")
    runs = spice.expect(log, "model_reference", ("run", "im", "swing", "push", "rd", "xd", "centre"), 3)
    for run in runs:
        say(
            f"transistor run at code 16, Im {run['im'] * 1e3:.3f} mA: swing {run['swing'] * 1e3:.1f} mV, "
            f"loop current {run['push'] * 1e9:+.2f} nA, Rd {run['rd']:.1f} ohm"
        )
    first, second = runs[1], runs[2]
    root = dm.detector_balance((first["swing"], first["push"]), (second["swing"], second["push"]))[0]
    share = (root - first["swing"]) / (second["swing"] - first["swing"])
    im = first["im"] + share * (second["im"] - first["im"])
    record = {"code": 16, "im": im, "swing": root, "centre": second["centre"]}
    say(f"transistor balance at code 16: {root * 1e3:.1f} mV at {im * 1e3:.3f} mA")

    # Keep the read nearest the balance as code 16's read at mid-range VCTRL
    near = min((first, second), key=lambda run: abs(run["swing"] - root))
    read = dm.DipoleRead(16, REFERENCE_VCTRL, near["im"], near["swing"], near["rd"], near["xd"])
    return record, read


# One session of dipole reads, each (code, VCTRL, motional current, step).
# The reads run from the highest VCTRL down, so that each starts XI near the
# centre of the read before it.
def dipole_session(corner, runs, start, number):
    runs = sorted(runs, key=lambda run: (-run[1], run[0]))
    vectors = {
        "run_code": [run[0] for run in runs],
        "run_vctrl": [run[1] for run in runs],
        "run_im": [run[2] for run in runs],
        "run_step": [run[3] for run in runs],
    }
    deck = spice.compose(
        "Ducaro model: dipole reads",
        corner,
        [
            spice.control_block(vectors, {"xi_start": start[0], "vctrl_start": start[1], "read_step": READ_STEP}),
            BENCHES / "model_dipole.spice",
        ],
    )
    log = spice.run(corner.folder / f"dipole_{number}", deck, f"dipole reads {number}")
    top = spice.expect(log, "model_range", ("top", "replica"), 1)[0]["top"]
    keys = ("code", "vctrl", "im", "swing", "rd", "xd", "centre")
    expected = [(run[0], run[2]) for run in runs]
    expected += [(run[0], run[2] * (1 + run[3])) for run in runs if run[3] > 0]
    records = spice.expect(log, "model_dipole", keys, len(expected))
    reads = []
    for record in records:
        code = int(record["code"])
        if not any(code == c and abs(record["im"] / im - 1) < 1e-4 for c, im in expected):
            raise spice.SpiceError(f"dipole reads {number}: code {code} at {record['im']:.4g} A was not asked for")
        if not 0.05 < record["swing"] < 0.8:
            raise spice.SpiceError(f"dipole reads {number}: swing {record['swing']:.3f} V at code {code}")
        read = dm.DipoleRead(code, record["vctrl"], record["im"], record["swing"], record["rd"], record["xd"])
        say(
            f"code {read.code}, VCTRL {read.vctrl:.3f} V, Im {read.im * 1e3:.3f} mA: "
            f"swing {read.swing * 1e3:.1f} mV, Rd {read.rd:.1f} ohm, Xd {read.xd:.1f} ohm"
        )
        reads.append(read)
    return reads, top, (records[-1]["centre"], records[-1]["vctrl"])


# Next read toward the balance. Each read is moved to the swing, its current
# in proportion and its Rd along the slope in current of a read beside it,
# and VCTRL then follows Rd + Rm, inside a bracket once one is found.
def propose(reads, swing, rm, top):
    slopes = {}
    for a in reads:
        for b in reads:
            if abs(a.vctrl - b.vctrl) < 1e-4 and b.im > a.im * 1.01:
                slopes[round(a.vctrl, 4)] = (b.rd - a.rd) / (b.im - a.im)
    points = {}
    for read in reads:
        key = round(read.vctrl, 4)
        im = read.im * swing / read.swing
        slope = slopes.get(key, np.mean(list(slopes.values())) if slopes else 0.0)
        point = (read.vctrl, im, read.rd + slope * (im - read.im) + rm, abs(read.swing / swing - 1))
        if key not in points or point[3] < points[key][3]:
            points[key] = point
    points = sorted(points.values())
    if len(points) < 2:
        raise dm.FitError(f"code {reads[0].code}: reads at two VCTRL or more are needed")
    low = [p for p in points if p[2] > 0]
    high = [p for p in points if p[2] <= 0]
    if low and high and max(p[0] for p in low) < min(p[0] for p in high):
        pair = (max(low), min(high))
    else:
        pair = sorted(points, key=lambda p: abs(p[2]))[:2]
    (v_a, im_a, f_a, _), (v_b, im_b, f_b, _) = pair
    vctrl = v_a - f_a * (v_b - v_a) / (f_b - f_a) if f_b != f_a else v_a
    nearest = min(points, key=lambda p: abs(p[0] - vctrl))[0]
    vctrl = min(max(vctrl, nearest - 0.15), nearest + 0.15)
    vctrl = min(max(vctrl, 0.03), top - 0.02)
    im = im_a + (vctrl - v_a) * (im_b - im_a) / (v_b - v_a)
    return vctrl, max(im, 0.5 * min(im_a, im_b))


# Reads of the sustaining circuit around the balance at each code and Rm.
# Code 16 starts from the transistor balance's read at mid-range VCTRL, and
# gets one read near its Rm 10 ohm balance, where Xd bends as the amplifier
# starves.
def sustaining_reads(corner, swing, reference_record, reference_read):
    reads = {code: [] for code in READ_CODES}
    reads[16].append(reference_read)
    start = (reference_record["centre"], REFERENCE_VCTRL)
    first = [
        (code, vctrl, reference_record["im"] * (PIN_BASE + PIN_UNIT * code) / (PIN_BASE + PIN_UNIT * 16), 0.0)
        for code in READ_CODES
        for vctrl in FIRST_VCTRL
        if code != 16 or vctrl < REFERENCE_VCTRL - 0.1
    ]
    found, top, start = dipole_session(corner, first, start, 1)
    for read in found:
        reads[read.code].append(read)

    # Step toward the balances at Rm 50 and 10 at codes 0 and 31, each with
    # a read at a higher current in the same run
    runs = [(16, *propose(reads[16], swing, 10.0, top), 0.0)]
    for code in LOOP_CODES:
        for rm in (50.0, 10.0):
            runs.append((code, *propose(reads[code], swing, rm, top), CURRENT_STEP))
    found, top, _ = dipole_session(corner, runs, start, 2)
    for read in found:
        reads[read.code].append(read)
    return reads, top


# Two reads at code 16 for one Rm: the nearest reads on either side of its
# balance in Rd, else the read nearest it and the nearest to it in Rd at
# another VCTRL
def line_pair(reads, rm):
    ordered = sorted(reads, key=lambda r: abs(r.rd + rm))
    stronger = [r for r in ordered if r.rd + rm < 0]
    weaker = [r for r in ordered if r.rd + rm >= 0]
    if stronger and weaker and abs(stronger[0].vctrl - weaker[0].vctrl) > 0.02:
        return [stronger[0], weaker[0]]
    first = ordered[0]
    others = [r for r in ordered[1:] if abs(r.vctrl - first.vctrl) > 0.02]
    if not others:
        raise dm.FitError(f"code 16, Rm {rm:g} ohm: no two reads at different VCTRL")
    return [first, others[0]]


# Balance at each code and Rm, never far from a read at codes 0 and 31, and
# on the line through two reads at code 16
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
        pair = line_pair(reads[16], rm)
        item = dm.line_balance(pair, swing, rm, rd_im, swing_im)
        low, high = sorted(r.vctrl for r in pair)
        if not low - 0.6 * (high - low) < item.vctrl < high + 0.6 * (high - low):
            raise dm.FitError(f"code 16, Rm {rm:g} ohm: the balance lies far outside its two reads")
        neighbours = sorted(end.vctrl for end in ends)
        if not neighbours[0] - 0.05 < item.vctrl < neighbours[1] + 0.05:
            raise dm.FitError(f"code 16, Rm {rm:g} ohm: the balance VCTRL {item.vctrl:.3f} V leaves its neighbours'")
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
    table = loop_table(spice.records(log, "model_loop_table", ("vpk", "vctrl", "push", "vf")))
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
    return results, table


# Loop block's DC table: VPK and VCTRL grids, the current into the held
# VCTRL, and VF at each point, as arrays of VCTRL rows by VPK columns
def loop_table(records):
    vpk = np.unique(np.round([r["vpk"] for r in records], 6))
    vctrl = np.unique(np.round([r["vctrl"] for r in records], 4))
    if len(vpk) < 20 or len(vctrl) < 10 or len(records) != len(vpk) * len(vctrl):
        raise spice.SpiceError(
            f"loop reads: the DC table has {len(records)} points, not a grid of VPK by VCTRL"
        )
    ordered = sorted(records, key=lambda r: (round(r["vctrl"], 4), r["vpk"]))
    shape = (len(vctrl), len(vpk))
    push = np.array([r["push"] for r in ordered]).reshape(shape)
    vf = np.array([r["vf"] for r in ordered]).reshape(shape)
    return vpk, vctrl, push, vf


# Worst of each figure: lowest margin, largest residue, largest swing error
def worst_figures(margins, residues, model_swings, dipole_swing):
    errors = [abs(swing / dipole_swing - 1) * 100 for swing in model_swings]
    return min(margins), max(residues), max(errors)


# Growth of the fundamental and the third overtone at start and once regulated
def overtone(corner, cases):
    runs = [(code, -1.0) for code in READ_CODES] + [(item.code, item.vctrl) for item in cases]
    vectors = {"run_code": [run[0] for run in runs], "run_vctrl": [run[1] for run in runs]}
    deck = spice.compose(
        "Ducaro model: overtone reads", corner, [spice.control_block(vectors), BENCHES / "model_overtone.spice"]
    )
    log = spice.run(corner.folder / "overtone", deck, "overtone reads")
    found = spice.expect(log, "model_overtone", ("code", "vctrl", "vf", "vpk", "f", "re", "im"), 2 * len(runs))
    lead = math.inf
    regulated = -math.inf
    small = []
    for index, run in enumerate(runs):
        fundamental, third = found[2 * index], found[2 * index + 1]
        if abs(fundamental["f"] - dm.FREQUENCY) > 1 or abs(third["f"] - 3 * dm.FREQUENCY) > 1:
            raise spice.SpiceError("overtone reads: the AC points are not at 40 and 120 MHz")
        small.append((run[0], run[1], fundamental["vctrl"], fundamental["vf"], fundamental["re"], fundamental["vpk"]))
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
            item = cases[index - len(READ_CODES)]
            rate = dm.growth_rate(third["re"], 3 * item.rm)
            regulated = max(regulated, rate)
            say(
                f"regulated at code {item.code}, Rm {item.rm:g} ohm: Re Z {third['re']:.1f} ohm at 120 MHz "
                f"against {3 * item.rm:g} ohm, overtone growth {rate / 1e3:.1f} per ms"
            )
    return lead, regulated, small


# Large-signal loop at each loop case: Re Z at 40 MHz at rest, at both
# balances of its code and none with VCTRL at VSS, where the starving device
# is off. Rd's law in swing at each balance takes the slope of the dipole
# reads. The loop current comes from the loop block's DC table over VPK and
# VCTRL, and the detector level from the held runs and the level at rest.
# The DC table holds VCTRL, so VF sits below it by RZ times the clamp's
# current: that current is (VCTRL - VF) / RZ, and the loop current into
# VCTRL besides RZ is the held current plus it.
def large_signal(items, swing, case, small, held, table):
    item, loop_filter = case
    ends = sorted((b for b in items if b.code == item.code), key=lambda b: b.vctrl)
    rest = [(v, vf, re, vpk) for code, asked, v, vf, re, vpk in small if code == item.code and asked < 0]
    points = {asked: re for code, asked, v, vf, re, vpk in small if code == item.code and asked >= 0}
    if len(rest) != 1 or len(points) < 2:
        raise dm.FitError(f"code {item.code}: the small-signal reads at rest and at both balances are missing")
    rest_v, rest_vf, rest_re, rest_vpk = rest[0]
    laws = [(b.vctrl, *dm.swing_law(points[b.vctrl], b.rm, swing, b.rd_im / b.swing_im)) for b in ends]
    rss = sorted([(0.0, 0.0)] + [(v, used) for v, _, _, used in laws] + [(rest_v, rest_re)])
    ratios = [(b.vctrl, swing / b.im) for b in ends]
    vpk, vctrl, held_push, vf = table
    through_rz = (vctrl[:, None] - vf) / loop_filter.rz
    order = np.argsort(vf.mean(axis=1))
    return dm.LargeSignal(
        item.code,
        item.rm,
        swing,
        item.vctrl,
        [v for v, _ in rss],
        [re for _, re in rss],
        [v for v, _, _, _ in laws],
        [reach for _, reach, _, _ in laws],
        [power for _, _, power, _ in laws],
        [v for v, _ in ratios],
        [r for _, r in ratios],
        loop_filter,
        rest_vf,
        [a for a, _ in held],
        [v for _, v in held],
        rest_vpk,
        vpk,
        vctrl,
        held_push + through_rz,
        vf.mean(axis=1)[order],
        through_rz.mean(axis=1)[order],
    )


# Start from rest at each loop case, at the corner's temperature
def start_up(corner, items, swing, large, small, held, table):
    kelvin = 273.15 + CORNER_CELSIUS[corner.name]
    results = []
    records = []
    models = {}
    for case in large:
        model = large_signal(items, swing, case, small, held, table)
        models[(model.code, model.rm)] = model
        result = dm.start_from_rest(model, kelvin)
        rest_vctrl = dm.control_voltage(model, dm.thermal_current(kelvin), model.clamp)[0]
        say(
            f"start at code {model.code}, Rm {model.rm:g} ohm: VF at rest {model.clamp:.3f} V, VPK at rest "
            f"{model.detector_rest:.3f} V, VCTRL at rest {rest_vctrl:.3f} V, loop current at rest "
            f"{dm.loop_current(model, model.detector_rest, rest_vctrl) * 1e9:.1f} nA, "
            f"Rd reaches zero at {model.reach[0] * 1e3:.0f} and {model.reach[1] * 1e3:.0f} mV with powers "
            f"{model.power[0]:.2f} and {model.power[1]:.2f}; "
            f"90 % at {result.time_90 * 1e6:.0f} us, peak {result.peak_swing * 1e3:.1f} mV and "
            f"{result.peak_drive * 1e6:.1f} uW, {result.final_swing * 1e3:.1f} mV at the end"
        )
        results.append(result)
        records.append({"code": model.code, "rm": model.rm, "model": asdict(model), "start": asdict(result)})
    return results, records, models


# Envelope at code 16 and Rm 10 ohm from the start of the long whole-circuit
# run: the filter at the Rm 50 balance and the motional current at a share of
# that balance's current (DR-23)
def settling(items, models):
    model = models[(16, 10.0)]
    start = next(item for item in items if item.code == 16 and item.rm == 50.0)
    times, swings, currents, controls = dm.envelope(
        model, 10.0, SETTLE_SHARE * start.im, start.vctrl, SETTLE_TIMES[-1] * 1e-6
    )
    rows = []
    for point in SETTLE_TIMES:
        index = int(np.argmin(np.abs(times - point * 1e-6)))
        rows.append((point, swings[index], controls[index], dm.drive_level(currents[index], 10.0)))
        say(
            f"settling at code 16, Rm 10 ohm from {SETTLE_SHARE:g} of {start.im * 1e3:.3f} mA and VCTRL "
            f"{start.vctrl:.3f} V: {point:g} us, swing {swings[index] * 1e3:.1f} mV, VCTRL {controls[index]:.3f} V, "
            f"drive {rows[-1][3] * 1e6:.1f} uW"
        )
    peak = int(np.argmax(swings))
    say(f"settling at code 16, Rm 10 ohm: peak {swings[peak] * 1e3:.1f} mV at {times[peak] * 1e6:.1f} us")
    return rows


# Arrays and numbers of the fit as JSON
def plain(value):
    return value.tolist() if isinstance(value, np.ndarray) else float(value)


def main():
    start = time.time()
    corner = corner_from_environment()
    say(f"corner {corner.name}, runs in {corner.folder}")

    record, reference_read = reference(corner)
    swing, gm_swing, held = detector(corner, record["swing"])
    say(f"{(time.time() - start) / 60:.1f} min so far")

    reads, top = sustaining_reads(corner, swing, record, reference_read)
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

    # Loop margin at codes 0 and 31, Rm 10 and 50. Code 16 is read too, for
    # the envelope against the long whole-circuit run.
    cases = [item for item in items if item.code in READ_CODES]
    margins = []
    record_loops = []
    large = []
    loops, table = loop_reads(corner, cases)
    for item, (loop_filter, frequency, gain, misfit, vpk) in zip(cases, loops):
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
        if item.code in LOOP_CODES:
            margins.append(margin)
        large.append((item, loop_filter))
        record_loops.append(
            {"code": item.code, "rm": item.rm, "filter": asdict(loop_filter), "pole_hz": transconductor.pole_hz,
             "margin_deg": margin, "crossover_hz": crossover}
        )
    lead, regulated, small = overtone(corner, cases)
    # The start-up figures are printed only when their fit holds, so that a
    # failed envelope leaves the locked figures standing
    starts, start_records, settle_rows = [], [], []
    try:
        starts, start_records, models = start_up(corner, items, swing, large, small, held, table)
        settle_rows = settling(items, models)
    except dm.FitError as error:
        say(f"start-up envelope failed: {error}")

    # Keep the fit for the design notes
    record_file = corner.folder / "model.json"
    fit = {
        "corner": corner.name,
        "detector_swing": swing,
        "detector_gm": gm_swing,
        "reference": record,
        "vctrl_top": top,
        "balances": [asdict(item) for item in items],
        "loops": record_loops,
        "pulling_ppm": {str(rm): list(curve) for rm, curve in curves.items()},
        "drive_max": float(drives.max()),
        "start_up": start_records,
        "small_signal": small,
        "detector_held": held,
        "settling": settle_rows,
    }
    record_file.write_text(json.dumps(fit, indent=1, default=plain))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(
        f"done in {(time.time() - start) / 60:.1f} min, ngspice CPU {(used.ru_utime + used.ru_stime) / 60:.1f} min, "
        f"fit kept in {record_file.name}"
    )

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
    if starts:
        print(f"model_start_us = {max(r.time_90 for r in starts) * 1e6:.1f}")
        print(f"model_start_peak_mv = {max(r.peak_swing for r in starts) * 1e3:.1f}")
        print(f"model_start_drive_uw = {max(r.peak_drive for r in starts) * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, dm.FitError, trim.TrimError, OSError) as error:
        print(f"model: failed: {error}", flush=True)
        sys.exit(1)
