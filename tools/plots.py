#!/usr/bin/env python3
"""Draw the typical curves of the datasheet from the run folders of one signoff run."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ac, eye, noise, prbs  # noqa: E402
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


def trimmed_code(run):
    """The RT and CT codes that the trim printed in the run's log."""
    codes = {}
    for line in (run / "run.log").read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("trim_rt_code", "trim_ct_code"):
            codes[words[0]] = int(float(words[1]))
    if len(codes) != 2:
        raise SystemExit(f"{run / 'run.log'}: no trimmed code")
    return codes["trim_rt_code"], codes["trim_ct_code"]


def plot_ac_corners(spec, out, ambient):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        run = spec / "ac" / f"{corner}_iamb_{ambient}"
        frequency, response = ac.differential(read_plot(run / "ac_led.raw"))
        curve_frequency, curve_db = ac.normalised_db(frequency, response, "ac_led")
        rt_code, ct_code = trimmed_code(run)
        axes.semilogx(curve_frequency / 1e6, curve_db, label=f"{corner}, RT {rt_code}, CT {ct_code}")
    axes.axhline(-ac.DROP_DB, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("response re 100 kHz (dB)")
    axes.set_ylim(-12, 4)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "ac_corners.png", dpi=DPI)
    plt.close(figure)


def plot_wake(run, out):
    raw = read_plot(run / "wake.raw")
    time = raw.scale * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True, height_ratios=(2, 1))
    upper.plot(time, (raw.vector("v(outp)") - raw.vector("v(outn)")) * 1e3, linewidth=0.8)
    upper.set_ylim(-20, 20)
    upper.set_ylabel("differential output (mV)")
    upper.grid(True, linewidth=0.3)
    for name, offset in (("v(rst_n)", 4.0), ("v(pd)", 2.0), ("v(ready)", 0.0)):
        lower.plot(time, raw.vector(name) + offset, linewidth=0.8, label=name[2:-1])
    lower.set_yticks([])
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=8, loc="upper right", ncol=3)
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=DPI)
    plt.close(figure)


def plot_noise(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        run = spec / "noise" / corner
        spectrum = read_plot(run / "noise_spectrum.raw")
        zt = ac.magnitude_at(*ac.differential(read_plot(run / "noise_zt.raw")), ac.MID_FREQUENCY, "noise_zt.raw")
        density = np.real(spectrum.vector("onoise_spectrum")) / zt
        axes.loglog(spectrum.scale, density * 1e12, label=corner)
    for edge in noise.BAND:
        axes.axvline(edge, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise over mid-band Zt (pA/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise_density.png", dpi=DPI)
    plt.close(figure)


CORNERS = ("tt", "slow", "fast")
AMBIENT = "2e-05"
# the wake-up after a power-down in which the ambient rose
WAKE_CASE = 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run of signoff/iritia.toml")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    plot_ac(args.spec / "ac" / f"tt_iamb_{AMBIENT}", args.out)
    plot_ac_corners(args.spec, args.out, AMBIENT)
    plot_eye(args.spec / "eye" / "tt", args.out)
    plot_wake(args.spec / "wake" / f"tt_wakecase_{WAKE_CASE}", args.out)
    plot_noise(args.spec, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
