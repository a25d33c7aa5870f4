import numpy as np

from measure.rawfile import read_plot

from . import fit, spice
from .fit import BOLTZMANN, CHARGE, FitError

PEAKING_CODES = [(rt, ct) for ct in (1, 2, 3) for rt in range(4)]

# fitting bands
RESISTIVE_BAND = (10e3, 100e3)
CAPACITIVE_BAND = (1e6, 30e6)
POLE_BAND = (1e6, 300e6)
SHUNT_BAND = (1e6, 10e6)
NOISE_BAND = (10e3, 10e6)
SERVO_BAND = (1e3, 10e3)
GATE_BAND = (1e3, 1e6)
LOAD_BAND = (1e6, 10e6)


def _omega(frequency):
    return 2 * np.pi * frequency


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


# CORE
def core_ports(folder):
    """Half-circuit admittances of the core's three differential ports and its output common mode.

    Ports i (inp, inn), g (gp, gn) and o (outp, outn), each driven differentially by 1 V,
    and the outputs driven together by 1 V with the CMFB opened. y[j][k] is the
    differential current into port j per volt across port k.
    """
    terminals = {"i": ("vminp", "vminn"), "g": ("vmgp", "vmgn"), "o": ("vmoutp", "vmoutn")}
    y = {}
    frequency = None
    for drive in ("i", "g", "o"):
        plot = read_plot(folder / f"core_{drive}.raw")
        if frequency is None:
            frequency = plot.scale
        elif not np.allclose(plot.scale, frequency):
            raise FitError(f"core_{drive}.raw: sweep differs from the other drives")
        for port, (positive, negative) in terminals.items():
            # the sense sources carry the current out of the core
            into_positive = -plot.vector(f"i({positive})")
            into_negative = -plot.vector(f"i({negative})")
            y.setdefault(port, {})[drive] = into_positive - into_negative
    common = read_plot(folder / "core_c.raw")
    if not np.allclose(common.scale, frequency):
        raise FitError("core_c.raw: sweep differs from the other drives")
    y_common = -0.5 * (common.vector("i(vmoutp)") + common.vector("i(vmoutn)"))
    return frequency, y, y_common


def tnet_ports(folder, rt, ct):
    """Short-circuit admittances of the T-network copy at one code, port 1 at its input."""
    drive_in = read_plot(folder / f"tnet_r{rt}_c{ct}_in.raw")
    drive_out = read_plot(folder / f"tnet_r{rt}_c{ct}_out.raw")
    if not np.allclose(drive_in.scale, drive_out.scale):
        raise FitError(f"T-network code rt {rt} ct {ct}: the two drives differ in sweep")
    y11 = -drive_in.vector("i(vtin)")
    y21 = -drive_in.vector("i(vtout)")
    y12 = -drive_out.vector("i(vtin)")
    y22 = -drive_out.vector("i(vtout)")
    return drive_in.scale, (y11, y12, y21, y22)


def tnet_arms(folder, rt, ct):
    """Admittances of both arms and the shunt impedance at J, read from J as benches/trim.inc does.

    The input is driven with the output held, so the shunt current is the difference of
    the currents at both ends, and leads or plates that hang on J count in the shunt.
    """
    plot = read_plot(folder / f"tnet_r{rt}_c{ct}_in.raw")
    junction = plot.vector("v(xtnet.j)")
    into_input = -plot.vector("i(vtin)")
    into_output = -plot.vector("i(vtout)")
    if np.any(np.abs(junction) == 0) or np.any(np.abs(1 - junction) == 0):
        raise FitError(f"T-network code rt {rt} ct {ct}: junction voltage at a rail")
    first = into_input / (1 - junction)
    second = -into_output / junction
    shunt = junction / (into_input + into_output)
    return plot.scale, first, second, shunt


def tnet_parameters(folder):
    """RF1, RF2, their leads, the code-0 lead and RT and CT of every peaking code."""
    arms = {}
    shunts = {}
    for ct in range(4):
        for rt in range(4):
            frequency, first, second, shunt = tnet_arms(folder, rt, ct)
            arms[(rt, ct)] = (first, second)
            shunts[(rt, ct)] = shunt

    low = fit.band(frequency, *RESISTIVE_BAND, "T-network")
    high = fit.band(frequency, *CAPACITIVE_BAND, "T-network")
    peaking = [arms[code] for code in PEAKING_CODES]
    parameters = {
        "rf1": float(np.mean([1 / np.mean(first[low].real) for first, _ in peaking])),
        "rf2": float(np.mean([1 / np.mean(second[low].real) for _, second in peaking])),
        "cf1": float(np.mean([fit.parallel_rc(frequency[high], first[high], "RF1 arm")[1] for first, _ in peaking])),
        "cf2": float(np.mean([fit.parallel_rc(frequency[high], second[high], "RF2 arm")[1] for _, second in peaking])),
    }
    lead = [fit.parallel_rc(frequency[high], arms[(rt, 0)][1][high], "RF2 arm at CT code 0")[1] for rt in range(4)]
    parameters["cl0"] = max(float(np.mean(lead)) - parameters["cf2"], 0.0)

    # with every segment open the shunt is the switches' and plates' capacitance
    open_shunt = np.mean([shunts[(rt, 0)][high] for rt in range(4)], axis=0)
    parameters["cj0"] = float(np.mean(-1 / (_omega(frequency[high]) * open_shunt.imag)))

    middle = fit.band(frequency, *SHUNT_BAND, "T-network")
    for rt, ct in PEAKING_CODES:
        resistance, capacitance = fit.series_rc(frequency[middle], shunts[(rt, ct)][middle], f"shunt rt {rt} ct {ct}")
        parameters[f"rt_{rt}{ct}"] = resistance
        parameters[f"ct_{rt}{ct}"] = capacitance
    return parameters, Shunts(frequency, {code: shunts[code] for code in PEAKING_CODES})


class Shunts:
    """The shunt impedance at J of every peaking code over the sweep."""

    def __init__(self, frequency, impedances):
        self.frequency = np.asarray(frequency, dtype=float)
        self.impedances = impedances

    def at(self, target):
        """RT and CT of every code at one frequency, as benches/trim.inc reads them at the LED pole."""
        if not self.frequency[0] <= target <= self.frequency[-1]:
            raise FitError(f"{target:g} Hz is outside the T-network sweep")
        position = np.log(target)
        codes = {}
        for code, impedance in self.impedances.items():
            real = np.interp(position, np.log(self.frequency), impedance.real)
            imaginary = np.interp(position, np.log(self.frequency), impedance.imag * self.frequency)
            codes[code] = (float(real), float(-1 / (2 * np.pi * imaginary)))
        return codes


def ota_parameters(core_folder, tnet_folder, temperature_c):
    frequency, y, y_common = core_ports(core_folder)
    tnet_frequency, (a11, a12, a21, a22) = tnet_ports(tnet_folder, 0, 0)
    if not np.allclose(tnet_frequency, frequency):
        raise FitError("the core and T-network sweeps differ")

    # The T-network joins port i to the opposite output, so in the half circuit its
    # transfer terms change sign. Joining i and g, as iritia_rx does, and taking the
    # T-network away leaves the OTA with its wiring.
    y_in = y["i"]["i"] + y["i"]["g"] + y["g"]["i"] + y["g"]["g"] - a11
    y_forward = y["o"]["i"] + y["o"]["g"] + a21
    y_reverse = y["i"]["o"] + y["g"]["o"] + a12
    y_out = y["o"]["o"] - a22
    y_common_out = y_common - a22

    omega = _omega(frequency)
    low = fit.band(frequency, *RESISTIVE_BAND, "core")
    high = fit.band(frequency, *CAPACITIVE_BAND, "core")
    poles = fit.band(frequency, *POLE_BAND, "core")

    cio = max(float(np.mean(-y_reverse[high].imag / omega[high])), 0.0)
    cin = float(np.mean((y_in[high] - 1j * omega[high] * cio).imag / omega[high]))
    forward = y_forward + 1j * omega * cio
    gain, pole = fit.one_pole(frequency[poles], forward[poles], "OTA transconductance")
    if gain >= 0:
        raise FitError(f"the OTA's transconductance has the wrong sign ({gain:g} S)")
    conductance_common = float(np.mean(y_common_out[low].real))
    conductance = float(np.mean((y_out[low] - 1j * omega[low] * cio).real))
    across = conductance - conductance_common
    if conductance_common <= 0 or across <= 0:
        raise FitError(f"output conductances do not separate: differential {conductance:g} S, common mode {conductance_common:g} S")
    _, cout = fit.parallel_rc(frequency[high], (y_out - 1j * omega * cio)[high], "OTA output")

    parameters = {
        "gm": -gain,
        "fp2": pole,
        "cin": cin,
        "cio": cio,
        "gout": conductance_common,
        "rout": 2 / across,
        "cout": cout,
    }

    # input noise: the short-circuit output current less the T-network's own thermal
    # noise, over the OTA's transconductance
    noise = read_plot(core_folder / "core_noise.raw")
    noise_frequency = noise.scale
    inside = fit.band(noise_frequency, *NOISE_BAND, "core noise")
    output_power = noise.vector("onoise_spectrum")[inside] ** 2
    temperature = temperature_c + 273.15
    tnet_power = 4 * BOLTZMANN * temperature * np.interp(noise_frequency[inside], frequency, a22.real) / 2
    transconductance = np.abs(np.interp(noise_frequency[inside], frequency, y["o"]["g"].real)
                              + 1j * np.interp(noise_frequency[inside], frequency, y["o"]["g"].imag)) / 2
    input_power = (output_power - tnet_power) / transconductance ** 2
    white, flicker = fit.white_flicker(noise_frequency[inside], input_power, "OTA input noise")
    parameters["svw"] = white
    parameters["kfv"] = flicker
    return parameters


def core_operating_point(folder):
    plot = read_plot(folder / "core_op.raw")
    values = {name: float(plot.vector(name)[0]) for name in ("v(inp)", "v(inn)", "v(outp)", "v(outn)")}
    supply = float(plot.vector("i(vmcore)")[0]) + float(plot.vector("i(vmbias)")[0])
    return values, supply


# SERVO
def servo_parameters(folder, temperature_c):
    ut = thermal_voltage(temperature_c)
    op = read_plot(folder / "servo_op.raw")
    parameters = {"vgaten": float(op.vector("v(xservo.gaten)")[0])}
    standing = -float(op.vector("i(vsnkn)")[0])
    supply = float(op.vector("i(vmservo)")[0])

    sweep = read_plot(folder / "servo_sink.raw")
    gate = sweep.scale
    current = -sweep.vector("i(vsnkp)")
    # the law is fitted where the sink works: 0.2 to 30 uA
    working = (current > 0.2e-6) & (current < 30e-6)
    law = fit.sink_law(gate[working], current[working], ut)
    parameters.update({"ispec_snk": law["ispec"], "vth_snk": law["vth"], "n_snk": law["n"], "rsnk": law["rs"]})
    modelled = float(fit.sink_current(parameters["vgaten"], law["ispec"], law["vth"], law["n"], law["rs"], ut)[0])

    outn = read_plot(folder / "servo_outn.raw")
    frequency = outn.scale
    omega = _omega(frequency)
    admittance = -outn.vector("i(voutn)")
    servo = fit.band(frequency, *SERVO_BAND, "servo")
    parameters["rin"] = float(1 / np.mean(admittance[servo].real))
    integrator = outn.vector("v(xservo.out)")
    parameters["cint"] = float(np.mean(1 / (omega[servo] * parameters["rin"] * np.abs(integrator[servo]))))
    gate_band = fit.band(frequency, *GATE_BAND, "servo")
    _, pole = fit.one_pole(frequency[gate_band], outn.vector("v(xservo.gatep)")[gate_band] / integrator[gate_band],
                           "sink-gate filter")
    parameters["tau_gate"] = 1 / (2 * np.pi * pole)
    reference = read_plot(folder / "servo_outp.raw")
    _, pole = fit.one_pole(frequency[gate_band], reference.vector("v(xservo.sump)")[gate_band], "reference input")
    parameters["cref"] = 1 / (2 * np.pi * pole * parameters["rin"])
    load = fit.band(frequency, *LOAD_BAND, "servo")
    parameters["csrv"] = max(float(np.mean(admittance[load].imag / omega[load])), 0.0)

    sink = read_plot(folder / "servo_snkp.raw")
    parameters["csnk"] = max(float(np.mean(-sink.vector("i(vsnkp)")[load].imag / omega[load])), 0.0)

    fast = read_plot(folder / "servo_fast.raw")
    parameters["kfast"] = float(np.mean(-fast.vector("i(voutn)")[servo].real) * parameters["rin"])
    checks = {"sink_standing_ua": standing * 1e6, "sink_law_standing_ua": modelled * 1e6,
              "sink_law_rms_mv": law["rms_v"] * 1e3}
    return parameters, supply, checks


# CHANNEL PARTS
def parts_parameters(folder):
    op = read_plot(folder / "parts_op.raw")
    # vpd sits 0.1 V under avdd and feeds inp, 0.05 V lower, through its tie
    tie = 0.05 / float(op.vector("i(vinp)")[0])
    filter_current = float(op.vector("i(vvpd)")[0]) + 0.05 / tie
    parameters = {"rtie": tie, "rvpd": 0.1 / filter_current}
    vpd = read_plot(folder / "parts_vpd.raw")
    inn = read_plot(folder / "parts_inn.raw")
    frequency = vpd.scale
    low = fit.band(frequency, 10e3, 100e3, "vpd")
    _, total = fit.parallel_rc(frequency[low], -vpd.vector("i(vvpd)")[low], "vpd node")
    _, dummy = fit.parallel_rc(frequency[low], -inn.vector("i(vinn)")[low], "dummy input")
    parameters["cdummy"] = dummy
    parameters["cvpd"] = total - dummy
    return parameters


def wake_time(folder):
    plot = read_plot(folder / "wake.raw")
    return fit.first_order_time(plot.scale, plot.vector("i(vmcore)"), 1e-6, "wake.raw")
