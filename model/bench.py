import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from measure import ac, noise
from measure.errors import MeasureError
from measure.rawfile import RawFileError, read_plot

from . import characterise, fit, spice
from .fit import FitError
from .spice import ROOT, SimulationError

LED_POLES = {"1p6": 1.6e6, "3": 3e6, "4p4": 4.4e6}
REFERENCE_POLE = "3"
NOISE_AMBIENT = 20e-6
LED_RESISTANCE = 1e3              # the LED pole's resistor in benches/fixture.inc
PARTS = ["xrvpd", "xcvpd1", "xcvpd2", "xcdummy", "xtiep"]


class Corner:
    def __init__(self, folder, header, netlist, vdd, temperature):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = float(vdd)
        self.temperature = float(temperature)

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not set: {', '.join(missing)}")
        return cls(*(os.environ[name] for name in names))

    def values(self, **more):
        return {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT, "VDD": self.vdd, **more}


# CHARACTERISATION
def characterise_corner(corner, log=print):
    folder = corner.folder
    spice.run(spice.write_deck(folder, "core.sp", corner.values()), folder)
    spice.run(spice.write_deck(folder, "tnet.sp", corner.values()), folder)
    operating, core_supply = characterise.core_operating_point(folder)
    output_level = 0.5 * (operating["v(outp)"] + operating["v(outn)"])
    input_level = 0.5 * (operating["v(inp)"] + operating["v(inn)"])
    spice.run(spice.write_deck(folder, "servo.sp", corner.values(VOUT=f"{output_level:.6g}", VIN=f"{input_level:.6g}")), folder)
    parts = spice.parts_subcircuit(ROOT / "cells" / "iritia_channel.spice", PARTS, "channel_parts",
                                   ["avdd", "avss", "vpd", "inp", "inn", "bias_on"])
    spice.run(spice.write_deck(folder, "parts.sp", corner.values(PARTS=parts)), folder)
    spice.run(spice.write_deck(folder, "wake.sp", corner.values()), folder)

    parameters, shunts = characterise.tnet_parameters(folder)
    parameters.update(characterise.ota_parameters(folder, folder, corner.temperature))
    servo, servo_supply, checks = characterise.servo_parameters(folder, corner.temperature)
    parameters.update(servo)
    parameters.update(characterise.parts_parameters(folder))
    parameters["tau_core"] = characterise.wake_time(folder)
    parameters["vcm_ratio"] = output_level / corner.vdd
    # the reference current and its 10 MOhm come from outside the IP
    parameters["idd"] = core_supply + servo_supply
    for name, value in checks.items():
        log(f"check {name} {value:.4g}")
    return parameters, shunts


def model_card(parameters):
    names = sorted(parameters)
    return "\n".join(f"+ {name}={parameters[name]:.6g}" for name in names)


def trimmed_codes(parameters, shunts, poles=LED_POLES):
    return {key: fit.nearest_zero(shunts.at(pole), parameters["rf1"], parameters["rf2"], pole) for key, pole in poles.items()}


def code_lines(code, vdd):
    rt, ct = code
    return [f"alter @vrt0[dc] = {vdd * (rt & 1):g}", f"alter @vrt1[dc] = {vdd * (rt >> 1):g}",
            f"alter @vct0[dc] = {vdd * (ct & 1):g}", f"alter @vct1[dc] = {vdd * (ct >> 1):g}"]


def run_lines(trims, vdd, prefix, poles=LED_POLES):
    """Control lines: the noise at 20 uA and its transimpedance, then the LED drive at every pole."""
    lines = code_lines(trims[REFERENCE_POLE], vdd)
    lines += ["alter @vdata[acmag] = 0", "alter @ipd[acmag] = 1",
              f"alter @iambient[dc] = {NOISE_AMBIENT:g}",
              f"alter @iambient[pwl] = [ 0 {NOISE_AMBIENT:g} 1 {NOISE_AMBIENT:g} ]",
              "noise v(outp, outn) ipd dec 20 10k 10meg 1", "setplot previous",
              f"write {prefix}noise_spectrum.raw onoise_spectrum",
              "save v(outp) v(outn)",
              "ac dec 20 10 10meg", f"write {prefix}noise_zt.raw v(outp) v(outn)",
              "alter @iambient[dc] = 0", "alter @iambient[pwl] = [ 0 0 1 0 ]",
              "alter @ipd[acmag] = 0", "alter @vdata[acmag] = 1"]
    for key, pole in poles.items():
        lines.append(f"alter cled capacitance = {1 / (2 * np.pi * LED_RESISTANCE * pole):.6g}")
        lines += code_lines(trims[key], vdd)
        lines += ["ac dec 50 10k 1g", f"write {prefix}ac_led_{key}.raw v(outp) v(outn)"]
    return "\n".join(lines)


def sequencer_include(netlist):
    # the sequencer comes from the netlist once it is a listed block
    if ".subckt iritia_seq" in Path(netlist).read_text().lower():
        return ""
    return f".include {ROOT}/cells/iritia_seq.spice"


# FIGURES
def low_corner(frequency, response, source="sweep"):
    """The servo's corner: the highest frequency under 100 kHz where the response is 3 dB down."""
    reference = ac.magnitude_at(frequency, response, ac.MID_FREQUENCY, source)
    below = frequency < ac.MID_FREQUENCY
    level = 20 * np.log10(np.abs(response[below]) / reference)
    down = np.nonzero(level <= -ac.DROP_DB)[0]
    if down.size == 0:
        raise MeasureError(f"{source}: response is never {ac.DROP_DB:g} dB down below {ac.MID_FREQUENCY:g} Hz")
    index = down[-1]
    if index + 1 >= level.size:
        raise MeasureError(f"{source}: response is still {ac.DROP_DB:g} dB down next to {ac.MID_FREQUENCY:g} Hz")
    fraction = (-ac.DROP_DB - level[index]) / (level[index + 1] - level[index])
    low, high = np.log(frequency[below][index]), np.log(frequency[below][index + 1])
    return float(np.exp(low + fraction * (high - low)))


def responses(folder, prefix="", poles=LED_POLES):
    """Bandwidth and peaking at every LED pole, and the noise referred to the input."""
    folder = Path(folder)
    results = {}
    for key in poles:
        frequency, response = ac.differential(read_plot(folder / f"{prefix}ac_led_{key}.raw"))
        results[key] = (ac.bandwidth(frequency, response, f"{prefix}ac_led_{key}.raw"),
                        ac.peaking_db(frequency, response, f"{prefix}ac_led_{key}.raw"))
    spectrum = read_plot(folder / f"{prefix}noise_spectrum.raw")
    power = noise.band_power(spectrum.scale, spectrum.vector("onoise_spectrum"), noise.BAND, spectrum.path.name)
    transimpedance = ac.differential(read_plot(folder / f"{prefix}noise_zt.raw"))
    zt = ac.magnitude_at(*transimpedance, ac.MID_FREQUENCY, f"{prefix}noise_zt.raw")
    results["servo"] = low_corner(*transimpedance, f"{prefix}noise_zt.raw")
    return results, float(np.sqrt(power) / zt)


def figures(model, transistor, model_noise, transistor_noise):
    lines = []
    for key in LED_POLES:
        error = 100 * abs(model[key][0] / transistor[key][0] - 1)
        name = "bw_error_pct" if key == REFERENCE_POLE else f"bw_error_{key}_pct"
        lines.append(f"{name} = {error:.4g}")
    lines.append(f"bw_mhz = {model[REFERENCE_POLE][0] / 1e6:.4g}")
    lines.append(f"bw_transistor_mhz = {transistor[REFERENCE_POLE][0] / 1e6:.4g}")
    lines.append(f"peaking_db = {model[REFERENCE_POLE][1]:.4g}")
    lines.append(f"in_rms_na = {model_noise * 1e9:.4g}")
    lines.append(f"in_rms_transistor_na = {transistor_noise * 1e9:.4g}")
    lines.append(f"noise_error_pct = {100 * abs(model_noise / transistor_noise - 1):.4g}")
    lines.append(f"servo_corner_khz = {model['servo'] / 1e3:.4g}")
    lines.append(f"servo_corner_transistor_khz = {transistor['servo'] / 1e3:.4g}")
    lines.append(f"servo_corner_error_pct = {100 * abs(model['servo'] / transistor['servo'] - 1):.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="characterise the channel's blocks, fit the model and compare it with the transistors")
    parser.parse_args(argv)
    started = time.monotonic()
    try:
        corner = Corner.from_environment()
        parameters, shunts = characterise_corner(corner)
        for name in sorted(parameters):
            print(f"parameter {name} {parameters[name]:.6g}")
        trims = trimmed_codes(parameters, shunts)
        for key, (rt, ct) in trims.items():
            print(f"trim at {LED_POLES[key] / 1e6:g} MHz: rt {rt} ct {ct}")

        spice.run(spice.write_deck(corner.folder, "model.sp", corner.values(
            PARAMETERS=model_card(parameters), OSDI=spice.OSDI, RUNS=run_lines(trims, corner.vdd, "model_"))),
            corner.folder)
        spice.run(spice.write_deck(corner.folder, "channel.sp", corner.values(
            SEQUENCER=sequencer_include(corner.netlist), RUNS=run_lines(trims, corner.vdd, ""))), corner.folder)
        model_results, model_noise = responses(corner.folder, "model_")
        transistor_results, transistor_noise = responses(corner.folder)
    except (SimulationError, FitError, MeasureError, RawFileError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for key, pole in LED_POLES.items():
        print(f"LED pole {pole / 1e6:g} MHz: model {model_results[key][0] / 1e6:.3f} MHz "
              f"({model_results[key][1]:.2f} dB), transistors {transistor_results[key][0] / 1e6:.3f} MHz "
              f"({transistor_results[key][1]:.2f} dB)")
    print("\n".join(figures(model_results, transistor_results, model_noise, transistor_noise)))
    print(f"bench time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
