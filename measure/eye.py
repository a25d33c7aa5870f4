from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

FIRST_BIT = 127
LAST_BIT = 380
LATENCIES = range(4)
PHASES = 128


@dataclass
class Eye:
    latency: int
    phase: float          # fraction of a bit after the latency
    inner: float
    mean_one: float
    mean_zero: float
    errors: int
    samples: np.ndarray

    @property
    def opening_pct(self):
        return 100 * self.inner / (self.mean_one - self.mean_zero)


def measure(time, signal, bits, bit_time, first=FIRST_BIT, last=LAST_BIT, latencies=LATENCIES, phases=PHASES):
    if last >= len(bits):
        raise MeasureError(f"the pattern has {len(bits)} bits, the window needs {last + 1}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    window = np.arange(first, last + 1)
    sent = bits[window].astype(bool)
    if sent.all() or not sent.any():
        raise MeasureError("the window holds only one bit value")
    fractions = np.arange(phases) / phases

    # a shorter run would quietly narrow the latency search
    needed = (last + max(latencies) + fractions[-1]) * bit_time
    if time[0] > first * bit_time or time[-1] < needed:
        raise MeasureError(f"the run covers {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
                           f"the eye search needs {first * bit_time * 1e6:.3f} to {needed * 1e6:.3f} us")

    best = None
    strongest = 0.0
    for latency in latencies:
        moments = (window[:, None] + latency + fractions[None, :]) * bit_time
        samples = np.interp(moments, time, signal)
        inner = samples[sent].min(axis=0) - samples[~sent].max(axis=0)
        separation = samples[sent].mean(axis=0) - samples[~sent].mean(axis=0)
        if np.abs(separation).max() > abs(strongest):
            strongest = separation[np.argmax(np.abs(separation))]
        index = int(np.argmax(inner))
        if best is None or inner[index] > best[0]:
            best = (inner[index], latency, index, samples[:, index])

    # an inverted channel can still show its least closed eye at a phase with no data in it
    if strongest <= 0:
        raise MeasureError("the output follows the inverted data, so the data polarity is wrong")
    inner, latency, index, samples = best
    mean_one = float(samples[sent].mean())
    mean_zero = float(samples[~sent].mean())
    if mean_one <= mean_zero:
        raise MeasureError("mean one level is not above mean zero level at the best phase")
    errors = int(np.count_nonzero((samples > 0) != sent))
    return Eye(latency, float(fractions[index]), float(inner), mean_one, mean_zero, errors, samples)
