"""Fits of the behavioural model's parameters to block simulations."""

import math

import numpy as np

from .eye import EyeError, read_wrdata
from .trim import TrimError, hold_means


class FitError(ValueError):
    """A block record that cannot give a model parameter."""


def read_record(path, count):
    """Sweep axis and `count` vectors of a block record written by wrdata."""
    try:
        axis, values = read_wrdata(path)
    except EyeError as error:
        raise FitError(f"block record: {error}") from None
    if len(values) != count:
        raise FitError(f"block record {path}: {len(values)} vectors where {count} were expected")
    return axis, values


def check_sweep(x, y, what, points=4):
    """Return x and y as arrays of one sweep, with x strictly rising."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape:
        raise FitError(f"{what}: sweep {x.shape} and values {y.shape} must be one record of equal length")
    if x.size < points:
        raise FitError(f"{what}: {x.size} points, at least {points} are needed")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise FitError(f"{what}: record contains NaN or infinite values")
    if (np.diff(x) <= 0).any():
        index = int(np.argmax(np.diff(x) <= 0)) + 1
        raise FitError(f"{what}: sweep value {x[index]:.6g} does not rise from {x[index - 1]:.6g}")
    return x, y


def polynomial(x, y, degree, what, slope=None):
    """Least-squares polynomial coefficients, lowest order first.

    `slope` of -1 or +1 requires y to fall or rise over the whole sweep, which
    catches a flipped sign and a swapped pair of points.
    """
    x, y = check_sweep(x, y, what, points=degree + 2)
    if slope is not None:
        steps = np.diff(y) * slope
        if (steps <= 0).any():
            index = int(np.argmax(steps <= 0)) + 1
            direction = "fall" if slope < 0 else "rise"
            raise FitError(f"{what}: must {direction} with its input, but does not at {x[index]:.6g}")
    coefficients = np.polynomial.polynomial.polyfit(x, y, degree)
    return coefficients


def polynomial_error(x, y, coefficients):
    """Largest distance of the polynomial from the points."""
    return float(np.max(np.abs(np.polynomial.polynomial.polyval(np.asarray(x), coefficients) - np.asarray(y))))


def crossing(x, y, level, what):
    """First x at which y reaches `level`, by linear interpolation."""
    x, y = check_sweep(x, y, what, points=2)
    above = y >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise FitError(f"{what}: never reaches {level:.6g} (from {y.min():.6g} to {y.max():.6g})")
    index = int(changes[0])
    share = (level - y[index]) / (y[index + 1] - y[index])
    return float(x[index] + share * (x[index + 1] - x[index]))


def corners(freq, magnitude, what, reference_freq):
    """(low, high) -3 dB frequencies around the magnitude at `reference_freq`.

    low is None when the response is flat down to the first frequency (DC-coupled).
    """
    freq, magnitude = check_sweep(freq, magnitude, what, points=3)
    if (magnitude <= 0).any():
        raise FitError(f"{what}: magnitude must be positive")
    if not freq[0] <= reference_freq <= freq[-1]:
        raise FitError(f"{what}: reference {reference_freq:.6g} Hz outside the sweep")
    reference = float(np.interp(math.log(reference_freq), np.log(freq), magnitude))
    level = reference / math.sqrt(2)
    above = freq >= reference_freq
    high = crossing(np.log(freq[above]), level - magnitude[above], 0.0, f"{what} upper corner")
    below = freq <= reference_freq
    low = None
    if magnitude[below][0] < level:
        # walk down from the reference
        low = crossing(-np.log(freq[below][::-1]), level - magnitude[below][::-1], 0.0, f"{what} lower corner")
        low = math.exp(-low)
    return low, math.exp(high)


def _complex_least_squares(columns, target, weight):
    """Real solution of columns @ x = target, each row weighted, over real and imaginary parts."""
    terms = np.stack(columns, axis=1) * weight[:, None]
    rows = np.concatenate([terms.real, terms.imag])
    solution, *_ = np.linalg.lstsq(rows, np.concatenate([(target * weight).real, (target * weight).imag]), rcond=None)
    return solution


def coupling(freq, response, what):
    """Fit gain s tau / (1 + s tau) to a coupled gate's response; returns (tau, gain, error).

    From response (1 + s tau) = gain tau s, linear in tau and gain tau, each frequency weighted by
    the inverse of the response so that relative errors count alike; the error is the largest distance relative to the response.
    """
    freq, _ = check_sweep(freq, np.abs(response), what, points=4)
    response = np.asarray(response, dtype=complex)
    s = 2j * math.pi * freq
    product, time_constant = _complex_least_squares([s, -s * response], response, 1 / np.abs(response))
    if not time_constant > 0:
        raise FitError(f"{what}: fitted coupling time constant {time_constant:.3g} s is not positive")
    gain = product / time_constant
    model = gain * s * time_constant / (1 + s * time_constant)
    return float(time_constant), float(gain), float(np.max(np.abs(model - response) / np.abs(response)))


def boost(freq, response, what):
    """Fit gain (1 + boost / (1 + s tau)) to a response; returns (gain, boost, tau, error).

    The gain rises by the factor (1 + boost) below 1 / (2 pi tau), as a stage's does once a
    coupled load device lets go of its signal. From response (1 + s tau) = gain (1 + boost) +
    gain tau s, linear in tau, gain (1 + boost) and gain tau; the error is the largest distance
    relative to the response.
    """
    freq, _ = check_sweep(freq, np.abs(response), what, points=4)
    response = np.asarray(response, dtype=complex)
    s = 2j * math.pi * freq
    low, product, time_constant = _complex_least_squares([np.ones_like(s), s, -s * response], response,
                                                         1 / np.abs(response))
    if not time_constant > 0:
        raise FitError(f"{what}: fitted boost time constant {time_constant:.3g} s is not positive")
    gain = product / time_constant
    rise = low / gain - 1
    if not rise > -1:
        raise FitError(f"{what}: fitted low-frequency gain {low:.3g} is of the other sign to {gain:.3g}")
    model = gain * (1 + rise / (1 + s * time_constant))
    return float(gain), float(rise), float(time_constant), float(np.max(np.abs(model - response) / np.abs(response)))


def second_order(freq, response, what, iterations=6):
    """Fit (1 + zero s) / (1 + sum s + product s^2) to a complex response, after its own low-frequency gain.

    Returns (gain, zero, sum, product) in seconds, by Levy's linear least squares
    reweighted as Sanathanan and Koerner do, so that every frequency counts alike.
    Both poles must lie in the left half-plane.
    """
    freq, _ = check_sweep(freq, np.abs(response), what, points=5)
    response = np.asarray(response, dtype=complex)
    # frequency scaled to its top, so that the columns are alike in size
    scale = 2 * math.pi * freq[-1]
    s = 2j * math.pi * freq / scale
    b0, b1, a1, a2 = _levy(s, response, 2, iterations)
    if a1 > 0 and a2 <= 0:
        # a stage whose zero cancels one of its poles: one pole fits, and a second would go unstable
        b0, b1, a1, a2 = _levy(s, response, 1, iterations)
    model = (b0 + b1 * s) / (1 + a1 * s + a2 * s * s)
    error = float(np.max(np.abs(model - response)) / np.abs(response).max())
    b1, a1, a2 = b1 / scale, a1 / scale, a2 / scale ** 2
    if not (a1 > 0 and a2 >= 0):
        raise FitError(f"{what}: fitted poles are not stable (sum {a1:.3g} s, product {a2:.3g} s^2)")
    if b0 == 0:
        raise FitError(f"{what}: fitted gain is zero")
    return float(b0), float(b1 / b0), float(a1), float(a2), error


def _levy(s, response, order, iterations):
    """(b0, b1, a1, a2) of (b0 + b1 s) = H (1 + a1 s + a2 s^2), with a2 held at 0 for order 1."""
    weight = np.ones(s.size)
    for _ in range(iterations):
        columns = [np.ones_like(s), s, -response * s] + ([-response * s * s] if order == 2 else [])
        solution = _complex_least_squares(columns, response, weight)
        b0, b1, a1, a2 = (*solution, 0.0) if order == 1 else solution
        weight = 1 / np.abs(1 + a1 * s + a2 * s * s)
    return b0, b1, a1, a2


def tau(frequency):
    return 1 / (2 * math.pi * frequency)


def low_pass(time, signal, time_constant):
    """First-order low-pass of a record, exact for a signal linear between samples, starting settled."""
    time, signal = check_sweep(time, signal, "low-pass record", points=2)
    if not time_constant > 0:
        raise FitError(f"time constant must be positive, got {time_constant}")
    out = np.empty_like(signal)
    out[0] = signal[0]
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        decay = math.exp(-step / time_constant)
        slope = (signal[index] - signal[index - 1]) / step
        # exact response to a ramp from signal[index - 1]
        out[index] = (signal[index] - slope * time_constant
                      + (out[index - 1] - signal[index - 1] + slope * time_constant) * decay)
    return out


def staircase(count, order=None):
    """Palindromic hold order over `count` levels, so that a linear drift cancels in each level's mean.

    The first half alternates about the middle, which keeps the running sum of the
    swing small for a coupled input.
    """
    if count < 2:
        raise FitError(f"a staircase needs two levels or more, got {count}")
    middle = (count - 1) / 2
    first = sorted(range(count), key=lambda level: (abs(level - middle), level))
    return tuple(first + first[::-1])


def hold_points(time, inputs, outputs, start, hold, order, window=0.4):
    """Mean input and output of each level of a hold record, levels in order 0 .. count-1."""
    try:
        x = hold_means(time, inputs, start, hold, order, window)
        y = hold_means(time, outputs, start, hold, order, window)
    except TrimError as error:
        raise FitError(f"hold record: {error}") from None
    return np.array(x), np.array(y)


def pga_surface(x, y, current, degree_x=5, degree_y=2):
    """Coefficients c[i][j] of current = sum c[i][j] x^i y^j, least squares."""
    x = np.asarray(x, dtype=float).ravel()
    y = np.asarray(y, dtype=float).ravel()
    current = np.asarray(current, dtype=float).ravel()
    if not (x.shape == y.shape == current.shape) or x.size < (degree_x + 1) * (degree_y + 1) * 2:
        raise FitError(f"PGA surface: {x.size} points for {(degree_x + 1) * (degree_y + 1)} coefficients")
    if not (np.isfinite(x).all() and np.isfinite(y).all() and np.isfinite(current).all()):
        raise FitError("PGA surface: record contains NaN or infinite values")
    terms = np.array([x ** i * y ** j for j in range(degree_y + 1) for i in range(degree_x + 1)]).T
    solution, *_ = np.linalg.lstsq(terms, current, rcond=None)
    error = float(np.max(np.abs(terms @ solution - current)))
    return solution.reshape(degree_y + 1, degree_x + 1).T, error


def slope(x, y, what):
    """Least-squares slope of a sweep."""
    x, y = check_sweep(x, y, what, points=2)
    return float(np.polyfit(x, y, 1)[0])


def model_card(name, parameters):
    """An ngspice .model card for sawlm_model with the given parameters."""
    words = [f"{key}={value:.10g}" for key, value in sorted(parameters.items())]
    lines = [f".model {name} sawlm_model"]
    line = "+"
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)
