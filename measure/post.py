import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ac, eye, loops, noise, offset, prbs, settle, wake
from .errors import MeasureError
from .rawfile import RawFileError, read_plot

LOOP_KINDS = ("diff", "cm", "servo")
CONTRIBUTORS = 5
BUDGET_DEVICES = 8


def figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {value:.6g}"


def post_ac(folder):
    lines = []
    pd = ac.differential(read_plot(folder / "ac_pd.raw"))
    led = ac.differential(read_plot(folder / "ac_led.raw"))
    ct0 = ac.differential(read_plot(folder / "ac_ct0.raw"))
    zt = ac.magnitude_at(*pd, ac.MID_FREQUENCY, "ac_pd.raw")
    lines.append(figure("zt_mid_dbohm", 20 * np.log10(zt)))
    lines.append(figure("bw_mhz", ac.bandwidth(*led, "ac_led.raw") / 1e6))
    lines.append(figure("peaking_db", ac.peaking_db(*led, "ac_led.raw")))
    lines.append(figure("ct0_peaking_db", ac.peaking_db(*ct0, "ac_ct0.raw")))
    return lines


def post_noise(folder):
    lines = []
    spectrum = read_plot(folder / "noise_spectrum.raw")
    total = read_plot(folder / "noise_total.raw")
    zt_plot = read_plot(folder / "noise_zt.raw")
    zt_frequency, zt_response = ac.differential(zt_plot)
    zt = ac.magnitude_at(zt_frequency, zt_response, ac.MID_FREQUENCY, "noise_zt.raw")
    cells = noise.read_cells(folder / "cells.spice")

    output = noise.band_power(spectrum.scale, spectrum.vector("onoise_spectrum"), noise.BAND, spectrum.path.name)
    lines.append(figure("in_rms_na", np.sqrt(output) / zt * 1e9))
    inoise_total = total.vector("inoise_total")
    if inoise_total.size != 1:
        raise MeasureError(f"noise_total.raw: inoise_total has {inoise_total.size} values, expected one")
    lines.append(figure("in_ngspice_na", float(inoise_total[0]) * 1e9))

    # BANDS
    bands = noise.BANDS
    band_totals = [noise.band_power(spectrum.scale, spectrum.vector("onoise_spectrum"), band, spectrum.path.name)
                   for band in bands]
    for name, power in zip(("in_low_na", "in_high_na"), band_totals):
        lines.append(figure(name, np.sqrt(power) / zt * 1e9))
    ambient = np.real(zt_plot.vector("ambient_a"))
    if ambient.size == 0 or not np.all(ambient == ambient[0]) or not ambient[0] > 0:
        raise MeasureError("noise_zt.raw: ambient_a is not one positive current")
    shot = [noise.shot_power(zt_frequency, zt_response, ambient[0], band) for band in (*bands, noise.BAND)]
    lines.append(figure("shot_rms_na", np.sqrt(shot[-1]) / zt * 1e9))

    # BUDGET
    blocks, devices = noise.budget(spectrum, cells, bands)
    summed = sum(blocks.values())
    for band, part, whole in zip(bands, summed, band_totals):
        if abs(part - whole) > 0.01 * whole:
            raise MeasureError(f"{spectrum.path.name}: contributors sum to {part:.4g} V^2 over "
                               f"{band[0]:g} to {band[1]:g} Hz against a total of {whole:.4g}")

    def nanoamps(power):
        return np.sqrt(power) / zt * 1e9

    heading = "  ".join(f"{band_name(band):>16}" for band in bands)
    lines.append("noise budget by block, input-referred nA rms:")
    lines.append(f"  {heading}  {'whole band':>10}  block")
    for block, powers in blocks.items():
        row = "  ".join(f"{nanoamps(power):16.3f}" for power in powers)
        lines.append(f"  {row}  {nanoamps(powers.sum()):10.3f}  {block}")
    row = "  ".join(f"{nanoamps(power):16.3f}" for power in summed)
    lines.append(f"  {row}  {nanoamps(summed.sum()):10.3f}  all devices")
    row = "  ".join(f"{nanoamps(power):16.3f}" for power in shot[:-1])
    lines.append(f"  {row}  {nanoamps(shot[-1]):10.3f}  shot noise of {ambient[0] * 1e6:g} uA ambient, not in the sum")

    for index, band in enumerate(bands):
        lines.append(f"largest noise contributors, input-referred over {band_name(band)}:")
        ranking = sorted(devices, key=lambda item: item[1][3][index], reverse=True)
        for key, entry in ranking[:BUDGET_DEVICES]:
            lines.append(f"  {nanoamps(entry[3][index]):8.3f} nA  {entry[0]:<36} {noise.device_label(key, entry)}")

    ranking = noise.contributors(spectrum)
    low, high = noise.BAND
    lines.append(f"largest noise contributors, input-referred over {low / 1e3:g} kHz to {high / 1e6:g} MHz:")
    for name, power in ranking[:CONTRIBUTORS]:
        lines.append(f"  {np.sqrt(power) / zt * 1e9:8.3f} nA  {name}")
    return lines


def band_name(band):
    low, high = band
    if high < 1e6:
        return f"{low / 1e3:g} to {high / 1e3:g} kHz"
    if low < 1e6:
        return f"{low / 1e3:g} kHz to {high / 1e6:g} MHz"
    return f"{low / 1e6:g} to {high / 1e6:g} MHz"


def post_eye(folder):
    lines = []
    plot = read_plot(folder / "eye.raw")
    time = plot.scale
    signal = plot.vector("v(outp)") - plot.vector("v(outn)")
    bit_time = 1 / prbs.BIT_RATE
    result = eye.measure(time, signal, prbs.prbs7(), bit_time)
    lines.append(figure("v_open_pct", result.opening_pct))
    lines.append(figure("bit_errors", result.errors))
    delay = (result.latency + result.phase) * bit_time
    lines.append(f"sampling phase {result.phase:.3f} UI, latency {result.latency} bits, "
                 f"{delay * 1e9:.1f} ns after the bit start")
    return lines


def post_offset(folder):
    plot = read_plot(folder / "offset.raw")
    final = {name: float(plot.vector(name)[-1]) for name in ("v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(avdd)")}
    wrong = offset.state_errors(final["v(inp)"], final["v(inn)"], final["v(avdd)"])
    if wrong:
        # the output offset of a wrong state means nothing; the run fails the row
        # with the inputs' distance from the working state instead
        error = offset.state_error_mv(final["v(inp)"], final["v(inn)"], final["v(avdd)"])
        return ["offset.raw: the channel ended in a wrong state, " + "; ".join(wrong) + "; the figure below is "
                "the inputs' distance from the working state, not an offset",
                figure("vod_abs_mv", error)]
    return [figure("vod_abs_mv", abs(final["v(outp)"] - final["v(outn)"]) * 1e3)]


def post_startup(folder, step_start_us):
    lines = []
    if step_start_us is None:
        raise MeasureError("startup needs --step-start-us")
    op = read_plot(folder / "startup_op.raw")
    outp = op.vector("v(outp)")
    outn = op.vector("v(outn)")
    if outp.size != 1 or outn.size != 1:
        raise MeasureError("startup_op.raw: expected an operating point with one value per vector")
    final_diff = float(outp[0] - outn[0])
    final_cm = float(0.5 * (outp[0] + outn[0]))

    ramp = read_plot(folder / "startup.raw")
    settled = settle.settle_time(ramp.scale, ramp.vector("v(outp)"), ramp.vector("v(outn)"), final_diff, final_cm)
    if settled is None:
        raise MeasureError("startup.raw ends outside the 1 mV differential or 10 mV common-mode band of the operating point")

    step = read_plot(folder / "step.raw")
    start = step_start_us * 1e-6
    stepped = settle.settle_time(step.scale, step.vector("v(outp)"), step.vector("v(outn)"), final_diff, final_cm, start)
    lines.append(figure("settle_us", settled * 1e6))
    if stepped is None:
        lines.append("the ambient step did not settle within the bands before the end of step.raw")
    else:
        if stepped == start:
            lines.append("the output stayed inside both bands through the ambient step")
        lines.append(figure("step_us", (stepped - start) * 1e6))
    return lines


def post_loops(folder):
    lines = []
    codes = {}
    worst = {}
    for kind in LOOP_KINDS:
        files = sorted(folder.glob(f"loop_{kind}_*.raw"))
        if not files:
            raise MeasureError(f"no loop_{kind}_*.raw files in {folder}")
        codes[kind] = {re.sub(f"^loop_{kind}_", "", path.stem) for path in files}

        results = []
        for path in files:
            plot = read_plot(path)
            results.append((path.stem, loops.crossings(plot.scale, plot.vector("tloop"), path.name)))
        margins = [(min(margin for _, margin in found), name) for name, found in results]
        worst[kind] = min(margins, key=lambda item: item[0])
        lines.append(figure(f"pm_{kind}_deg", worst[kind][0]))
        if kind == "servo":
            frequencies = [frequency for _, found in results for frequency, _ in found]
            lines.append(figure("servo_fc_min_khz", min(frequencies) / 1e3))
            lines.append(figure("servo_fc_max_khz", max(frequencies) / 1e3))

    reference = codes[LOOP_KINDS[0]]
    for kind in LOOP_KINDS[1:]:
        if codes[kind] != reference:
            missing = sorted(reference.symmetric_difference(codes[kind]))
            raise MeasureError(f"loop files of {LOOP_KINDS[0]} and {kind} differ in codes: {', '.join(missing)}")
    lines.append(f"worst codes over {len(reference)} files each: "
                 + ", ".join(f"{kind} {name} ({margin:.1f} deg)" for kind, (margin, name) in worst.items()))
    return lines


def post_wake(folder):
    lines = []
    run = read_plot(folder / "wake.raw")
    time = run.scale
    vod = run.vector("v(outp)") - run.vector("v(outn)")
    ready = run.vector("v(ready)")
    threshold = 0.5 * float(np.max(run.vector("v(dvdd)")))
    pd_rises = wake.edges(time, run.vector("v(pd)"), threshold, rising=True)
    pd_falls = wake.edges(time, run.vector("v(pd)"), threshold, rising=False)
    resets = wake.edges(time, run.vector("v(rst_n)"), threshold, rising=True)

    # ONE WAKE-UP A RUN
    # after the reset release, or after the one power-down pulse that follows it
    if resets.size == 1 and pd_rises.size == 0 and pd_falls.size == 0:
        start = resets[0]
    elif resets.size == 1 and pd_rises.size == 1 and pd_falls.size == 1 and resets[0] < pd_rises[0] < pd_falls[0]:
        start = pd_falls[0]
    else:
        raise MeasureError(
            f"wake.raw: expected one reset release, then at most one power-down pulse, found {resets.size} "
            f"releases, {pd_rises.size} pd rises and {pd_falls.size} pd falls"
        )
    result = wake.wake(time, vod, ready, start, time[-1], threshold)
    lines.append(figure("wake_us", result["wake"] * 1e6))
    lines.append(figure("ready_us", result["ready"] * 1e6))
    lines.append(figure("settled_us", result["settled"] * 1e6))
    lines.append(figure("ready_early", int(result["early"])))

    # POWER-DOWN CURRENT
    # the later half of the power-down interval
    if pd_rises.size:
        middle = 0.5 * (pd_rises[0] + pd_falls[0])
        idd = -wake.mean_between(time, run.vector("i(vsupply)"), middle, pd_falls[0])
        idd_digital = -wake.mean_between(time, run.vector("i(vdsupply)"), middle, pd_falls[0])
        lines.append(figure("idd_pd_ua", idd * 1e6))
        lines.append(figure("idd_pd_dvdd_ua", idd_digital * 1e6))
    return lines


BENCHES = {"ac": post_ac, "noise": post_noise, "eye": post_eye, "offset": post_offset, "loops": post_loops,
           "wake": post_wake}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post", description="figures of one signoff bench")
    parser.add_argument("bench", choices=["ac", "noise", "eye", "offset", "startup", "loops", "wake"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--step-start-us", type=float)
    args = parser.parse_args(argv)
    if not args.dir:
        print(f"post {args.bench}: no run folder, set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    folder = Path(args.dir)

    # nothing is printed unless every figure of the bench was computed
    try:
        if args.bench == "startup":
            lines = post_startup(folder, args.step_start_us)
        else:
            lines = BENCHES[args.bench](folder)
    except (MeasureError, RawFileError, OSError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
