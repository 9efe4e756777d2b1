"""Datasheet plots"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).parents[1]))
from model import ducaro_model, noise  # noqa: E402
from model.bench import SETTLE_SHARE  # noqa: E402

C1_F = 4e-15
C0_F = 2e-12
SIZE_INCH = (6, 4)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DPI = 100

NUMBER = r"([-+0-9.eE]+)"
HEADER = re.compile(rf"^\* run at (\S+), {NUMBER} V, {NUMBER} C", re.MULTILINE)
DIPOLE_READ = re.compile(
    rf"^dipole: (?:code \d+, )?(?:crossing search, )?Im {NUMBER} A, swing {NUMBER} V, Rd {NUMBER} ohm",
    re.MULTILINE)
NEGRES = re.compile(rf"^rneg_ohm = {NUMBER}$", re.MULTILINE)
CODE_LOAD = re.compile(
    rf"^dipole: code (\d+), running load {NUMBER} pF at \S+ V and {NUMBER} pF at \S+ V "
    rf"besides C0, {NUMBER} pF at Rd -50 ohm", re.MULTILINE)
CODE_DRIVE = re.compile(rf"^dipole: code (\d+), Rm (\d+) ohm: swing {NUMBER} mV, drive {NUMBER} uW",
                        re.MULTILINE)
FREQ = re.compile(rf"^freq_offset_ppm = {NUMBER}$", re.MULTILINE)
SETTLING = re.compile(rf"^settling: {NUMBER} us, swing {NUMBER} mV", re.MULTILINE)
TEMP = re.compile(rf"^\.temp {NUMBER}$", re.MULTILINE)
FIT_KEYS = ("corner", "balances", "pulling_ppm", "start_up")


class RunError(Exception):
    """A run folder that is missing or does not read"""


def run_logs(folder):
    """Every run.log under a run folder or a signoff --out folder"""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no such run folder")
    logs = sorted(folder.rglob("run.log"))
    if not logs:
        raise RunError(f"{folder}: no run.log under it")
    return logs


def number(text, log):
    try:
        return float(text)
    except ValueError:
        raise RunError(f"{log}: '{text}' is not a number") from None


def corner_of(log):
    """Process, supply and temperature from the deck's header beside the log"""
    deck = log.with_name("run.sp")
    if not deck.is_file():
        raise RunError(f"{log}: no run.sp beside it for the corner")
    found = HEADER.search(deck.read_text(errors="replace"))
    if not found:
        raise RunError(f"{deck}: no '* run at' header")
    return found.group(1), number(found.group(2), deck), number(found.group(3), deck)


def read_rd_points(log):
    """Swing in V and Rd in ohm of each dipole read, and negres at no swing"""
    text = log.read_text(errors="replace")
    points = [(number(swing, log), number(rd, log)) for _, swing, rd in DIPOLE_READ.findall(text)]
    points += [(0.0, number(rd, log)) for rd in NEGRES.findall(text)]
    if not points:
        raise RunError(f"{log}: no dipole read or rneg_ohm line")
    return points


def read_codes(log):
    """Running load in pF for each code, and its drive in uW at Rm 10 and 50 ohm where printed"""
    text = log.read_text(errors="replace")
    codes = {}
    for code, low, high, mid in CODE_LOAD.findall(text):
        codes[int(code)] = {"load_low": number(low, log), "load_high": number(high, log),
                            "load_mid": number(mid, log)}
    if not codes:
        raise RunError(f"{log}: no running load line")
    for code, rm, swing, drive in CODE_DRIVE.findall(text):
        if int(code) not in codes:
            raise RunError(f"{log}: code {code} has a drive but no running load")
        codes[int(code)][f"swing_mv_{rm}"] = number(swing, log)
        codes[int(code)][f"drive_uw_{rm}"] = number(drive, log)
    return codes


def read_frequency(log):
    """freq_offset_ppm of one xo run"""
    found = FREQ.findall(log.read_text(errors="replace"))
    if not found:
        raise RunError(f"{log}: no freq_offset_ppm line")
    return number(found[-1], log)


def read_noise(log):
    """Bench readings and the floor of one noise run"""
    text = log.read_text(errors="replace")
    try:
        found = noise.readings(text)
    except ValueError as error:
        raise RunError(f"{log}: {error}") from None
    return found


def read_fit(path):
    """The model bench's fit and the temperature of its corner"""
    path = Path(path)
    try:
        fit = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: {error}") from None
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    header = path.with_name("header.spice")
    found = TEMP.search(header.read_text()) if header.is_file() else None
    if not found:
        raise RunError(f"{header}: no .temp line")
    fit["celsius"] = number(found.group(1), header)
    return fit


def model_fits(folders):
    """Every model.json under the folders, in corner order"""
    fits = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise RunError(f"{folder}: no such run folder")
        fits.extend(read_fit(path) for path in sorted(folder.rglob("model.json")))
    if not fits:
        raise RunError(f"no model.json under {', '.join(str(f) for f in folders)}")
    order = list(CORNERS)
    return sorted(fits, key=lambda fit: order.index(fit["corner"]) if fit["corner"] in order else len(order))


def large_signal(fit, code, rm):
    """The model's large-signal law at one code and Rm, as the bench fitted it"""
    for entry in fit["start_up"]:
        if entry["code"] == code and entry["rm"] == rm:
            record = dict(entry["model"])
            record["loop_filter"] = ducaro_model.Filter(**record["loop_filter"])
            return ducaro_model.LargeSignal(**record)
    raise RunError(f"{fit['corner']}: no start-up fit at code {code}, Rm {rm:g} ohm")


def balance_of(fit, code, rm):
    for item in fit["balances"]:
        if item["code"] == code and item["rm"] == rm:
            return item
    raise RunError(f"{fit['corner']}: no balance at code {code}, Rm {rm:g} ohm")


def read_settling(log):
    """Time and swing of each report of a settling run"""
    points = [(number(t, log), number(s, log)) for t, s in SETTLING.findall(log.read_text(errors="replace"))]
    if not points:
        raise RunError(f"{log}: no settling reports")
    return points


def pulling_ppm(load_pf):
    """Pulling above series resonance, C1 / (2 (C0 + CL))"""
    return 1e6 * C1_F / (2 * (C0_F + load_pf * 1e-12))


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size_kb = Path(path).stat().st_size / 1024
    print(f"plot_datasheet: wrote {path}, {size_kb:.0f} kB")
    if size_kb > 80:
        raise RunError(f"{path} is {size_kb:.0f} kB, above 80 kB")


def plot_rd(folders, out):
    fig, axis = plt.subplots(figsize=SIZE_INCH)
    by_corner = {}
    for folder in folders:
        for log in run_logs(folder):
            process, vdd, temp_c = corner_of(log)
            label = f"{process}, {vdd:g} V, {temp_c:g} C"
            by_corner.setdefault(label, []).extend(read_rd_points(log))
    for label, points in sorted(by_corner.items()):
        points.sort()
        axis.plot([1e3 * swing for swing, _ in points], [rd for _, rd in points], "o",
                  markersize=3, label=label)
    for rm in (10, 50):
        axis.axhline(-rm, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("Swing at XI (mV peak)")
    axis.set_ylabel("Rd (ohm)")
    axis.set_title("Rd against swing, negres at 0 mV, dipole at both VCTRL ends")
    axis.legend(fontsize=8)
    save(fig, out / "ducaro_rd_swing.png")


def plot_codes(folders, out):
    codes = {}
    for folder in folders:
        for log in run_logs(folder):
            codes.update(read_codes(log))
    order = sorted(codes)
    fig, load_axis = plt.subplots(figsize=SIZE_INCH)
    load_axis.plot(order, [codes[code]["load_mid"] for code in order], "o-", markersize=3,
                   label="running load at Rd -50 ohm")
    load_axis.set_xlabel("Load code")
    load_axis.set_ylabel("Running load besides C0 (pF)")
    pull_axis = load_axis.twinx()
    pull_axis.plot(order, [pulling_ppm(codes[code]["load_mid"]) for code in order], "s--",
                   color="tab:red", markersize=3, label="pulling")
    pull_axis.set_ylabel("Pulling above series resonance (ppm)")
    load_axis.set_title("Running load and frequency against code, tt")
    lines = load_axis.get_lines() + pull_axis.get_lines()
    load_axis.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="upper center")
    save(fig, out / "ducaro_codes.png")


def plot_supply(folders, out):
    points = []
    for folder in folders:
        for log in run_logs(folder):
            points.append((corner_of(log)[1], read_frequency(log)))
    points.sort()
    fig, axis = plt.subplots(figsize=SIZE_INCH)
    axis.plot([vdd for vdd, _ in points], [ppm for _, ppm in points], "o-")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("Frequency offset (ppm)")
    axis.set_title("Frequency against supply, xo at tt, code 16, Rm 50 ohm")
    save(fig, out / "ducaro_supply.png")


def plot_noise(folders, out):
    offsets = [10 ** (2 + step / 10) for step in range(51)]
    fig, axis = plt.subplots(figsize=SIZE_INCH)
    for folder in folders:
        for log in run_logs(folder):
            process, vdd, temp_c = corner_of(log)
            found = read_noise(log)
            _, factor, power, q_loaded, frequency = noise.floor_estimate(found, temp_c)
            temp_k = temp_c + 273.15
            curve = [noise.leeson_dbc(offset, frequency, q_loaded, factor, power, temp_k)
                     for offset in offsets]
            axis.semilogx(offsets, curve, label=f"{process}, {vdd:g} V, {temp_c:g} C")
    axis.axvline(noise.OFFSET_HZ, color="grey", linewidth=0.8, linestyle="--")
    axis.axhline(-145, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("Offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Leeson estimate from .noise, no flicker corner")
    axis.legend(fontsize=8)
    save(fig, out / "ducaro_phase_noise.png")


def plot_load(folders, out):
    fig, (load_axis, pull_axis) = plt.subplots(1, 2, figsize=SIZE_INCH)
    for fit in model_fits(folders):
        pulling = fit["pulling_ppm"]["50.0"]
        load = [1e12 * (C1_F / (2e-6 * ppm) - C0_F) for ppm in pulling]
        load_axis.plot(range(len(load)), load, label=fit["corner"])
        pull_axis.plot(range(len(pulling)), pulling)
    for axis in (load_axis, pull_axis):
        axis.set_xlabel("Load code")
    load_axis.set_ylabel("Running load besides C0 (pF)")
    pull_axis.set_ylabel("Pulling above series resonance (ppm)")
    load_axis.legend(fontsize=7)
    fig.suptitle("Running load and pulling against code, model, Rm 50 ohm", fontsize=10)
    save(fig, out / "ducaro_load_code.png")


def plot_start(folders, out):
    fig, axis = plt.subplots(figsize=SIZE_INCH)
    for fit in model_fits(folders):
        model = large_signal(fit, 16, 50.0)
        kelvin = fit["celsius"] + 273.15
        times, swings, _, _ = ducaro_model.envelope(
            model, model.rm, ducaro_model.thermal_current(kelvin), model.clamp, 2e-3, step=1e-6)
        axis.plot(1e3 * times, 1e3 * swings, label=fit["corner"])
    axis.axhline(450, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("Time from EN (ms)")
    axis.set_ylabel("Swing at XI (mV peak)")
    axis.set_title("Start from rest, model, code 16, Rm 50 ohm")
    axis.legend(fontsize=8)
    save(fig, out / "ducaro_start.png")


def plot_settling(folders, out):
    fits = [fit for fit in model_fits(folders) if fit["corner"] == "ff_hot"]
    if not fits:
        raise RunError("no model fit at ff_hot")
    logs = [log for folder in folders for log in Path(folder).rglob("run.log")
            if SETTLING.search(log.read_text(errors="replace"))]
    if not logs:
        raise RunError("no settling run log")
    model = large_signal(fits[0], 16, 10.0)
    start = balance_of(fits[0], 16, 50.0)
    times, swings, _, _ = ducaro_model.envelope(model, 10.0, SETTLE_SHARE * start["im"], start["vctrl"], 200e-6)
    fig, axis = plt.subplots(figsize=SIZE_INCH)
    axis.plot(1e6 * times, 1e3 * swings, label="model")
    points = read_settling(logs[0])
    axis.plot([t for t, _ in points], [s for _, s in points], "o", markersize=2, label="whole circuit")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Swing at XI (mV peak)")
    axis.set_title("Loop step at ff_hot, code 16, Rm 10 ohm")
    axis.legend(fontsize=8)
    save(fig, out / "ducaro_settling.png")


def plot_rd_model(folders, out):
    fig, axis = plt.subplots(figsize=SIZE_INCH)
    swings = [0.005 * step for step in range(1, 101)]
    for fit in model_fits(folders):
        model = large_signal(fit, 16, 50.0)
        curve = [ducaro_model.large_signal_rd(model, swing, model.vctrl) for swing in swings]
        axis.plot([1e3 * swing for swing in swings], curve, label=f"{fit['corner']}, VCTRL {model.vctrl:.2f} V")
    for rm in (10, 50):
        axis.axhline(-rm, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("Swing at XI (mV peak)")
    axis.set_ylabel("Rd (ohm)")
    axis.set_title("Rd against swing, model, code 16, Rm 50 ohm balance VCTRL", fontsize=10)
    axis.legend(fontsize=8)
    save(fig, out / "ducaro_rd_model.png")


PLOTS = {
    "rd": plot_rd,
    "codes": plot_codes,
    "supply": plot_supply,
    "noise": plot_noise,
    "load": plot_load,
    "rd_model": plot_rd_model,
    "start": plot_start,
    "settling": plot_settling,
}


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    for name in PLOTS:
        parser.add_argument(f"--{name}", nargs="+", default=[], metavar="FOLDER")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    chosen = [(name, getattr(args, name)) for name in PLOTS if getattr(args, name)]
    if not chosen:
        parser.error("give run folders for at least one plot")
    try:
        for name, folders in chosen:
            print(f"plot_datasheet: {name} from {', '.join(folders)}")
            PLOTS[name](folders, out)
    except RunError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
