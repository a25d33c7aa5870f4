import numpy as np
import pytest

from measure import noise
from measure.errors import MeasureError
from model import eyes

BIT_TIME = 1 / 28e6


def test_prbs15_has_full_period():
    bits = eyes.prbs15(2 * eyes.PRBS15_PERIOD)
    assert np.array_equal(bits[:eyes.PRBS15_PERIOD], bits[eyes.PRBS15_PERIOD:])
    assert int(bits[:eyes.PRBS15_PERIOD].sum()) == 16384
    # a maximal sequence has no shorter period
    assert not np.array_equal(bits[:1000], bits[eyes.PRBS15_PERIOD // 3:eyes.PRBS15_PERIOD // 3 + 1000])


def test_data_points_start_at_the_mean_and_follow_the_bits():
    points = eyes.data_points([1, 1, 0, 1], bit_rate=1e6, level=0.5, edge=1e-9)
    assert points == [(0.0, 0.0), (1e-9, 0.5), (2e-6, 0.5), (2e-6 + 1e-9, -0.5), (3e-6, -0.5), (3e-6 + 1e-9, 0.5)]


def test_noise_series_has_the_white_variance():
    step = 5e-9
    density = 4e-24
    series = eyes.noise_series([1e3, 1e9], [density, density], step, 2 ** 18, seed=3)
    assert series.var() == pytest.approx(density / (2 * step), rel=0.02)


def test_noise_series_follows_the_density_shape():
    # 1/f below 1 MHz and white above: the band powers must follow the density
    step = 5e-9
    count = 2 ** 20
    frequency = np.logspace(3, 8, 51)
    density = 1e-24 * (1 + 1e6 / frequency)
    series = eyes.noise_series(frequency, density, step, count, seed=5)
    spectrum = np.abs(np.fft.rfft(series)) ** 2 * 2 * step / count
    bins = np.fft.rfftfreq(count, step)
    for low, high in ((1e4, 1e5), (1e7, 1e8)):
        inside = (bins >= low) & (bins <= high)
        measured = spectrum[inside].sum() * (bins[1] - bins[0])
        expected = noise.band_power(frequency, np.sqrt(density), (low, high))
        assert measured == pytest.approx(expected, rel=0.05)


def test_noise_series_band_limits_and_seed():
    step = 5e-9
    frequency = [1e3, 1e8]
    density = [1e-24, 1e-24]
    whole = eyes.noise_series(frequency, density, step, 2 ** 16, seed=7)
    again = eyes.noise_series(frequency, density, step, 2 ** 16, seed=7)
    other = eyes.noise_series(frequency, density, step, 2 ** 16, seed=8)
    limited = eyes.noise_series(frequency, density, step, 2 ** 16, seed=7, band=(10e3, 10e6))
    assert np.array_equal(whole, again)
    assert not np.array_equal(whole, other)
    assert limited.var() == pytest.approx(whole.var() * (10e6 - 10e3) / (1 / (2 * step)), rel=0.05)


@pytest.mark.parametrize("frequency, density", [([1e3], [1e-24]), ([1e3, 1e4], [1e-24, -1e-24]), ([1e4, 1e3], [1e-24, 1e-24])])
def test_noise_series_rejects_bad_densities(frequency, density):
    with pytest.raises(MeasureError):
        eyes.noise_series(frequency, density, 5e-9, 1024, seed=1)


def test_q_for_ber():
    assert eyes.q_for_ber(1e-12) == pytest.approx(7.034, abs=0.001)
    assert eyes.ber_from_q(eyes.q_for_ber(1e-9)) == pytest.approx(1e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        eyes.q_for_ber(0.7)


def signals(bits, sigma, seed=2):
    # levels and noise both held over each bit
    time = np.arange(0, (len(bits) + 6) * BIT_TIME, BIT_TIME / 32)
    index = np.minimum((time / BIT_TIME).astype(int), len(bits) - 1)
    clean = np.where(bits[index] > 0, 1e-3, -1e-3)
    noisy = clean + np.random.default_rng(seed).normal(0, sigma, len(bits))[index]
    return time, noisy, clean


def test_statistics_of_a_known_eye():
    bits = eyes.prbs15(2000)
    time, noisy, clean = signals(bits, 0.2e-3)
    result = eyes.statistics(time, noisy, clean, bits, BIT_TIME, 100, 1900)
    assert result["noise_sigma"] == pytest.approx(0.2e-3, rel=0.05)
    # levels 2 mV apart, sigma 0.2 mV each
    assert result["q"] == pytest.approx(5.0, rel=0.05)
    assert result["clean_opening_pct"] == pytest.approx(100, abs=0.01)
    assert result["amplitude_factor"] == pytest.approx(2 * 7.034 * 0.2e-3 / 2e-3, rel=0.05)


def test_statistics_needs_noise():
    bits = eyes.prbs15(400)
    time, _, clean = signals(bits, 0.0)
    with pytest.raises(MeasureError):
        eyes.statistics(time, clean, clean, bits, BIT_TIME, 50, 390)
