import numpy as np
import pytest
from conftest import figures, run_ngspice, run_post
from rawwriter import write_raw

from measure import noise
from measure.rawfile import read_plot

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
TAU = 15.9155e-9                  # 10 MHz corner


def resistor_rms(resistance, band=noise.BAND):
    corner = 1 / (2 * np.pi * TAU)
    low, high = band
    return np.sqrt(4 * BOLTZMANN * KELVIN * resistance * corner * (np.arctan(high / corner) - np.arctan(low / corner)))


def contributor_lines(stdout):
    rows = [line.split() for line in stdout.splitlines() if line.strip().endswith(("rp", "rn"))]
    return [(row[2], float(row[0])) for row in rows]


@pytest.mark.parametrize("rp, rn", [(6e3, 4e3), (4e3, 6e3)])
def test_post_noise_resistor_pair(tmp_path, rp, rn):
    run_ngspice("noise_pair.sp", tmp_path, {"rp": rp, "rn": rn, "tau": TAU})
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
    assert all("=" not in line for line in run.stdout.splitlines()[2:])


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


def write_noise_case(folder, densities, start=1e3):
    frequency = np.logspace(np.log10(start), 8, 201)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [frequency, np.full_like(frequency, 1e-12), np.sqrt(sum(value ** 2 for value in densities.values()))]
    for device, density in densities.items():
        names += [f"onoise_{device}", f"onoise_{device}_thermal"]
        columns += [density, density]
    write_raw(folder / "noise_spectrum.raw", "Noise Spectral Density Curves", names, columns)
    write_raw(folder / "noise_total.raw", "Integrated Noise", ["v(onoise_total)", "i(inoise_total)"], [[1e-6], [2e-9]])
    zt_frequency = np.logspace(4, 9, 51)
    write_raw(folder / "noise_zt.raw", "AC Analysis", ["frequency", "v(outn)", "v(outp)"],
              [zt_frequency + 0j, np.full(51, -5e3 + 0j), np.full(51, 5e3 + 0j)])


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_in_either_order(tmp_path, order):
    levels = [1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]
    densities = {f"r{index}": np.full(201, level) for index, level in enumerate(levels[::order])}
    write_noise_case(tmp_path, densities)
    run = run_post("noise", tmp_path)
    assert run.returncode == 0, run.stderr
    listed = [line.split() for line in run.stdout.splitlines()[3:]]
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
