import shutil

import numpy as np
import pytest

from measure.rawfile import RawFileError
from model import characterise, spice
from model.fit import BOLTZMANN, FitError

TEMPERATURE = 27


@pytest.fixture(scope="module")
def tnet_folder(tmp_path_factory):
    from conftest import run_ngspice
    return run_ngspice("model_tnet.sp", tmp_path_factory.mktemp("tnet"))


@pytest.fixture(scope="module")
def core_folder(tmp_path_factory):
    from conftest import run_ngspice
    return run_ngspice("model_core.sp", tmp_path_factory.mktemp("core"))


def test_tnet_parameters_of_known_parts(tnet_folder):
    parameters, shunts = characterise.tnet_parameters(tnet_folder)
    assert parameters["rf1"] == pytest.approx(21e3, rel=1e-3)
    assert parameters["rf2"] == pytest.approx(19e3, rel=1e-3)
    assert parameters["cf1"] == pytest.approx(48e-15, rel=0.01)
    assert parameters["cf2"] == pytest.approx(25e-15, rel=0.01)
    assert parameters["cl0"] == pytest.approx(0.3e-12, rel=0.01)
    assert parameters["cj0"] == pytest.approx(0.15e-12, rel=0.01)
    for rt, ct in characterise.PEAKING_CODES:
        assert parameters[f"rt_{rt}{ct}"] == pytest.approx(9e3 - 1e3 * rt, rel=1e-3)
        assert parameters[f"ct_{rt}{ct}"] == pytest.approx(2.4e-12 + 0.6e-12 * (ct - 1), rel=1e-3)
    resistance, capacitance = shunts.at(3e6)[(3, 2)]
    assert resistance == pytest.approx(6e3, rel=1e-3)
    assert capacitance == pytest.approx(3.0e-12, rel=1e-3)
    with pytest.raises(FitError):
        shunts.at(2e9)


def test_ota_parameters_of_known_parts(core_folder):
    parameters = characterise.ota_parameters(core_folder, core_folder, TEMPERATURE)
    assert parameters["gm"] == pytest.approx(2e-3, rel=0.01)
    assert parameters["fp2"] == pytest.approx(300e6, rel=0.05)
    assert parameters["cin"] == pytest.approx(0.6e-12, rel=0.01)
    assert parameters["cout"] == pytest.approx(0.12e-12, rel=0.02)
    assert parameters["gout"] == pytest.approx(1 / 500e3, rel=0.01)
    assert parameters["rout"] == pytest.approx(100e3, rel=0.01)

    # 20 Ohm in each gate, and the output resistors referred to the gates; the
    # T-network's own noise is taken away
    four_kt = 4 * BOLTZMANN * (TEMPERATURE + 273.15)
    expected = 2 * four_kt * 20 + (four_kt / 100e3 + four_kt / 500e3 / 2) / 1e-3 ** 2
    assert parameters["svw"] == pytest.approx(expected, rel=0.05)
    assert parameters["kfv"] < 1e-3 * parameters["svw"] * 10e3


def test_missing_drive_fails(core_folder, tmp_path):
    for path in core_folder.glob("*.raw"):
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "core_o.raw").unlink()
    with pytest.raises(RawFileError):
        characterise.ota_parameters(tmp_path, tmp_path, TEMPERATURE)


def test_truncated_raw_fails(tnet_folder, tmp_path):
    for path in tnet_folder.glob("*.raw"):
        shutil.copy(path, tmp_path / path.name)
    garbled = tmp_path / "tnet_r2_c3_in.raw"
    garbled.write_bytes(garbled.read_bytes()[:-100])
    with pytest.raises(RawFileError):
        characterise.tnet_parameters(tmp_path)


def test_parts_subcircuit_takes_lines_and_continuations(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt top a b c\nxra a b c res w=1\n+ l=2\nxcb b c cap\nxother a c res\n.ends top\n")
    text = spice.parts_subcircuit(cell, ["xcb", "xra"], "parts", ["a", "b", "c"])
    assert text.splitlines() == [".subckt parts a b c", "xcb b c cap", "xra a b c res w=1", "+ l=2", ".ends parts"]
    with pytest.raises(spice.SimulationError, match="xmissing"):
        spice.parts_subcircuit(cell, ["xmissing"], "parts", ["a"])


def test_fill_refuses_unfilled_placeholders():
    assert spice.fill("a @ONE@ b", {"ONE": 1}) == "a 1 b"
    with pytest.raises(spice.SimulationError, match="TWO"):
        spice.fill("@ONE@ @TWO@", {"ONE": 1})


def test_failed_simulation_is_an_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


def test_thermal_voltage():
    assert characterise.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-3)
    assert np.isfinite(characterise.thermal_voltage(-40))


def test_stepping_failure_passes_only_when_a_later_method_converges(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stderr = ""

        def __init__(self, stdout):
            self.stdout = stdout

    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    stepping = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Result(stepping + "Note: Transient op finished successfully\n"))
    spice.run(deck, tmp_path)
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Result(stepping))
    with pytest.raises(spice.SimulationError, match="stepping failed"):
        spice.run(deck, tmp_path)
    # true gmin stepping converging after dynamic gmin stepping failed, as at fast
    true_gmin = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Result(true_gmin))
    spice.run(deck, tmp_path)
    # a convergence in a later operating point does not excuse an earlier one that failed
    later = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
             "Note: Transient op finished successfully\n")
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Result(later))
    with pytest.raises(spice.SimulationError, match="stepping failed"):
        spice.run(deck, tmp_path)
