#!/usr/bin/env python3
"""PRBS15 eyes of the channel model at the sign-off corners, recorded in doc/prbs15.md."""
import argparse
import concurrent.futures
import datetime
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.prbs import BIT_RATE  # noqa: E402
from measure.rawfile import RawFileError, read_plot  # noqa: E402
from model import bench, corners, eyes, spice  # noqa: E402
from model.fit import CHARGE, FitError  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CORNERS = ("tt", "slow", "fast")
AMPLITUDE = 86.4e-9
SETTLE_BITS = 600
MARGIN_BITS = 8
NOISE_STEP = 5e-9
TIME_STEP = 2.5e-9
SEED = 15
NOISE_LOW = 1e3
NOISE_HIGH = 100e6
# the specification's noise band, and the whole band that the output carries
BANDS = {"spec": (10e3, 10e6), "whole": (NOISE_LOW, NOISE_HIGH)}
EYE_TRACES = 400


def noise_lines(code, vdd):
    return "\n".join(bench.code_lines(code, vdd) + [
        "alter @vdata[acmag] = 0", "alter @ipd[acmag] = 1",
        f"alter @iambient[dc] = {bench.NOISE_AMBIENT:g}",
        f"alter @iambient[pwl] = [ 0 {bench.NOISE_AMBIENT:g} 1 {bench.NOISE_AMBIENT:g} ]",
        f"noise v(outp, outn) ipd dec 20 {NOISE_LOW:g} {NOISE_HIGH:g} 1", "setplot previous",
        "write eye_noise.raw inoise_spectrum onoise_spectrum"])


def photodiode_shot_density(ambient=bench.NOISE_AMBIENT):
    """Shot noise of the ambient photocurrent, A^2/Hz; it enters beside the signal current."""
    return 2 * CHARGE * ambient


def model_eyes(corner, parameters, code, fled, folder, bands=BANDS, seed=SEED, bits=None, settle=SETTLE_BITS):
    """Model transients of one pattern at one code, clean and with the noise of each band; the eye statistics of each band."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    card = bench.model_card(parameters)

    # the model's own input-referred noise at this code and 20 uA of ambient
    deck = spice.write_deck(folder, "eye_noise.sp", corner.values(
        PARAMETERS=card, OSDI=spice.OSDI, RUNS=noise_lines(code, corner.vdd)), template="model.sp")
    spice.run(deck, folder)
    spectrum = read_plot(folder / "eye_noise.raw")
    density = spectrum.vector("inoise_spectrum") ** 2 + photodiode_shot_density()

    if bits is None:
        pattern = eyes.prbs15()
        bits = np.concatenate([pattern[-settle:], pattern, pattern[:MARGIN_BITS]])
    stop = len(bits) / BIT_RATE
    count = int(np.ceil(stop / NOISE_STEP)) + 2
    (folder / "data.inc").write_text(eyes.pwl_source("vdata", "data 0", eyes.data_points(bits),
                                                     f"{len(bits)} bits at {BIT_RATE / 1e6:g} Mb/s"))

    def transient(label, noise):
        deck = spice.write_deck(folder, f"eye_{label}.sp", corner.values(
            FLED=f"{fled:g}", DATA=folder / "data.inc", PARAMETERS=card, OSDI=spice.OSDI, NOISE=noise,
            CODES="\n".join(bench.code_lines(code, corner.vdd)), STEP=f"{TIME_STEP:g}", STOP=f"{stop:g}",
            RAW=f"eye_{label}.raw"), template="eye.sp")
        spice.run(deck, folder)
        plot = read_plot(folder / f"eye_{label}.raw")
        return plot.scale, plot.vector("v(outp)") - plot.vector("v(outn)")

    clean_time, clean_signal = transient("clean", "vnoise noise_level 0 dc 0")
    results = {}
    traces = {}
    for band, limits in bands.items():
        series = eyes.noise_series(spectrum.scale, density, NOISE_STEP, count, seed, limits)
        series -= series[0]
        # Half a step of offset keeps the noise corners off the data corners: where they
        # coincide ngspice can stall on the shared breakpoint.
        times = np.concatenate(([0.0], (np.arange(1, count) - 0.5) * NOISE_STEP))
        noise = eyes.pwl_source("vnoise", "noise_level 0", list(zip(times, series)),
                                f"seed {seed}, {NOISE_STEP * 1e9:g} ns steps, {limits[0]:g} to {limits[1]:g} Hz")
        time, signal = transient(band, noise)
        clean = np.interp(time, clean_time, clean_signal)
        result = eyes.statistics(time, signal, clean, bits, 1 / BIT_RATE, settle, len(bits) - MARGIN_BITS - 1)
        result["input_rms_na"] = float(np.sqrt(np.mean(series ** 2)) * 1e9)
        result["code"] = code
        results[band] = result
        traces[band] = (time, signal)
    return results, traces


def plot_eye(path, time, signal, result, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bit_time = 1 / BIT_RATE
    start = (SETTLE_BITS + result["latency"] + result["phase"] - 1) * bit_time
    figure, axes = plt.subplots(figsize=(4, 3), dpi=80)
    grid = np.linspace(0, 2 * bit_time, 121)
    for index in range(EYE_TRACES):
        moments = start + index * bit_time + grid
        axes.plot(grid * 1e9, np.interp(moments, time, signal) * 1e3, color="tab:blue", alpha=0.1, linewidth=0.5)
    axes.axvline(bit_time * 1e9, color="black", linewidth=0.5)
    axes.set_xlabel("time (ns), sampling instant at the line")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run_corner(name, out):
    corner, _ = corners.prepare(name, out / name)
    parameters, shunts = bench.characterise_corner(corner, log=lambda line: None)
    code = bench.trimmed_codes(parameters, shunts)[bench.REFERENCE_POLE]
    results, traces = model_eyes(corner, parameters, code, bench.LED_POLES[bench.REFERENCE_POLE], out / name / "eye")
    return results, traces["spec"]


def table(results, failures, names):
    lines = ["| corner | noise band | code (rt, ct) | opening | bit errors | Q | BER from Q | noise sigma | input noise | clean opening | amplitude for 1e-12 |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        if name in failures:
            lines.append(f"| {name} | failed: {failures[name]} | | | | | | | | | |")
            continue
        for band, (low, high) in BANDS.items():
            result = results[name][band]
            lines.append(
                f"| {name} | {low / 1e3:g} kHz to {high / 1e6:g} MHz | {result['code'][0]}, {result['code'][1]} "
                f"| {result['opening_pct']:.1f}% | {result['bit_errors']} | {result['q']:.2f} "
                f"| {eyes.ber_from_q(result['q']):.1e} | {result['noise_sigma'] * 1e3:.3f} mV "
                f"| {result['input_rms_na']:.1f} nA rms | {result['clean_opening_pct']:.1f}% "
                f"| {AMPLITUDE * result['amplitude_factor'] * 1e9:.1f} nApp |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "prbs15"), help="work folder")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "prbs15.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="corners run at once")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    started = datetime.datetime.now(datetime.timezone.utc)

    results = {}
    failures = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {name: pool.submit(run_corner, name, out) for name in args.corners}
        for name, future in futures.items():
            try:
                result, (time, signal) = future.result()
            except (SimulationError, FitError, MeasureError, RawFileError, OSError) as error:
                failures[name] = str(error).splitlines()[0]
                print(f"prbs15 {name}: {error}", file=sys.stderr)
                continue
            results[name] = result
            plot_eye(Path(args.plots) / f"prbs15_{name}.png", time, signal, result["spec"],
                     f"model, {name}, PRBS15, 86.4 nApp, noise 10 kHz to 10 MHz")
            for band in BANDS:
                print(f"prbs15 {name} {band}: opening {result[band]['opening_pct']:.1f}%, "
                      f"{result[band]['bit_errors']} bit errors, Q {result[band]['q']:.2f}")

    stamp = started.strftime("%Y-%m-%d at %H:%M UTC")
    Path(args.doc).write_text(document(results, failures, stamp, args.corners))
    return 1 if failures else 0


def summary(results, names):
    found = [name for name in names if name in results]
    if not found:
        return "No corner ran to the end."
    with_errors = [name for name in found if results[name]["spec"]["bit_errors"] > 0]
    amplitudes = [AMPLITUDE * results[name]["spec"]["amplitude_factor"] * 1e9 for name in found]
    whole = [AMPLITUDE * results[name]["whole"]["amplitude_factor"] * 1e9 for name in found]
    clean = [results[name]["spec"]["clean_opening_pct"] for name in found]
    listed = ", ".join(with_errors[:-1]) + " and " + with_errors[-1] if len(with_errors) > 1 else "".join(with_errors)
    errors = f"the model makes bit errors at {listed}" if with_errors else "the model makes no bit error at any corner"
    return (f"With the specification's noise band {errors}. The channel's sensitivity, the input amplitude for a bit "
            f"error ratio of 1e-12 with the photodiode's shot noise at 20 uA of ambient, is {min(amplitudes):.0f} to "
            f"{max(amplitudes):.0f} nApp over the corners with the noise of the specification's band, and "
            f"{min(whole):.0f} to {max(whole):.0f} nApp with the noise of the whole output band, against the 86.4 nApp of "
            f"the specification. Without noise the eye is {min(clean):.0f} to {max(clean):.0f}% open.")


def document(results, failures, stamp, names):
    plots = "\n\n".join(f"![PRBS15 eye of the model at {name}](plots/prbs15_{name}.png)" for name in names if name in results)
    return f"""# PRBS15 eyes on the model

The channel model runs a 28 Mb/s PRBS15 pattern (x^15 + x^14 + 1, 32767 bits) of 86.4 nApp over 20 uA of ambient light, at the code that the trim picks for the 3 MHz LED pole at each corner. Its parameters come from the model bench's characterisation of the extracted core, the bias and the servo at that corner. Each corner runs with the channel's noise limited to the specification's band, 10 kHz to 10 MHz, and again with the whole band that the output carries, {NOISE_LOW / 1e3:g} kHz to {NOISE_HIGH / 1e6:g} MHz. The table was made by `make prbs15` on {stamp}.

{table(results, failures, names)}

{summary(results, names)} Above 10 MHz the output noise of the boosted loop is larger than inside the specification's band, in the transistors as in the model, so the output sampled without a filter sees about three times the noise that the noise row counts.

## Method

- The pattern follows {SETTLE_BITS} bits of its own end, so the servo has settled, and the eye is taken over one whole period. The opening and the bit errors are those of the eye bench's measurement (`measure/eye.py`): the worst inner opening over the period at the best latency and phase, as a share of the distance between the mean levels. A negative opening means the eye is closed.
- The noise is the model's own input-referred noise from `.noise` at 20 uA of ambient light, referred to the photocurrent, plus the shot noise of that ambient current (2qI, {photodiode_shot_density() ** 0.5 * 1e12:.2f} pA per root hertz), which the noise row leaves out because it belongs to the light. A seeded inverse FFT (seed {SEED}) turns it into a Gaussian current with that density inside the band, which a PWL source of {NOISE_STEP * 1e9:g} ns steps injects beside the photocurrent. The input noise column is its rms value.
- Each corner also runs without noise. The noise sigma is the difference of the noisy and clean runs at the sampling instants.
- Q is the distance of the mean levels over the sum of their standard deviations in the noisy run, and the bit error ratio beside it is erfc(Q / sqrt 2) / 2.
- The amplitude for a bit error ratio of 1e-12 is the input amplitude at which the clean eye's worst-case half opening equals {eyes.q_for_ber():.2f} noise sigmas. It takes the worst pattern of the period for every bit, so it is a little above the amplitude that a Gaussian count of errors would give.

The plots show the eye with the specification's noise band.

{plots}
"""


if __name__ == "__main__":
    sys.exit(main())
