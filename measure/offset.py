# The servo holds both inputs at the OTA's input common mode, about half the
# supply, and within the OTA's own offset of each other. A failed operating point
# can leave the servo off with inp pulled up to vpd, where the output offset is
# meaningless. Such a run prints, in place of the output offset, how far its inputs
# stand from the working state, in mV, and never less than the 20 mV spread of the
# check, over thirty times the offset row's limit, so the row fails at that run.
INPUT_WINDOW = (0.35, 0.70)
INPUT_SPREAD = 20e-3


def state_errors(inp, inn, avdd, window=INPUT_WINDOW, spread=INPUT_SPREAD):
    """Reasons why the settled inputs are not those of a channel with its servo working."""
    low, high = window[0] * avdd, window[1] * avdd
    errors = []
    for name, value in (("inp", inp), ("inn", inn)):
        if not low <= value <= high:
            errors.append(f"{name} at {value:.3f} V, outside {low:.3f} to {high:.3f} V")
    if abs(inp - inn) > spread:
        errors.append(f"inp and inn {abs(inp - inn) * 1e3:.1f} mV apart, over {spread * 1e3:g} mV")
    return errors


def state_error_mv(inp, inn, avdd, window=INPUT_WINDOW):
    """How far the settled inputs stand from a working channel's, in mV: the larger of
    their distance from each other and the farther one's distance outside the window,
    and at least the spread that the state check allows."""
    low, high = window[0] * avdd, window[1] * avdd
    outside = max(max(low - value, value - high, 0.0) for value in (inp, inn))
    return max(abs(inp - inn), outside, INPUT_SPREAD) * 1e3
