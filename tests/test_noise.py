import shutil

import numpy as np
import pytest
from conftest import CASES, figures, run_ngspice, run_post
from rawwriter import write_raw

from measure import noise
from measure.rawfile import read_plot

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
ELECTRON = 1.602176634e-19
TAU = 15.9155e-9                  # 10 MHz corner


def resistor_rms(resistance, band=noise.BAND):
    corner = 1 / (2 * np.pi * TAU)
    low, high = band
    return np.sqrt(4 * BOLTZMANN * KELVIN * resistance * corner * (np.arctan(high / corner) - np.arctan(low / corner)))


def whole_band_lines(stdout):
    lines = stdout.splitlines()
    start = lines.index("largest noise contributors, input-referred over 10 kHz to 10 MHz:")
    return [line.split() for line in lines[start + 1:]]


def contributor_lines(stdout):
    return [(row[2], float(row[0])) for row in whole_band_lines(stdout)]


def budget_rows(stdout):
    lines = stdout.splitlines()
    start = lines.index("noise budget by block, input-referred nA rms:") + 2
    rows = {}
    for line in lines[start:]:
        if not line.startswith("  "):
            break
        words = line.split()
        rows[" ".join(words[3:])] = [float(word) for word in words[:3]]
    return rows


def band_lines(stdout, title):
    lines = stdout.splitlines()
    start = lines.index(f"largest noise contributors, input-referred over {title}:") + 1
    rows = []
    for line in lines[start:]:
        if not line.startswith("  "):
            break
        rows.append(line.split())
    return rows


@pytest.mark.parametrize("rp, rn", [(6e3, 4e3), (4e3, 6e3)])
def test_post_noise_resistor_pair(tmp_path, rp, rn):
    run_ngspice("noise_pair.sp", tmp_path, {"rp": rp, "rn": rn, "tau": TAU})
    shutil.copy(CASES / "noise_cells.spice", tmp_path / "cells.spice")
    run = run_post("noise", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    zt = (rp + rn) / abs(1 + 2j * np.pi * 100e3 * TAU)

    expected = np.hypot(resistor_rms(rp), resistor_rms(rn)) / zt
    assert values["in_rms_na"] == pytest.approx(expected * 1e9, rel=0.005)

    # ngspice integrates the flat input density of the 1 kHz to 100 MHz sweep about 5 % high,
    # so only the copy of its own figure is checked tightly
    total = read_plot(tmp_path / "noise_total.raw").vector("inoise_total")[0]
    assert values["in_ngspice_na"] == pytest.approx(total * 1e9, rel=1e-5)
    flat = np.sqrt(4 * BOLTZMANN * KELVIN / (rp + rn) * (100e6 - 1e3))
    assert values["in_ngspice_na"] == pytest.approx(flat * 1e9, rel=0.1)

    listed = contributor_lines(run.stdout)
    larger, smaller = ("rp", "rn") if rp > rn else ("rn", "rp")
    assert [name for name, _ in listed] == [larger, smaller]
    assert listed[0][1] == pytest.approx(resistor_rms(max(rp, rn)) / zt * 1e9, rel=0.01)
    assert listed[1][1] == pytest.approx(resistor_rms(min(rp, rn)) / zt * 1e9, rel=0.01)
    assert all("=" not in line for line in run.stdout.splitlines()[5:])

    # both resistors are bench parts, each band against its own integral
    for name, band in (("in_low_na", (10e3, 1e6)), ("in_high_na", (1e6, 10e6))):
        pair = np.hypot(resistor_rms(rp, band), resistor_rms(rn, band)) / zt
        assert values[name] == pytest.approx(pair * 1e9, rel=0.005)
    rows = budget_rows(run.stdout)
    assert rows["bench"][2] == pytest.approx(expected * 1e9, rel=0.005)
    assert rows["OTA input pair"] == [0, 0, 0]

    # shot noise of the 1 uA the deck reports, through the same single pole
    corner = 1 / (2 * np.pi * TAU)
    shot = np.sqrt(2 * ELECTRON * 1e-6 * (rp + rn) ** 2 * corner
                   * (np.arctan(10e6 / corner) - np.arctan(10e3 / corner))) / zt
    assert values["shot_rms_na"] == pytest.approx(shot * 1e9, rel=0.005)


def test_band_power_white_and_flicker():
    frequency = np.logspace(3, 8, 101)
    white = np.full_like(frequency, 3e-9)
    assert noise.band_power(frequency, white) == pytest.approx(9e-18 * (10e6 - 10e3), rel=1e-9)
    flicker = np.sqrt(1e-12 / frequency)
    assert noise.band_power(frequency, flicker) == pytest.approx(1e-12 * np.log(1000), rel=1e-9)


def test_band_power_needs_the_whole_band():
    frequency = np.logspace(np.log10(20e3), 8, 101)
    with pytest.raises(Exception, match="does not cover"):
        noise.band_power(frequency, np.ones_like(frequency))
    frequency = np.logspace(3, np.log10(5e6), 101)
    with pytest.raises(Exception, match="does not cover"):
        noise.band_power(frequency, np.ones_like(frequency))


def test_device_grouping():
    names = [
        "frequency", "inoise_spectrum", "onoise_spectrum",
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8", "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id",
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.rbdb",
        "onoise_r.xa.xr1.x0.rbody", "onoise_r.xa.xr1.x0.rbody_thermal", "onoise_r.xa.xr1.x0.rbody_1overf",
        "onoise_r.xa.xr1.x0.rhead", "onoise_r.xa.xr1.x0.rhead_thermal", "onoise_r1", "onoise_r1_thermal",
    ]
    assert noise.device_vectors(names) == [
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8", "onoise_r.xa.xr1.x0.rbody", "onoise_r.xa.xr1.x0.rhead", "onoise_r1"]


def write_noise_case(folder, densities, start=1e3, total=None, ambient=True):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(np.log10(start), 8, 201)
    densities = {device: np.broadcast_to(density(frequency) if callable(density) else density, frequency.shape)
                 for device, density in densities.items()}
    if total is None:
        total = np.sqrt(sum(value ** 2 for value in densities.values()))
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [frequency, np.full_like(frequency, 1e-12), total]
    for device, density in densities.items():
        names += [f"onoise_{device}", f"onoise_{device}_thermal"]
        columns += [density, density]
    write_raw(folder / "noise_spectrum.raw", "Noise Spectral Density Curves", names, columns)
    write_raw(folder / "noise_total.raw", "Integrated Noise", ["v(onoise_total)", "i(inoise_total)"], [[1e-6], [2e-9]])
    zt_frequency = np.logspace(4, 9, 51)
    names = ["frequency", "v(outn)", "v(outp)"] + (["ambient_a"] if ambient else [])
    columns = [zt_frequency + 0j, np.full(51, -5e3 + 0j), np.full(51, 5e3 + 0j), np.full(51, 20e-6 + 0j)]
    write_raw(folder / "noise_zt.raw", "AC Analysis", names, columns[:len(names)])
    shutil.copy(CASES / "noise_cells.spice", folder / "cells.spice")


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_in_either_order(tmp_path, order):
    levels = [1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]
    densities = {f"r{index}": np.full(201, level) for index, level in enumerate(levels[::order])}
    write_noise_case(tmp_path, densities)
    run = run_post("noise", tmp_path)
    assert run.returncode == 0, run.stderr
    listed = whole_band_lines(run.stdout)
    assert len(listed) == 5
    ranked = sorted(densities, key=lambda name: densities[name][0], reverse=True)[:5]
    assert [row[2] for row in listed] == ranked
    for row, name in zip(listed, ranked):
        assert float(row[0]) == pytest.approx(densities[name][0] * np.sqrt(10e6 - 10e3) / 1e4 * 1e9, rel=1e-3)
    assert figures(run.stdout)["in_ngspice_na"] == pytest.approx(2.0)


def test_post_noise_fails_on_short_spectrum(tmp_path):
    write_noise_case(tmp_path, {"r1": np.full(201, 1e-9)}, start=20e3)
    run = run_post("noise", tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "does not cover" in run.stderr


PAIR = "m.xdut.xchannel.xcore.xota.xinp.msky130_fd_pr__nfet_01v8"
SINK_SEGMENTS = ("r.xdut.xchannel.xservo.x0.x0.rbody", "r.xdut.xchannel.xservo.x1.x0.rbody")


def test_budget_splits_blocks_by_band(tmp_path):
    # white pair noise and a 1/f P sink, 1e4 ohm of transimpedance
    white = 2e-7
    flicker = 1e-8
    write_noise_case(tmp_path, {PAIR: white, SINK_SEGMENTS[0]: lambda f: np.sqrt(flicker / f),
                                SINK_SEGMENTS[1]: lambda f: np.sqrt(flicker / f)})
    run = run_post("noise", tmp_path)
    assert run.returncode == 0, run.stderr
    rows = budget_rows(run.stdout)
    pair = [white * np.sqrt(990e3), white * np.sqrt(9e6), white * np.sqrt(9.99e6)]
    sink = [np.sqrt(2 * flicker * np.log(100)), np.sqrt(2 * flicker * np.log(10)), np.sqrt(2 * flicker * np.log(1000))]
    for measured, expected in zip(rows["OTA input pair"], pair):
        assert measured == pytest.approx(expected / 1e4 * 1e9, rel=1e-3)
    for measured, expected in zip(rows["P sink"], sink):
        assert measured == pytest.approx(expected / 1e4 * 1e9, rel=1e-3)
    assert rows["N sink"] == [0, 0, 0]
    values = figures(run.stdout)
    assert values["in_low_na"] == pytest.approx(np.hypot(pair[0], sink[0]) / 1e4 * 1e9, rel=1e-3)
    assert values["in_high_na"] == pytest.approx(np.hypot(pair[1], sink[1]) / 1e4 * 1e9, rel=1e-3)

    # the two segments of the extracted resistor are one device between named nets
    low = band_lines(run.stdout, "10 kHz to 1 MHz")
    assert low[0][2:4] == ["P", "sink"] and low[0][-4:] == ["snkpr", "snkps,", "2", "parts"]


@pytest.mark.parametrize("swap", [False, True])
def test_budget_ranks_each_band_in_either_order(tmp_path, swap):
    # the pair leads above 1 MHz and the N sink below it, whichever comes first
    devices = {PAIR: lambda f: 1e-7 * np.sqrt(f / 1e6),
               "m.xdut.xchannel.xservo.x2.msky130_fd_pr__nfet_01v8": lambda f: 1e-7 * np.sqrt(1e6 / f)}
    if swap:
        devices = dict(reversed(list(devices.items())))
    write_noise_case(tmp_path, devices)
    run = run_post("noise", tmp_path)
    assert run.returncode == 0, run.stderr
    assert band_lines(run.stdout, "10 kHz to 1 MHz")[0][2:4] == ["N", "sink"]
    assert band_lines(run.stdout, "1 to 10 MHz")[0][2:5] == ["OTA", "input", "pair"]
    rows = budget_rows(run.stdout)
    assert rows["N sink"][0] == pytest.approx(np.sqrt(1e-14 * 1e6 * np.log(100)) / 1e4 * 1e9, rel=1e-3)
    assert rows["OTA input pair"][1] == pytest.approx(np.sqrt(1e-14 / 1e6 * (1e14 - 1e12) / 2) / 1e4 * 1e9, rel=1e-3)


@pytest.mark.parametrize("vector", [
    "m.xdut.xchannel.xcore.xota.xnothere.msky130_fd_pr__nfet_01v8",
    "m.xdut.xchannel.xcore.xota",
])
def test_budget_fails_on_an_unknown_device(tmp_path, vector):
    write_noise_case(tmp_path, {vector: 1e-9})
    run = run_post("noise", tmp_path)
    assert run.returncode != 0 and run.stdout == ""


def test_budget_fails_when_devices_miss_the_total(tmp_path):
    frequency = np.logspace(3, 8, 201)
    write_noise_case(tmp_path, {PAIR: 1e-9}, total=np.full_like(frequency, 1.2e-9))
    run = run_post("noise", tmp_path)
    assert run.returncode != 0 and "contributors sum" in run.stderr


def test_budget_needs_cells_and_ambient(tmp_path):
    write_noise_case(tmp_path / "cells", {PAIR: 1e-9})
    (tmp_path / "cells" / "cells.spice").unlink()
    run = run_post("noise", tmp_path / "cells")
    assert run.returncode != 0 and "cells.spice" in run.stderr
    write_noise_case(tmp_path / "ambient", {PAIR: 1e-9}, ambient=False)
    run = run_post("noise", tmp_path / "ambient")
    assert run.returncode != 0 and "ambient_a" in run.stderr
