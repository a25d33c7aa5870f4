import numpy as np

from .errors import MeasureError

DIFF_BAND = 1e-3
CM_BAND = 10e-3


def settle_time(time, outp, outn, final_diff, final_cm, start=0.0, diff_band=DIFF_BAND, cm_band=CM_BAND):
    """Time after which both bands hold to the end of the run, or None when the run ends outside them."""
    return band_entry(time, [outp - outn - final_diff, 0.5 * (outp + outn) - final_cm], [diff_band, cm_band], start)


def band_entry(time, errors, bands, start=0.0):
    """Time after start from which every error stays within its band to the end of the run,
    or None when the run ends outside one of them."""
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start * 1e6:g} us is outside the run {time[0] * 1e6:g} to {time[-1] * 1e6:g} us")

    # the run from the start on, with a sample put at the start itself
    after = time > start
    moments = np.concatenate(([start], time[after]))
    errors = [np.interp(moments, time, error) for error in errors]

    inside = np.logical_and.reduce([np.abs(error) <= band for error, band in zip(errors, bands)])
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return start

    index = outside[-1]
    entry = moments[index]
    for error, band in zip(errors, bands):
        if abs(error[index]) > band:
            limit = np.sign(error[index]) * band
            fraction = (error[index] - limit) / (error[index] - error[index + 1])
            entry = max(entry, moments[index] + fraction * (moments[index + 1] - moments[index]))
    return float(entry)
