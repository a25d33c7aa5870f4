import shutil

import numpy as np
import pytest
from conftest import ROOT, figures, run_ngspice, run_post
from rawwriter import write_raw

from measure import eye, prbs

BIT_TIME = 1 / prbs.BIT_RATE
TAU_SLOW = 20e-9
TAU_FAST = 6e-9
GAIN = 0.2


def integrated_step(time):
    # integral of the two-pole step response from 0 to time
    time = np.maximum(time, 0)
    return time - (TAU_SLOW ** 2 * (1 - np.exp(-time / TAU_SLOW))
                   - TAU_FAST ** 2 * (1 - np.exp(-time / TAU_FAST))) / (TAU_SLOW - TAU_FAST)


def pulse(time):
    # response to one bit of unit height with linear edges
    edge = prbs.EDGE_TIME
    ramp = (integrated_step(time) - integrated_step(time - edge)) / edge
    later = time - BIT_TIME
    return ramp - (integrated_step(later) - integrated_step(later - edge)) / edge


def waveform(time, bits, delay=0.0):
    levels = np.where(bits, prbs.LEVEL, -prbs.LEVEL)
    signal = np.zeros_like(time)
    for index, level in enumerate(levels):
        # the pulse tail is below 1e-12 after 16 bits
        start = delay + index * BIT_TIME
        span = (time >= start) & (time < start + 16 * BIT_TIME)
        signal[span] += level * pulse(time[span] - start)
    return GAIN * signal


def peak_distortion():
    """Best inner eye over the search grid, worst patterns from the pulse response alone."""
    best = None
    for latency in eye.LATENCIES:
        for step in range(eye.PHASES):
            moment = (latency + step / eye.PHASES) * BIT_TIME
            cursors = pulse(moment + BIT_TIME * np.arange(-4, 12))
            main = pulse(np.array([moment]))[0]
            inner = GAIN * (main - (np.abs(cursors).sum() - main))
            if best is None or inner > best[0]:
                best = (inner, latency, step / eye.PHASES)
    return best


def expected_opening(delay=0.0):
    inner, latency, phase = peak_distortion()
    bits = prbs.prbs7()
    window = np.arange(eye.FIRST_BIT, eye.LAST_BIT + 1)
    samples = waveform((window + latency + phase) * BIT_TIME + delay, bits, delay)
    ones = bits[window] == 1
    return 100 * inner / (samples[ones].mean() - samples[~ones].mean()), latency + phase


def test_two_pole_eye_on_ngspice(tmp_path):
    shutil.copy(ROOT / "benches" / "prbs7.inc", tmp_path / "prbs7.inc")
    run_ngspice("eye_twopole.sp", tmp_path)
    run = run_post("eye", tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    opening, position = expected_opening()
    assert 20 < opening < 90
    assert values["v_open_pct"] == pytest.approx(opening, abs=0.3)
    assert values["bit_errors"] == 0
    assert f"{position - int(position):.3f} UI" in run.stdout


@pytest.mark.parametrize("delay_bits", [0.0, 2.3])
def test_best_phase_in_either_order(delay_bits):
    # the best eye comes early in the search in one case and late in the other
    bits = prbs.prbs7()
    delay = delay_bits * BIT_TIME
    time = np.arange(0, 390 * BIT_TIME, 0.25e-9)
    opening, position = expected_opening()
    result = eye.measure(time, waveform(time, bits, delay), bits, BIT_TIME)
    assert result.latency + result.phase == pytest.approx(position + delay_bits, abs=1.5 / eye.PHASES)
    assert result.opening_pct == pytest.approx(opening, abs=0.3)
    assert result.errors == 0


def square_wave(bits, delay_bits=0.4):
    time = np.arange(0, 390 * BIT_TIME, 1e-9)
    index = np.clip(np.floor(time / BIT_TIME - delay_bits).astype(int), 0, len(bits) - 1)
    return time, np.where(bits[index] == 1, 0.1, -0.1)


def test_one_flipped_bit_is_one_error():
    bits = prbs.prbs7()
    time, signal = square_wave(bits)
    clean = eye.measure(time, signal, bits, BIT_TIME)
    assert clean.opening_pct == pytest.approx(100) and clean.errors == 0

    received = bits.copy()
    received[200] ^= 1
    time, signal = square_wave(received)
    flipped = eye.measure(time, signal, bits, BIT_TIME)
    assert flipped.errors == 1
    assert flipped.opening_pct <= 0


def test_inverted_polarity_fails():
    bits = prbs.prbs7()
    time, signal = square_wave(bits)
    with pytest.raises(Exception, match="polarity"):
        eye.measure(time, -signal, bits, BIT_TIME)


def test_short_run_fails(tmp_path):
    # the last bit at the longest latency is sampled up to 383.99 bits
    bits = prbs.prbs7()
    time, signal = square_wave(bits)
    for stop_bits, passes in ((384.1, True), (383.9, False), (381.1, False)):
        kept = time < stop_bits * BIT_TIME
        write_raw(tmp_path / "eye.raw", "Transient Analysis", ["time", "v(outn)", "v(outp)"],
                  [time[kept], -signal[kept] / 2, signal[kept] / 2])
        run = run_post("eye", tmp_path)
        assert (run.returncode == 0) == passes, run.stderr
        if passes:
            assert figures(run.stdout)["v_open_pct"] == pytest.approx(100)
        else:
            assert run.stdout == "" and "eye search needs" in run.stderr
