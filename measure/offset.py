# The servo holds both inputs at the OTA's input common mode, about half the
# supply, and within the OTA's own offset of each other. A failed operating point
# can leave the servo off with inp pulled up to vpd, where the output offset is
# meaningless.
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
