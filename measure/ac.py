import numpy as np

from .errors import MeasureError

MID_FREQUENCY = 100e3
DROP_DB = 3.0


def differential(plot):
    frequency = plot.scale
    response = plot.vector("v(outp)") - plot.vector("v(outn)")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{plot.path.name}: frequency sweep is not positive and increasing")
    return frequency, response


def magnitude_at(frequency, response, target, source="sweep"):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{source}: {target:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError(f"{source}: response is zero at some frequency")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(magnitude))))


def normalised_db(frequency, response, source="sweep"):
    # the 100 kHz point is put in front, so the curve starts at exactly 0 dB
    reference = magnitude_at(frequency, response, MID_FREQUENCY, source)
    above = frequency > MID_FREQUENCY
    curve_frequency = np.concatenate(([MID_FREQUENCY], frequency[above]))
    curve_db = np.concatenate(([0.0], 20 * np.log10(np.abs(response[above]) / reference)))
    return curve_frequency, curve_db


def bandwidth(frequency, response, source="sweep"):
    curve_frequency, curve_db = normalised_db(frequency, response, source)
    below = np.nonzero(curve_db <= -DROP_DB)[0]
    if below.size == 0:
        raise MeasureError(f"{source}: response never falls {DROP_DB:g} dB below its 100 kHz value")
    index = below[0]
    fraction = (-DROP_DB - curve_db[index - 1]) / (curve_db[index] - curve_db[index - 1])
    log_frequency = np.log(curve_frequency[index - 1]) + fraction * np.log(curve_frequency[index] / curve_frequency[index - 1])
    return float(np.exp(log_frequency))


def peaking_db(frequency, response, source="sweep"):
    return float(np.max(normalised_db(frequency, response, source)[1]))
