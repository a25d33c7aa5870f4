import re

import numpy as np

from .errors import MeasureError

BAND = (10e3, 10e6)
TOLERANCE = 1e-6


def band_power(frequency, density, band=BAND, source="spectrum"):
    low, high = band
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise MeasureError(f"{source}: spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{source}: frequencies are not increasing")
    power = np.asarray(density, dtype=float) ** 2

    # band edges
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([_power_at(frequency, power, low)], power[inside], [_power_at(frequency, power, high)]))
    return float(np.sum(_segments(points[:-1], points[1:], values[:-1], values[1:])))


def _power_at(frequency, power, target):
    target = min(max(target, frequency[0]), frequency[-1])
    index = int(np.clip(np.searchsorted(frequency, target), 1, len(frequency) - 1))
    f1, f2 = frequency[index - 1], frequency[index]
    p1, p2 = power[index - 1], power[index]
    if p1 > 0 and p2 > 0:
        return float(np.exp(np.interp(np.log(target), np.log([f1, f2]), np.log([p1, p2]))))
    return float(np.interp(target, [f1, f2], [p1, p2]))


def _segments(f1, f2, p1, p2):
    # power law between points, exact for the white and 1/f parts of a spectrum
    result = 0.5 * (p1 + p2) * (f2 - f1)
    ratio = f2 / f1
    positive = (p1 > 0) & (p2 > 0)
    slope = np.zeros_like(f1)
    slope[positive] = np.log(p2[positive] / p1[positive]) / np.log(ratio[positive])
    inverse = positive & (np.abs(slope + 1) < 1e-9)
    general = positive & ~inverse
    result[inverse] = p1[inverse] * f1[inverse] * np.log(ratio[inverse])
    exponent = slope[general] + 1
    result[general] = p1[general] * f1[general] / exponent * (ratio[general] ** exponent - 1)
    return result


def device_vectors(names):
    # ngspice gives each device a total (onoise_r1, onoise.m.x1.m1) and its parts
    # (onoise_r1_thermal, onoise.m.x1.m1.id); only the totals are kept
    candidates = [name for name in names
                  if re.match(r"onoise[._]", name) and name != "onoise_spectrum" and not name.startswith("onoise_total")]
    present = set(candidates)
    devices = []
    for name in candidates:
        part = re.fullmatch(r"(.+)[._]([A-Za-z0-9]+)", name)
        if part and part.group(1) in present:
            continue
        devices.append(name)
    return devices


def contributors(plot, band=BAND):
    frequency = plot.scale
    ranking = []
    for name in device_vectors(plot.names):
        power = band_power(frequency, plot.data[name], band, plot.path.name)
        ranking.append((name[len("onoise") + 1:], power))
    if not ranking:
        raise MeasureError(f"{plot.path.name}: no per-device noise densities (onoise_<device>) in the plot")
    ranking.sort(key=lambda item: item[1], reverse=True)
    return ranking
