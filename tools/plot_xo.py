"""Plot XI, XO and CLK from the xo bench's wave file."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6 or len(data) < 10:
        raise SystemExit(f"{path}: expected time and value columns for XI, XO and CLK")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main(wave, png):
    time, xi, xo, clk = load(wave)
    time_ns = (time - time[0]) * 1e9
    fig, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(time_ns, xi, label="XI")
    axes[0].plot(time_ns, xo, label="XO")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].plot(time_ns, clk, color="k", label="CLK")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("ns after 9.95 us")
    axes[1].legend(loc="upper right")
    fig.suptitle("Whole circuit on the crystal, tt, Rm 50 ohm, code 16")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_xo.py WAVE PNG")
    main(sys.argv[1], sys.argv[2])
