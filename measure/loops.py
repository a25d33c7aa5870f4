import numpy as np

from .errors import MeasureError

# the first point of a loop with negative feedback lies in this range of phase
START_PHASE = (-135.0, 45.0)


def crossings(frequency, loop, source="loop"):
    """Unity-gain crossings of one loop as (frequency, phase margin) pairs."""
    magnitude = np.abs(loop)
    if np.any(magnitude <= 0) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{source}: loop gain has a zero or the frequencies are not increasing")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not START_PHASE[0] <= phase[0] <= START_PHASE[1]:
        raise MeasureError(f"{source}: loop phase starts at {phase[0]:.1f} deg, so the loop sign is not that of negative feedback")

    gain = np.log(magnitude)
    log_frequency = np.log(frequency)
    above = gain >= 0
    result = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = gain[index] / (gain[index] - gain[index + 1])
        crossing = np.exp(log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
        margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        result.append((float(crossing), float(margin)))
    if not result:
        raise MeasureError(f"{source}: loop gain never crosses unity")
    return result


def phase_margin(frequency, loop, source="loop"):
    return min(margin for _, margin in crossings(frequency, loop, source))
