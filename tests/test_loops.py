import numpy as np
import pytest
from conftest import figures, run_post
from rawwriter import write_raw

from measure import loops

FREQUENCY = np.logspace(1, 10, 901)


def integrator(unity, pole):
    # T = wu / (s (1 + s/p)), crossing and margin solved in closed form
    s = 2j * np.pi * FREQUENCY
    loop = 2 * np.pi * unity / (s * (1 + s / (2 * np.pi * pole)))
    ratio = unity / pole
    crossing = pole * np.sqrt((np.sqrt(1 + 4 * ratio ** 2) - 1) / 2)
    return loop, crossing, 90 - np.degrees(np.arctan(crossing / pole))


def two_pole(gain, first, second, sign=1):
    s = 2j * np.pi * FREQUENCY
    return sign * gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


@pytest.mark.parametrize("unity, pole", [(1e6, 1e6), (1e6, 3e6), (50e3, 20e3)])
def test_integrator_margin(unity, pole):
    loop, crossing, margin = integrator(unity, pole)
    found = loops.crossings(FREQUENCY, loop)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(crossing, rel=2e-3)
    assert found[0][1] == pytest.approx(margin, abs=0.1)


def test_dc_phase_of_180_is_caught():
    with pytest.raises(Exception, match="negative feedback"):
        loops.crossings(FREQUENCY, two_pole(100, 1e4, 1e7, sign=-1))
    integrating, _, _ = integrator(1e6, 3e6)
    with pytest.raises(Exception, match="negative feedback"):
        loops.crossings(FREQUENCY, -integrating)
    assert loops.phase_margin(FREQUENCY, two_pole(100, 1e4, 1e7)) > 0


def test_no_crossing_fails():
    with pytest.raises(Exception, match="never crosses"):
        loops.crossings(FREQUENCY, two_pole(0.5, 1e4, 1e7))


def test_worst_of_several_crossings():
    # gain dips below unity, comes back above and crosses again with less phase
    magnitude = np.interp(np.log10(FREQUENCY), [1, 4, 5, 6, 7, 10], [3, 3, 0.5, 2, 0.1, 0.001])
    phase = np.interp(np.log10(FREQUENCY), [1, 4, 10], [0, -100, -200])
    found = loops.crossings(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))
    assert len(found) == 3
    margins = [180 + np.interp(np.log10(frequency), [1, 4, 10], [0, -100, -200]) for frequency, _ in found]
    np.testing.assert_allclose([margin for _, margin in found], margins, atol=0.05)
    assert loops.phase_margin(FREQUENCY, magnitude * np.exp(1j * np.radians(phase))) == pytest.approx(min(margins), abs=0.05)


def write_loops(folder, cases):
    for name, loop in cases.items():
        write_raw(folder / f"{name}.raw", "AC Analysis", ["frequency", "tloop"], [FREQUENCY + 0j, loop])


@pytest.mark.parametrize("worst_first", [True, False])
def test_post_loops_takes_worst_file(tmp_path, worst_first):
    margins = {}
    cases = {}
    pole_pairs = [(1e6, 1e6), (1e6, 4e6)] if worst_first else [(1e6, 4e6), (1e6, 1e6)]
    for code, (unity, pole) in zip(("rt0_ct0", "rt1_ct0"), pole_pairs):
        for kind, scale in (("diff", 1.0), ("cm", 2.0), ("servo", 0.01)):
            loop, crossing, margin = integrator(unity * scale, pole * scale)
            cases[f"loop_{kind}_{code}"] = loop
            margins.setdefault(kind, []).append((margin, code, crossing))
    write_loops(tmp_path, cases)

    run = run_post("loops", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    for kind in ("diff", "cm", "servo"):
        worst = min(margins[kind])
        assert values[f"pm_{kind}_deg"] == pytest.approx(worst[0], abs=0.1)
        assert f"{kind} loop_{kind}_{worst[1]}" in run.stdout
    crossings = sorted(crossing for _, _, crossing in margins["servo"])
    assert values["servo_fc_min_khz"] == pytest.approx(crossings[0] / 1e3, rel=2e-3)
    assert values["servo_fc_max_khz"] == pytest.approx(crossings[-1] / 1e3, rel=2e-3)
    assert abs(values["pm_diff_deg"] - 52) < 1 and abs(values["pm_cm_deg"] - 52) < 1


def test_post_loops_fails_on_missing_kind_or_code(tmp_path):
    loop, _, _ = integrator(1e6, 3e6)
    write_loops(tmp_path, {"loop_diff_a": loop, "loop_cm_a": loop})
    run = run_post("loops", tmp_path)
    assert run.returncode != 0 and "loop_servo" in run.stderr

    write_loops(tmp_path, {"loop_servo_a": loop, "loop_diff_b": loop})
    run = run_post("loops", tmp_path)
    assert run.returncode != 0 and "differ in codes" in run.stderr


def test_post_loops_fails_on_flipped_sign(tmp_path):
    loop, _, _ = integrator(1e6, 3e6)
    write_loops(tmp_path, {"loop_diff_a": loop, "loop_cm_a": loop, "loop_servo_a": loop})
    write_raw(tmp_path / "loop_cm_a.raw", "AC Analysis", ["frequency", "tloop"],
              [FREQUENCY + 0j, two_pole(100, 1e4, 1e7, sign=-1)])
    run = run_post("loops", tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "loop_cm_a.raw" in run.stderr
