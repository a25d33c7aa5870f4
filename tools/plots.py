#!/usr/bin/env python3
"""Draw the equalized AC response and the eye diagram of one signoff run."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ac, eye, prbs  # noqa: E402
from measure.rawfile import read_plot  # noqa: E402

SIZE = (6, 3.6)
DPI = 72


def plot_ac(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    top = 6.0
    for name, label in (("ac_led", "LED drive, equalized"), ("ac_ct0", "photodiode, CT code 0")):
        frequency, response = ac.differential(read_plot(run / f"{name}.raw"))
        curve_frequency, curve_db = ac.normalised_db(frequency, response, name)
        axes.semilogx(curve_frequency / 1e6, curve_db, label=label)
        top = max(top, curve_db.max() + 1)
    axes.axhline(-ac.DROP_DB, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("response re 100 kHz (dB)")
    axes.set_ylim(-12, top)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "ac_response.png", dpi=DPI)
    plt.close(figure)


def plot_eye(run, out):
    raw = read_plot(run / "eye.raw")
    time = raw.scale
    signal = raw.vector("v(outp)") - raw.vector("v(outn)")
    bit_time = 1 / prbs.BIT_RATE
    result = eye.measure(time, signal, prbs.prbs7(), bit_time)

    # two bits per trace, centred on the sampling instant
    figure, axes = plt.subplots(figsize=SIZE)
    offsets = np.linspace(-1, 1, 129)
    for bit in range(eye.FIRST_BIT, eye.LAST_BIT + 1):
        centre = bit + result.latency + result.phase
        moments = (centre + offsets) * bit_time
        if moments[-1] > time[-1]:
            break
        axes.plot(offsets, np.interp(moments, time, signal) * 1e3, color="tab:blue", linewidth=0.4, alpha=0.3)
    axes.axvline(0, color="tab:red", linewidth=1)
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(f"eye opening {result.opening_pct:.1f} %, {result.errors} bit errors", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "eye.png", dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ac_run", type=Path, help="run folder of the ac bench")
    parser.add_argument("eye_run", type=Path, help="run folder of the eye bench")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    plot_ac(args.ac_run, args.out)
    plot_eye(args.eye_run, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
