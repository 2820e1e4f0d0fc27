"""Fits shared by the model's blocks: smooth functions of the Verilog-A modules and curve checks."""

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_Q = 8.617333262e-5


class FitError(Exception):
    """A curve that is missing, garbled or cannot be fitted."""


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def limexp(x):
    """exp as OpenVAF's limexp: linear above an argument of 80."""
    x = np.asarray(x, dtype=float)
    clipped = np.minimum(x, 80.0)
    return np.where(x > 80.0, np.exp(80.0) * (1 + x - 80.0), np.exp(clipped))


def softplus(x, width):
    """width * ln(1 + exp(x / width)), the smooth overdrive of the modules, in its overflow-free form."""
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0.0) + width * np.log1p(np.exp(-np.abs(x) / width))


def sigmoid(x):
    """1 / (1 + exp(-x)), written with tanh as the modules have it."""
    return 0.5 * (1.0 + np.tanh(0.5 * np.asarray(x, dtype=float)))


def curve(x, y, name, increasing=None, least=3):
    """Checked float arrays of one curve: same length, enough finite points, x strictly ordered."""
    if x is None or y is None:
        raise FitError(f"{name}: missing")
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: not numbers") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"{name}: {x.shape} and {y.shape} points do not pair")
    if len(x) < least:
        raise FitError(f"{name}: {len(x)} points, at least {least} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: a value is not finite")
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise FitError(f"{name}: the swept variable is not monotonic")
    if increasing is not None:
        rising = np.diff(y) >= -1e-12 * np.max(np.abs(y))
        if increasing and not np.all(rising):
            raise FitError(f"{name}: the curve is not monotonic")
    return x, y


def solve(residuals, start, lower, upper, evaluations=400):
    """Bounded least squares from a fixed start, limited by a count of evaluations."""
    result = least_squares(residuals, np.asarray(start, dtype=float), bounds=(lower, upper),
                           max_nfev=evaluations, x_scale="jac")
    if not np.all(np.isfinite(result.x)):
        raise FitError("the fit diverged")
    return result.x


def exponential_decay(time, values, start=None):
    """Fit values = offset + amplitude * exp(-(t - t0) / tau) over t >= start; returns (tau, amplitude, offset).

    The amplitude is the value at the first point used, less the offset.
    """
    time, values = curve(time, values, "decay", least=8)
    if start is not None:
        keep = time >= start
        time, values = time[keep], values[keep]
        if len(time) < 8:
            raise FitError("decay: fewer than 8 points after the start")
    t0 = time[0]
    span = time[-1] - t0
    offset0 = values[-1]
    amplitude0 = values[0] - offset0
    if amplitude0 == 0:
        raise FitError("decay: the curve does not move")

    # the time constant from where the curve has fallen to 1/e, a fixed start for the fit
    target = offset0 + amplitude0 / np.e
    moved = np.nonzero((values - target) * np.sign(amplitude0) <= 0)[0]
    tau0 = (time[moved[0]] - t0) if len(moved) else span / 3
    tau0 = max(tau0, span / 1000)
    scale = abs(amplitude0)

    def residuals(p):
        tau, amplitude, offset = p
        return (offset + amplitude * np.exp(-(time - t0) / tau) - values) / scale

    tau, amplitude, offset = solve(
        residuals, [tau0, amplitude0, offset0],
        [span / 1e4, -10 * scale, offset0 - 10 * scale], [span * 10, 10 * scale, offset0 + 10 * scale])
    return float(tau), float(amplitude), float(offset)


def diode(voltage, current, temp_c, series=True):
    """Fit current = is * (exp(vj / (n vt)) - 1) with voltage = vj + current * rs; returns (is, n, rs).

    The voltage is the forward voltage (positive), the current positive. Points below 1 pA are left out.
    """
    voltage, current = curve(voltage, current, "diode", least=4)
    keep = current > 1e-12
    voltage, current = voltage[keep], current[keep]
    if len(voltage) < 4:
        raise FitError("diode: fewer than 4 points above 1 pA")
    vt = thermal_voltage(temp_c)

    # a start from the two lowest points, where the series resistance does not count
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    slope = (np.log(current[1]) - np.log(current[0])) / (voltage[1] - voltage[0])
    n0 = float(np.clip(1 / (slope * vt), 0.8, 4)) if slope > 0 else 1.5
    is0 = float(current[0] / np.expm1(voltage[0] / (n0 * vt)))
    rs0 = 0.1 * voltage[-1] / current[-1]

    def model(p):
        log_is, n, rs = p
        junction = voltage - current * rs
        return np.log(np.exp(log_is) * np.expm1(np.maximum(junction, -1) / (n * vt)) + 1e-30)

    def residuals(p):
        return model(p) - np.log(current)

    if series:
        log_is, n, rs = solve(residuals, [np.log(max(is0, 1e-30)), n0, rs0],
                              [np.log(1e-40), 0.5, 0.0], [np.log(1.0), 6.0, 10 * voltage[-1] / current[-1]])
    else:
        log_is, n = solve(lambda p: residuals([p[0], p[1], 0.0]), [np.log(max(is0, 1e-30)), n0],
                          [np.log(1e-40), 0.5], [np.log(1.0), 6.0])
        rs = 0.0
    return float(np.exp(log_is)), float(n), float(rs)


def diode_current(voltage, is_, n, rs, temp_c, iterations=100):
    """Current of the diode law with series resistance at each voltage (bisection on the junction, fixed count)."""
    voltage = np.asarray(voltage, dtype=float)
    vt = thermal_voltage(temp_c)
    if rs == 0:
        return is_ * np.expm1(voltage / (n * vt))

    # the junction voltage lies between the whole voltage and zero
    low = np.minimum(voltage, 0.0)
    high = np.maximum(voltage, 0.0)
    for _ in range(iterations):
        junction = 0.5 * (low + high)
        excess = junction + is_ * np.expm1(junction / (n * vt)) * rs - voltage
        high = np.where(excess > 0, junction, high)
        low = np.where(excess > 0, low, junction)
    return is_ * np.expm1(0.5 * (low + high) / (n * vt))
