"""Parallel MOS fingers of an extracted netlist as one device"""
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    groups = {}
    order = []
    out = []

    # Group fingers by model, gate, bulk, the pair of diffusion nets, l and w
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MOS:
            name, drain, gate, source, bulk, model = words[:6]
            params = dict(word.split("=", 1) for word in words[6:])
            first, second = sorted((drain, source))
            key = (model, gate, bulk, first, second, params["l"], params["w"])
            if key not in groups:
                groups[key] = {"count": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
                order.append(key)
            group = groups[key]
            fingers = int(params.get("ng", "1"))
            group["count"] += fingers
            near, far = ("ad", "pd"), ("as", "ps")
            if drain != first:
                near, far = far, near
            group["ad"] += value(params.get(near[0], "0"))
            group["pd"] += value(params.get(near[1], "0"))
            group["as"] += value(params.get(far[0], "0"))
            group["ps"] += value(params.get(far[1], "0"))
            continue
        out.append(line)

    # Write each group as one device before the .ends
    devices = []
    for index, key in enumerate(order):
        model, gate, bulk, first, second, length, width = key
        group = groups[key]
        total = value(width) * group["count"]
        devices.append(
            f"XM{index} {first} {gate} {second} {bulk} {model} w={total:.6g} l={length} "
            f"ng={group['count']} ad={group['ad']:.6g} pd={group['pd']:.6g} "
            f"as={group['as']:.6g} ps={group['ps']:.6g} pre_layout=0")
    ends = max(i for i, line in enumerate(out) if line.strip().lower().startswith(".ends"))
    count = sum(group["count"] for group in groups.values())
    return out[:ends] + devices + out[ends:], count, len(devices)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    with open(sys.argv[1]) as handle:
        lines = handle.read().splitlines()
    merged, fingers, devices = merge(lines)
    if fingers == 0:
        sys.exit(f"merge_fingers: no MOS device in {sys.argv[1]}")
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} fingers as {devices} devices in {sys.argv[2]}")
