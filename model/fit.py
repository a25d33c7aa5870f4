import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class FitError(Exception):
    pass


def _checked(frequency, values, source, complex_values=True):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex if complex_values else float)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise FitError(f"{source}: {frequency.size} frequencies against {values.size} values")
    if frequency.size < 2:
        raise FitError(f"{source}: {frequency.size} points are too few to fit")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{source}: frequencies are not positive and increasing")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{source}: values that are not finite")
    return frequency, values


def band(frequency, low, high, source="sweep"):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise FitError(f"{source}: fewer than two points between {low:g} and {high:g} Hz")
    return inside


# LUMPED ELEMENTS
def parallel_rc(frequency, admittance, source="admittance"):
    """Conductance and capacitance of Y = G + jwC, least squares over the points given."""
    frequency, admittance = _checked(frequency, admittance, source)
    omega = 2 * np.pi * frequency
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    return conductance, capacitance


def series_rc(frequency, impedance, source="impedance"):
    """Resistance and capacitance of Z = R + 1/(jwC), least squares over the points given."""
    frequency, impedance = _checked(frequency, impedance, source)
    inverse_omega = 1 / (2 * np.pi * frequency)
    resistance = float(np.mean(impedance.real))
    # Im Z = -1/(wC) = -elastance / w
    elastance = -float(np.sum(impedance.imag * inverse_omega) / np.sum(inverse_omega ** 2))
    if elastance <= 0:
        raise FitError(f"{source}: the reactance is not capacitive")
    if resistance <= 0:
        raise FitError(f"{source}: the resistance is not positive")
    return resistance, 1 / elastance


def one_pole(frequency, response, source="response"):
    """Low-frequency value and pole of H = h0 / (1 + jf/fp), fitted as 1/H = a + jf b."""
    frequency, response = _checked(frequency, response, source)
    if np.any(response == 0):
        raise FitError(f"{source}: response is zero at some frequency")
    inverse = 1 / response
    # real unknowns a (complex) and b (complex) with 1/H = a + j f b; for a real h0 and fp
    # a = 1/h0 and b = 1/(h0 fp) are real
    matrix = np.concatenate([np.column_stack([np.ones_like(frequency), np.zeros_like(frequency)]),
                             np.column_stack([np.zeros_like(frequency), frequency])])
    target = np.concatenate([inverse.real, inverse.imag])
    weights = 1 / np.concatenate([np.abs(inverse), np.abs(inverse)])
    solution, *_ = np.linalg.lstsq(matrix * weights[:, None], target * weights, rcond=None)
    a, b = solution
    if a == 0 or b == 0 or a * b < 0:
        raise FitError(f"{source}: no stable single pole fits the response")
    return float(1 / a), float(a / b)


def white_flicker(frequency, density, source="noise"):
    """White level and flicker coefficient of S = white + flicker / f, relative least squares."""
    frequency, density = _checked(frequency, density, source, complex_values=False)
    if np.any(density <= 0):
        raise FitError(f"{source}: the power density is not positive")
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    solution, *_ = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)
    white, flicker = (float(value) for value in solution)
    if white <= 0:
        raise FitError(f"{source}: the white level fits as {white:g}, not positive")
    return white, max(flicker, 0.0)


# T-NETWORK
def tee(y11, y12, y21, y22):
    """Series arms and shunt of a T from its short-circuit admittances."""
    y11, y12, y21, y22 = (np.asarray(value, dtype=complex) for value in (y11, y12, y21, y22))
    determinant = y11 * y22 - y12 * y21
    if np.any(np.abs(determinant) == 0):
        raise FitError("the two-port admittance matrix is singular")
    z11 = y22 / determinant
    z22 = y11 / determinant
    # a reciprocal network: the mean of both transfer terms
    z12 = -0.5 * (y12 + y21) / determinant
    return z11 - z12, z22 - z12, z12


def zero_frequency(rt, ct, rf1, rf2):
    return 1 / (2 * np.pi * (rt + rf1 * rf2 / (rf1 + rf2)) * ct)


def nearest_zero(codes, rf1, rf2, fled):
    """The peaking code whose zero is nearest fled in log frequency, as benches/trim.inc picks it."""
    if not codes:
        raise FitError("no peaking codes to trim from")
    best = None
    for code, (rt, ct) in sorted(codes.items()):
        miss = abs(np.log(zero_frequency(rt, ct, rf1, rf2) / fled))
        if best is None or miss < best[0]:
            best = (miss, code)
    return best[1]


# SINK
def sink_law(gate, current, thermal_voltage, source="sink sweep"):
    """EKV law of a degenerated sink, I = ispec ln^2(1 + exp((vg - vs - vth) / (2 n Ut))), vs = I rs.

    For each ispec of a log grid the gate voltage is linear in vth, n and rs, so the grid
    point with the least residual is taken.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.shape != current.shape or gate.size < 4:
        raise FitError(f"{source}: needs at least four matching gate and current points")
    if np.any(current <= 0):
        raise FitError(f"{source}: currents must be positive")
    if np.any(np.diff(current) <= 0):
        raise FitError(f"{source}: current does not rise with the gate voltage")
    best = None
    for ispec in np.logspace(-9, -4, 401):
        root = np.sqrt(current / ispec)
        # ln(exp(x) - 1) without overflow
        inversion = np.where(root > 30, root, np.log(np.expm1(np.minimum(root, 30))))
        matrix = np.column_stack([np.ones_like(gate), 2 * thermal_voltage * inversion, current])
        solution, *_ = np.linalg.lstsq(matrix, gate, rcond=None)
        residual = float(np.sum((matrix @ solution - gate) ** 2))
        if best is None or residual < best[0]:
            best = (residual, ispec, solution)
    residual, ispec, (threshold, slope, resistance) = best
    if slope <= 0 or resistance <= 0:
        raise FitError(f"{source}: fit gives slope factor {slope:g} and degeneration {resistance:g} Ohm")
    rms = np.sqrt(residual / gate.size)
    return {"ispec": float(ispec), "vth": float(threshold), "n": float(slope), "rs": float(resistance), "rms_v": float(rms)}


def sink_current(gate, ispec, vth, n, rs, thermal_voltage):
    """Current of the fitted sink law at each gate voltage, by bisection on the source voltage."""
    gate = np.atleast_1d(np.asarray(gate, dtype=float))
    low = np.zeros_like(gate)
    high = np.maximum(gate, 0) + 1.0
    for _ in range(200):
        source = 0.5 * (low + high)
        channel = ispec * np.log1p(np.exp((gate - source - vth) / (2 * n * thermal_voltage))) ** 2
        too_low = channel > source / rs
        low = np.where(too_low, source, low)
        high = np.where(too_low, high, source)
    return 0.5 * (low + high) / rs


# TIME RESPONSE
def first_order_time(time, signal, start, source="transient"):
    """Time from start until the signal covers 63.2% of its change, read from its final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise FitError(f"{source}: time and signal do not match")
    if not time[0] <= start < time[-1]:
        raise FitError(f"{source}: start {start:g} s is outside the run")
    before = signal[time <= start]
    initial = float(before[-1]) if before.size else float(signal[0])
    final = float(np.mean(signal[time >= time[0] + 0.95 * (time[-1] - time[0])]))
    change = final - initial
    if abs(change) <= 1e-6 * max(abs(final), abs(initial), 1e-30):
        raise FitError(f"{source}: the signal does not change after {start:g} s")
    progress = (signal - initial) / change
    after = np.nonzero((time > start) & (progress >= 1 - np.exp(-1)))[0]
    if after.size == 0:
        raise FitError(f"{source}: the signal never covers 63% of its change")
    index = after[0]
    fraction = (1 - np.exp(-1) - progress[index - 1]) / (progress[index] - progress[index - 1])
    crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
    return float(crossing - start)
