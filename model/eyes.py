import math

import numpy as np

from measure import eye, prbs
from measure.errors import MeasureError
from measure.prbs import BIT_RATE, EDGE_TIME, LEVEL

PRBS15_PERIOD = 32767
TARGET_BER = 1e-12
PAIRS_PER_LINE = 4


def prbs15(count=PRBS15_PERIOD):
    return prbs.lfsr(15, count)


def data_points(bits, bit_rate=BIT_RATE, level=LEVEL, edge=EDGE_TIME):
    """PWL corners of NRZ data, starting from the data mean at t = 0 as tools/prbs_pwl.py does."""
    levels = np.where(np.asarray(bits) > 0, level, -level)
    points = [(0.0, 0.0), (edge, float(levels[0]))]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index / bit_rate
            points += [(start, float(levels[index - 1])), (start + edge, float(levels[index]))]
    return points


def pwl_source(name, nodes, points, comment):
    lines = [f"* {comment}", f"{name} {nodes} pwl("]
    pairs = [f"{time * 1e9:.6f}n {value:.6g}" for time, value in points]
    for start in range(0, len(pairs), PAIRS_PER_LINE):
        lines.append("+ " + "  ".join(pairs[start:start + PAIRS_PER_LINE]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def noise_series(frequency, density, step, count, seed, band=None):
    """Seeded Gaussian samples, step apart, whose one-sided power density follows density (unit^2/Hz).

    The density is interpolated in log-log between the given frequencies and held at its
    end values beyond them, or zero outside band (low, high) where one is given; the
    mean is zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("noise density: frequencies and densities do not match")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise density: frequencies are not positive and increasing")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density: densities must be positive and finite")
    if count < 2 or step <= 0:
        raise MeasureError("noise series: needs two or more samples and a positive step")
    rate = 1 / step
    bins = np.fft.rfftfreq(count, step)
    inside = np.clip(np.log(np.maximum(bins, frequency[0])), np.log(frequency[0]), np.log(frequency[-1]))
    power = np.exp(np.interp(inside, np.log(frequency), np.log(density)))
    power[0] = 0.0
    if band is not None:
        power[(bins < band[0]) | (bins > band[1])] = 0.0
    generator = np.random.default_rng(seed)
    spectrum = (generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size)) / np.sqrt(2)
    # numpy's inverse transform divides by count: E|X|^2 = count * rate * S / 2 gives the variance of S over 0 to rate / 2
    spectrum *= np.sqrt(count * rate * power / 2)
    if count % 2 == 0:
        # the Nyquist bin is real
        spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, count)


def q_for_ber(ber=TARGET_BER):
    """Q of a Gaussian decision with error ratio ber = erfc(Q / sqrt 2) / 2."""
    if not 0 < ber < 0.5:
        raise MeasureError(f"bit error ratio {ber:g} is outside 0 to 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def statistics(time, noisy, clean, bits, bit_time, first, last):
    """Eye of the noisy run, the noise alone at its sampling instants, and the clean run's eye.

    Q is (mean one - mean zero) / (sigma one + sigma zero) of the noisy samples. The
    amplitude factor for the target error ratio is the factor on the input amplitude at
    which the clean eye's worst-case half opening equals q_for_ber() noise sigmas.
    """
    noisy_eye = eye.measure(time, noisy, bits, bit_time, first, last)
    clean_eye = eye.measure(time, clean, bits, bit_time, first, last)
    sent = bits[first:last + 1].astype(bool)
    ones = noisy_eye.samples[sent]
    zeros = noisy_eye.samples[~sent]
    spread = ones.std() + zeros.std()
    if spread <= 0:
        raise MeasureError("the noisy eye has no spread, so the noise source is missing")
    moments = (np.arange(first, last + 1) + noisy_eye.latency + noisy_eye.phase) * bit_time
    noise_only = np.interp(moments, time, noisy) - np.interp(moments, time, clean)
    sigma = float(noise_only.std())
    if sigma <= 0:
        raise MeasureError("the noisy and clean runs are the same")
    if clean_eye.inner <= 0:
        raise MeasureError("the clean eye is closed")
    return {
        "opening_pct": noisy_eye.opening_pct,
        "bit_errors": noisy_eye.errors,
        "q": float((ones.mean() - zeros.mean()) / spread),
        "noise_sigma": sigma,
        "clean_opening_pct": clean_eye.opening_pct,
        "amplitude_factor": float(2 * q_for_ber() * sigma / clean_eye.inner),
        "latency": noisy_eye.latency,
        "phase": noisy_eye.phase,
    }


def ber_from_q(q):
    return 0.5 * math.erfc(q / math.sqrt(2))
