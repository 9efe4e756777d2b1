"""Leeson phase-noise estimate"""
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
SERIES_HZ = 40e6
RM_OHM = 50
C1_F = 4e-15
C0_F = 2e-12
OFFSET_HZ = 100e3

NUMBER = r"([-+0-9.eE]+)"
READINGS = {
    "im": re.compile(rf"^noise: balance swing \S+ V at Im {NUMBER} A", re.MULTILINE),
    "load_pf": re.compile(rf"^noise: at balance .* a running load of {NUMBER} pF", re.MULTILINE),
    "e_pins": re.compile(rf"^noise: pins noise {NUMBER} V/rtHz at 40 MHz", re.MULTILINE),
}


def running_frequency(series_hz, c1, c0, load):
    """f = fs (1 + C1 / (2 (C0 + CL)))"""
    return series_hz * (1 + c1 / (2 * (c0 + load)))


def quality(frequency, c1, rm):
    """Q = 1 / (2 pi f C1 Rm)"""
    return 1 / (2 * math.pi * frequency * c1 * rm)


def noise_factor(e_pins, rm, temp_k):
    """F = 1 + en^2 / (4 k T Rm), en in series with the motional branch"""
    return 1 + e_pins ** 2 / (4 * BOLTZMANN * temp_k * rm)


def carrier_power(im, rm):
    """Ps = Im^2 Rm / 2"""
    return im ** 2 * rm / 2


def leeson_dbc(offset, frequency, q_loaded, factor, power, temp_k, flicker_corner=0.0):
    """L(fm) = 10 log10[F k T / (2 Ps) (1 + (f0 / (2 QL fm))^2) (1 + fc / fm)]"""
    floor = factor * BOLTZMANN * temp_k / (2 * power)
    resonator = 1 + (frequency / (2 * q_loaded * offset)) ** 2
    flicker = 1 + flicker_corner / offset
    return 10 * math.log10(floor * resonator * flicker)


def readings(text):
    """Read Im, the running load and the pins noise from a noise bench log"""
    found = {}
    for name, pattern in READINGS.items():
        matches = pattern.findall(text)
        if not matches:
            raise ValueError(f"the noise log has no {name} line")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise ValueError(f"the noise log's {name} reading '{matches[-1]}' is not a number")
    return found


def floor_estimate(found, temp_c):
    """Phase-noise floor at 100 kHz offset from the bench readings"""
    temp_k = temp_c + 273.15
    load = found["load_pf"] * 1e-12
    frequency = running_frequency(SERIES_HZ, C1_F, C0_F, load)
    q_loaded = quality(frequency, C1_F, RM_OHM)
    factor = noise_factor(found["e_pins"], RM_OHM, temp_k)
    power = carrier_power(found["im"], RM_OHM)
    level = leeson_dbc(OFFSET_HZ, frequency, q_loaded, factor, power, temp_k)
    return level, factor, power, q_loaded, frequency


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        sys.exit("noise: SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        sys.exit(f"noise: no {log}")
    with open(log, errors="replace") as handle:
        text = handle.read()
    try:
        found = readings(text)
    except ValueError as error:
        sys.exit(f"noise: {error}")
    level, factor, power, q_loaded, frequency = floor_estimate(found, float(temp))
    print(f"noise: Leeson estimate from .noise at {float(temp):g} C, F {factor:.3f}, "
          f"Ps {power * 1e6:.1f} uW at Rm {RM_OHM} ohm, Q {q_loaded:.0f}, "
          f"f {frequency / 1e6:.6f} MHz with {found['load_pf']:.2f} pF, no flicker corner")
    print(f"pn_floor_dbc = {level:.2f}")


if __name__ == "__main__":
    main()
