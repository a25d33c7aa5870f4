import numpy as np
import pytest
from conftest import run_ngspice, run_post

from measure import ac
from measure.rawfile import RawFileError, read, read_plot
from rawwriter import write_raw

CORNER = 1e6
RESISTANCE = 10e3


@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory):
    return run_ngspice("rc.sp", tmp_path_factory.mktemp("rc"))


def expected_zt(frequency):
    return RESISTANCE / (1 + 1j * frequency / CORNER)


def test_binary_ac_matches_rc(rc_folder):
    plot = read_plot(rc_folder / "ac.raw")
    frequency, response = ac.differential(plot)
    assert plot.name == "AC Analysis"
    assert frequency[0] == pytest.approx(10e3) and frequency[-1] == pytest.approx(1e9)
    np.testing.assert_allclose(response, expected_zt(frequency), rtol=1e-4)
    assert np.all(plot.vector("v(outp)").real > 0) and np.all(plot.vector("v(outn)").real < 0)


def test_rc_corner(rc_folder):
    frequency, response = ac.differential(read_plot(rc_folder / "ac.raw"))
    mid = abs(expected_zt(100e3))
    assert 20 * np.log10(ac.magnitude_at(frequency, response, 100e3)) == pytest.approx(20 * np.log10(mid), abs=0.01)

    # -3 dB below the 100 kHz value, solved from |Zt|^2 of a single pole
    expected = CORNER * np.sqrt((1 + (100e3 / CORNER) ** 2) * 10 ** (ac.DROP_DB / 10) - 1)
    assert ac.bandwidth(frequency, response) == pytest.approx(expected, rel=0.005)
    assert ac.peaking_db(frequency, response) == pytest.approx(0.0, abs=1e-9)


def test_ascii_equals_binary(rc_folder):
    binary = read_plot(rc_folder / "ac.raw")
    text = read_plot(rc_folder / "ac_ascii.raw")
    assert text.names == binary.names
    for name in binary.names:
        np.testing.assert_allclose(text.data[name], binary.data[name], rtol=1e-12, atol=1e-300)


def test_transient_and_op(rc_folder):
    tran = read_plot(rc_folder / "tran.raw")
    time = tran.scale
    slow = tran.vector("v(slow)")
    assert tran.name == "Transient Analysis"
    assert time[0] == 0 and time[-1] == pytest.approx(8e-6)
    late = time > 2e-6
    np.testing.assert_allclose(slow[late], 1 - np.exp(-(time[late] - 1e-6) / 1e-6), atol=0.02)

    op = read_plot(rc_folder / "op.raw")
    assert op.name == "Operating Point"
    assert op.vector("v(slow)").shape == (1,)


def test_op_with_listed_vectors(rc_folder):
    op = read_plot(rc_folder / "op_pair.raw")
    assert op.vector("v(bias)")[0] == pytest.approx(0.7)
    assert op.vector("v(slow)")[0] == pytest.approx(0.0, abs=1e-9)


def test_repeated_scale_of_a_sweep_fails(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_raw(tmp_path / "twice.raw", "Transient Analysis", ["time", "time", "v(out)"], [time, time, time])
    with pytest.raises(RawFileError, match="repeated"):
        read_plot(tmp_path / "twice.raw")


def test_several_plots(rc_folder):
    plots = read(rc_folder / "multi.raw")
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    np.testing.assert_array_equal(plots[1].vector("v(slow)"), read_plot(rc_folder / "tran.raw").vector("v(slow)"))
    assert read_plot(rc_folder / "multi.raw", "transient").name == "Transient Analysis"
    with pytest.raises(RawFileError):
        read_plot(rc_folder / "multi.raw")


def test_truncated_binary_fails(rc_folder, tmp_path):
    content = (rc_folder / "ac.raw").read_bytes()
    for cut in (8, 100, len(content) // 2, len(content) - 20):
        broken = tmp_path / f"cut{cut}.raw"
        broken.write_bytes(content[:-cut])
        with pytest.raises(RawFileError):
            read(broken)


def test_truncated_ascii_fails(rc_folder, tmp_path):
    content = (rc_folder / "ac_ascii.raw").read_text()
    broken = tmp_path / "cut.raw"
    broken.write_text(content[:content.rfind("\n", 0, len(content) - 3) + 1])
    with pytest.raises(RawFileError):
        read(broken)


def test_second_plot_truncated_fails(rc_folder, tmp_path):
    content = (rc_folder / "multi.raw").read_bytes()
    broken = tmp_path / "multi.raw"
    broken.write_bytes(content[:-1000])
    with pytest.raises(RawFileError):
        read(broken)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 101", b"No. Points: 100"),
    (b"No. Points: 101", b"No. Points: 102"),
    (b"No. Variables: 4", b"No. Variables: 3"),
    (b"\t3\tv(slow)\tvoltage\n", b""),
    (b"Flags: complex", b"Flags: ??????"),
    (b"No. Points: 101", b"No. Pts: 101"),
    (b"Binary:", b"Binory:"),
])
def test_garbled_header_fails(rc_folder, tmp_path, old, new):
    content = (rc_folder / "ac.raw").read_bytes()
    assert old in content
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read(broken)


def test_missing_vector_and_file(rc_folder, tmp_path):
    with pytest.raises(RawFileError):
        read_plot(rc_folder / "ac.raw").vector("v(outq)")
    with pytest.raises(RawFileError):
        read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError):
        read(empty)


def test_post_fails_loudly_on_truncated_file(rc_folder, tmp_path):
    content = (rc_folder / "ac.raw").read_bytes()
    (tmp_path / "ac_pd.raw").write_bytes(content)
    (tmp_path / "ac_led.raw").write_bytes(content[:-64])
    (tmp_path / "ac_ct0.raw").write_bytes(content)
    run = run_post("ac", tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1 and "ac_led.raw" in run.stderr
