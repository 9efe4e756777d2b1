"""Production trim of the load code."""

import math
import sys

import numpy as np

from model.ducaro_model import CODES, pulling_from_load

# Running load at tt from the model bench, the mean of Rm 10 and 50 ohm:
# 7.10 pF at code 0 and 10.08 pF at code 31
NOMINAL_LOAD = 7.10e-12
NOMINAL_STEP = 0.0962e-12

# Measurements beyond these are refused
ERROR_LIMIT_PPM = 500.0
STEP_RANGE = (0.5, 1.5)

USAGE = "usage: python3 -m model.trim CODE:ERROR_PPM [CODE:ERROR_PPM]"


class TrimError(ValueError):
    pass


# Pulling of the nominal design with its step per code scaled by one factor
def nominal_pulling(code, scale=1.0):
    return pulling_from_load(NOMINAL_LOAD + scale * code * NOMINAL_STEP)


# Read one CODE:ERROR_PPM measurement
def parse_measurement(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise TrimError(f"'{text}' is not CODE:ERROR_PPM")
    try:
        code = int(parts[0])
        error = float(parts[1])
    except ValueError:
        raise TrimError(f"'{text}' is not CODE:ERROR_PPM") from None
    return check_measurement(code, error)


def check_measurement(code, error):
    if not 0 <= code <= 31:
        raise TrimError(f"code {code} is outside 0 to 31")
    if not math.isfinite(error):
        raise TrimError(f"the error at code {code} is not a number")
    if abs(error) > ERROR_LIMIT_PPM:
        raise TrimError(f"the error at code {code}, {error:+.1f} ppm, is beyond {ERROR_LIMIT_PPM:.0f} ppm")
    return code, error


# Step scale whose pulling difference between two codes matches the measured one
def fit_scale(first, second):
    (code_a, error_a), (code_b, error_b) = first, second
    measured = error_b - error_a

    def excess(scale):
        return nominal_pulling(code_b, scale) - nominal_pulling(code_a, scale) - measured

    low, high = STEP_RANGE
    if excess(low) * excess(high) > 0:
        raise TrimError(
            f"the difference of {measured:+.2f} ppm between codes {code_a} and {code_b} "
            f"fits no load step within {low} to {high} of nominal"
        )
    for _ in range(60):
        middle = (low + high) / 2
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# Code whose modelled pulling cancels the measured error
def pick_code(measurements):
    if not measurements:
        raise TrimError("no measurement given")
    if len(measurements) > 2:
        raise TrimError(f"{len(measurements)} measurements given, the procedure takes one or two")
    checked = [check_measurement(code, error) for code, error in measurements]
    scale = 1.0
    if len(checked) == 2:
        if checked[0][0] == checked[1][0]:
            raise TrimError(f"both measurements are at code {checked[0][0]}")
        scale = fit_scale(checked[0], checked[1])
    code_ref, error_ref = checked[0]
    predicted = np.array([error_ref + nominal_pulling(k, scale) - nominal_pulling(code_ref, scale) for k in CODES])
    code = int(np.argmin(np.abs(predicted)))
    return code, float(predicted[code]), scale


# Worst error left after trim over crystal errors spread across the trim range.
# The error measured at code k is x + pulling[k], with x the crystal's own error
# against the target. The offsets take in every point halfway between two
# codes, where the ideal pick leaves half a step.
def worst_residue(pulling, codes=(16, 0), steps=601):
    pulling = np.asarray(pulling)
    halfway = -(pulling[:-1] + pulling[1:]) / 2
    offsets = np.concatenate([np.linspace(-pulling[0], -pulling[-1], steps), halfway])
    worst = (0.0, 0.0, 0)
    for offset in offsets:
        measurements = [(c, offset + pulling[c]) for c in codes]
        code = pick_code(measurements)[0]
        residue = abs(offset + pulling[code])
        if residue > worst[0]:
            worst = (residue, offset, code)
    return worst


def main(argv):
    try:
        if not argv:
            raise TrimError("no measurement given")
        measurements = [parse_measurement(text) for text in argv]
        for code, error in measurements:
            print(f"trim: code {code} measured {error:+.2f} ppm")
        code, predicted, scale = pick_code(measurements)
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        print(USAGE, file=sys.stderr)
        return 2
    if len(measurements) == 2:
        print(f"trim: load step {scale:.4f} of nominal from the two codes")
    print(f"trim: load code {code}, predicted error {predicted:+.2f} ppm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
