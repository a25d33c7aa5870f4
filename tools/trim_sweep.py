#!/usr/bin/env python3
"""Trim sweep of the channel model over LED poles of 1.6 to 4.4 MHz, recorded in doc/trim_sweep.md."""
import argparse
import datetime
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ac, eye  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.prbs import BIT_RATE, PERIOD, PERIODS, prbs7  # noqa: E402
from measure.rawfile import RawFileError, read_plot  # noqa: E402
from model import bench, corners, eyes, spice  # noqa: E402
from model.fit import FitError  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CORNER = "tt"
POLES = np.round(np.arange(1.6e6, 4.4e6 + 1, 0.2e6), -3)
CHECKED_POLES = (1.6e6, 4.4e6)
PEAKING_LIMIT = 1.5
AMBIENT = 20e-6
ALL_CODES = [(rt, ct) for ct in range(4) for rt in range(4)]
LED_RESISTANCE = bench.LED_RESISTANCE


def key(pole):
    return f"{pole / 1e6:.1f}".replace(".", "p")


def name(pole, code):
    return f"{key(pole)}_r{code[0]}c{code[1]}"


def led_line(pole):
    return f"alter cled capacitance = {1 / (2 * np.pi * LED_RESISTANCE * pole):.6g}"


def ambient_lines(current):
    return [f"alter @iambient[dc] = {current:g}", f"alter @iambient[pwl] = [ 0 {current:g} 1 {current:g} ]"]


def ac_lines(poles, codes_of, vdd):
    lines = ambient_lines(0)
    for pole in poles:
        lines.append(led_line(pole))
        for code in codes_of(pole):
            lines += bench.code_lines(code, vdd)
            lines += ["ac dec 50 10k 1g", f"write ac_{name(pole, code)}.raw v(outp) v(outn)"]
    return lines


def eye_lines(runs, vdd):
    lines = ambient_lines(AMBIENT)
    for pole, code in runs:
        lines.append(led_line(pole))
        lines += bench.code_lines(code, vdd)
        lines += ["tran 0.1n 13.8u 0 0.2n", f"write eye_{name(pole, code)}.raw v(outp) v(outn)"]
    return lines


def widest(results, limit=PEAKING_LIMIT):
    """The code with the widest bandwidth whose peaking stays under limit; results maps code to (bw, peaking)."""
    allowed = [(bandwidth, code) for code, (bandwidth, peaking) in results.items() if peaking < limit]
    if not allowed:
        raise MeasureError(f"no code keeps its peaking under {limit:g} dB")
    return max(allowed)[1]


def response(folder, stem):
    frequency, value = ac.differential(read_plot(Path(folder) / f"{stem}.raw"))
    return ac.bandwidth(frequency, value, stem), ac.peaking_db(frequency, value, stem)


def opening(folder, stem):
    plot = read_plot(Path(folder) / f"{stem}.raw")
    result = eye.measure(plot.scale, plot.vector("v(outp)") - plot.vector("v(outn)"), prbs7(), 1 / BIT_RATE)
    return result.opening_pct, result.errors


def data_include(folder):
    path = Path(folder) / "data.inc"
    path.write_text(eyes.pwl_source("vdata", "data 0 dc 0 ac 1", eyes.data_points(prbs7(PERIOD * PERIODS)),
                                    f"PRBS7, {PERIODS} periods at {BIT_RATE / 1e6:g} Mb/s, as the eye bench"))
    return path


def sweep(corner, parameters, shunts, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    card = bench.model_card(parameters)
    data = data_include(folder)
    nearest = {pole: bench.fit.nearest_zero(shunts.at(pole), parameters["rf1"], parameters["rf2"], pole) for pole in POLES}

    runs = ac_lines(POLES, lambda pole: ALL_CODES, corner.vdd)
    spice.run(spice.write_deck(folder, "sweep_ac.sp", corner.values(
        DATA=data, PARAMETERS=card, OSDI=spice.OSDI, RUNS="\n".join(runs)), template="sweep.sp"), folder)
    rows = []
    for pole in POLES:
        results = {code: response(folder, f"ac_{name(pole, code)}") for code in ALL_CODES}
        rows.append({"pole": pole, "nearest": nearest[pole], "widest": widest(results), "results": results})

    chosen = [(row["pole"], row[kind]) for row in rows for kind in ("nearest", "widest")]
    chosen = list(dict.fromkeys(chosen))
    spice.run(spice.write_deck(folder, "sweep_eye.sp", corner.values(
        DATA=data, PARAMETERS=card, OSDI=spice.OSDI, RUNS="\n".join(eye_lines(chosen, corner.vdd))),
        template="sweep.sp"), folder)
    for row in rows:
        row["eyes"] = {kind: opening(folder, f"eye_{name(row['pole'], row[kind])}") for kind in ("nearest", "widest")}
    return rows


def transistor_check(corner, rows, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = data_include(folder)
    checked = {row["pole"]: row for row in rows if any(np.isclose(row["pole"], pole) for pole in CHECKED_POLES)}
    codes_of = {pole: list(dict.fromkeys([row["nearest"], row["widest"]])) for pole, row in checked.items()}
    runs = ac_lines(checked, lambda pole: codes_of[pole], corner.vdd)
    runs += eye_lines([(pole, code) for pole in checked for code in codes_of[pole]], corner.vdd)
    spice.run(spice.write_deck(folder, "sweep_channel.sp", corner.values(
        DATA=data, SEQUENCER=bench.sequencer_include(corner.netlist), RUNS="\n".join(runs))), folder)
    found = {}
    for pole in checked:
        for code in codes_of[pole]:
            found[(pole, code)] = response(folder, f"ac_{name(pole, code)}") + opening(folder, f"eye_{name(pole, code)}")
    return found


def plot(path, rows, transistors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    poles = np.array([row["pole"] for row in rows]) / 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    for kind, marker in (("nearest", "o"), ("widest", "s")):
        upper.plot(poles, [row["results"][row[kind]][0] / 1e6 for row in rows], marker=marker, label=f"model, {kind} code")
        lower.plot(poles, [row["eyes"][kind][0] for row in rows], marker=marker, label=f"model, {kind} code")
    for (pole, code), (bandwidth, _, opened, _) in transistors.items():
        upper.plot(pole / 1e6, bandwidth / 1e6, "kx")
        lower.plot(pole / 1e6, opened, "kx")
    upper.plot([], [], "kx", label="transistors")
    upper.axhline(7, color="grey", linewidth=0.5)
    lower.axhline(50, color="grey", linewidth=0.5)
    upper.set_ylabel("bandwidth (MHz)")
    lower.set_ylabel("eye opening (%)")
    lower.set_xlabel("LED pole (MHz)")
    upper.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table(rows, transistors):
    lines = ["| LED pole | nearest-zero code | bandwidth | peaking | eye | widest code under 1.5 dB | bandwidth | peaking | eye |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = [f"{row['pole'] / 1e6:.1f} MHz"]
        for kind in ("nearest", "widest"):
            code = row[kind]
            bandwidth, peaking = row["results"][code]
            opened, errors = row["eyes"][kind]
            cells += [f"rt {code[0]} ct {code[1]}", f"{bandwidth / 1e6:.2f} MHz", f"{peaking:.2f} dB",
                      f"{opened:.1f}%" + ("" if errors == 0 else f" ({errors} errors)")]
        lines.append("| " + " | ".join(cells) + " |")
    check = ["| LED pole | code | model bandwidth | transistor bandwidth | model peaking | transistor peaking | model eye | transistor eye |",
             "|---|---|---|---|---|---|---|---|"]
    for (pole, code), (bandwidth, peaking, opened, errors) in transistors.items():
        row = next(row for row in rows if np.isclose(row["pole"], pole))
        kind = "nearest" if code == row["nearest"] else "widest"
        model_bandwidth, model_peaking = row["results"][code]
        check.append(f"| {pole / 1e6:.1f} MHz | rt {code[0]} ct {code[1]} ({kind}) | {model_bandwidth / 1e6:.2f} MHz "
                     f"| {bandwidth / 1e6:.2f} MHz | {model_peaking:.2f} dB | {peaking:.2f} dB "
                     f"| {row['eyes'][kind][0]:.1f}% | {opened:.1f}%" + ("" if errors == 0 else f" ({errors} errors)") + " |")
    return "\n".join(lines), "\n".join(check)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "trim_sweep"), help="work folder")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "trim_sweep.md"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "trim_sweep.png"))
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    started = datetime.datetime.now(datetime.timezone.utc)
    try:
        corner, _ = corners.prepare(CORNER, out)
        parameters, shunts = bench.characterise_corner(corner, log=lambda line: None)
        rows = sweep(corner, parameters, shunts, out / "model")
        transistors = transistor_check(corner, rows, out / "transistors")
    except (SimulationError, FitError, MeasureError, RawFileError, OSError) as error:
        print(f"trim sweep: {error}", file=sys.stderr)
        Path(args.doc).write_text(failed_document(error, started))
        return 1
    plot(args.plot, rows, transistors)
    sweep_table, check_table = table(rows, transistors)
    Path(args.doc).write_text(document(sweep_table, check_table, started))
    print(sweep_table)
    print(check_table)
    return 0


def failed_document(error, started):
    return f"""# Trim sweep on the model

The last run of `make trim-sweep`, on {started:%Y-%m-%d at %H:%M UTC}, failed: {str(error).splitlines()[0]}
"""


def document(sweep_table, check_table, started):
    return f"""# Trim sweep on the model

The sweep runs the channel model at the typical corner over LED poles from 1.6 to 4.4 MHz in steps of 0.2 MHz. At each pole it takes two codes: the one whose zero is nearest the pole, by the rule of `benches/trim.inc` applied to the characterised RT and CT of each code, and the one of all sixteen codes with the widest bandwidth while its peaking stays under {PEAKING_LIMIT:g} dB. The model's parameters come from the model bench's characterisation of the extracted core, the bias and the servo at the typical corner. The tables were made by `make trim-sweep` on {started:%Y-%m-%d at %H:%M UTC}.

Bandwidth and peaking are those of the ac bench (LED drive to the differential output, no ambient light, against the 100 kHz value). The eye is that of the eye bench: 28 Mb/s PRBS7 of 86.4 nApp over 20 uA of ambient light, no noise, the worst inner opening over two periods after one of settling.

{sweep_table}

## Transistor check

The transistor channel, with the extracted core, at the two ends of the sweep and the same codes.

{check_table}

![Bandwidth and eye over the LED pole](plots/trim_sweep.png)
"""


if __name__ == "__main__":
    sys.exit(main())
