import numpy as np

from .errors import MeasureError
from .settle import band_entry

BAND = 1e-3
SETTLED_SPAN = 20e-6


def edges(time, signal, threshold, rising):
    """Crossing times of a threshold, interpolated, in one direction."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wake(time, vod, ready, start, end, threshold, band=BAND, settled_span=SETTLED_SPAN):
    """Wake-up from start: settled output, ready's rise and whether ready came first.

    The settled value is the mean of the output over the last settled_span before
    end. The output is settled from the last time it leaves the band around that
    value. Returns a dict of times counted from start.
    """
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if not time[0] <= start < end - settled_span or end > time[-1]:
        raise MeasureError(f"wake-up from {start * 1e6:g} to {end * 1e6:g} us does not fit the run")

    span = (time >= end - settled_span) & (time <= end)
    if np.count_nonzero(span) < 2:
        raise MeasureError(f"too few samples before {end * 1e6:g} us to take the settled value")
    final = float(np.mean(vod[span]))

    until = time <= end
    settled = band_entry(time[until], [vod[until] - final], [band], start)
    awake = (time >= start) & until
    if settled is None or settled > end - settled_span:
        raise MeasureError(f"the output is not settled within {band * 1e3:g} mV before {end * 1e6:g} us")

    rises = edges(time[awake], ready[awake], threshold, rising=True)
    if ready[awake][0] > threshold:
        raise MeasureError(f"ready is high at {start * 1e6:g} us, when the wake-up starts")
    if rises.size == 0:
        raise MeasureError(f"ready does not rise between {start * 1e6:g} and {end * 1e6:g} us")
    ready_at = float(rises[0])
    if edges(time[awake], ready[awake], threshold, rising=False).size:
        raise MeasureError(f"ready falls again between {start * 1e6:g} and {end * 1e6:g} us")

    return {
        "wake": max(ready_at, settled) - start,
        "ready": ready_at - start,
        "settled": settled - start,
        "early": ready_at < settled,
        "final": final,
    }


def mean_between(time, values, start, end):
    span = (time >= start) & (time <= end)
    if np.count_nonzero(span) < 2:
        raise MeasureError(f"too few samples from {start * 1e6:g} to {end * 1e6:g} us")
    return float(np.trapezoid(values[span], time[span]) / (time[span][-1] - time[span][0]))
