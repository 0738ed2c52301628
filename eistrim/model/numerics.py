"""Numerics of the model's fits: least squares, polynomials, derivatives, a root search, the noise
integral, SPICE numbers, the settling time and the worst error."""

import math
import re

KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5


class ModelError(RuntimeError):
    pass


def least_squares(columns, values):
    """Coefficients x of min |sum x_k columns[k] - values|, by modified Gram-Schmidt."""
    count = len(values)
    if not columns or any(len(column) != count for column in columns) or count < len(columns):
        raise ModelError(f"a fit of {len(columns)} terms needs at least as many points; it has {count}")
    basis = []
    upper = [[0.0] * len(columns) for _ in columns]
    for index, column in enumerate(columns):
        vector = [float(value) for value in column]
        for previous, unit in enumerate(basis):
            projection = sum(a * b for a, b in zip(unit, vector))
            upper[previous][index] = projection
            vector = [a - projection * b for a, b in zip(vector, unit)]
        norm = math.sqrt(sum(a * a for a in vector))
        scale = math.sqrt(sum(float(a) ** 2 for a in column))
        if scale == 0 or norm <= 1e-12 * scale:
            raise ModelError(f"term {index} of the fit is not independent of the ones before it")
        upper[index][index] = norm
        basis.append([a / norm for a in vector])
    right = [sum(a * b for a, b in zip(unit, values)) for unit in basis]
    solution = [0.0] * len(columns)
    for row in reversed(range(len(columns))):
        solution[row] = (right[row] - sum(upper[row][k] * solution[k] for k in range(row + 1, len(columns)))) / upper[row][row]
    return solution


def fit_polynomial(temperatures, values, degree, centre):
    """Coefficients c0 .. cN of sum c_k (T - centre)^k."""
    return least_squares([[(temperature - centre) ** power for temperature in temperatures] for power in range(degree + 1)],
                         values)


def polynomial(coefficients, temperature, centre):
    return sum(coefficient * (temperature - centre) ** power for power, coefficient in enumerate(coefficients))


def worst_residual(coefficients, temperatures, values, centre):
    return max(abs(polynomial(coefficients, t, centre) - v) for t, v in zip(temperatures, values))


def central_difference(low, high, step):
    """The slope between two readings taken step below and step above a point: exact for a parabola."""
    if not step > 0:
        raise ModelError(f"a central difference needs a positive step, not {step}")
    return (high - low) / (2 * step)


def find_zero(function, low, high, tolerance, limit=60):
    """x in [low, high] with |function(x)| <= tolerance, by regula falsi (Illinois) on a bracket whose
    ends have opposite signs; the bracket's ends and their values are returned too, for the slope there."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low, (low, f_low, high, f_high)
    if f_high == 0:
        return high, (low, f_low, high, f_high)
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"no sign change between {low!r} ({f_low:.4g}) and {high!r} ({f_high:.4g})")
    # the Illinois rule halves the weight of an end kept twice running; its value stays as measured
    w_low, w_high = f_low, f_high
    side = 0
    for _ in range(limit):
        x = high - w_high * (high - low) / (w_high - w_low)
        f_x = function(x)
        if abs(f_x) <= tolerance:
            return x, (low, f_low, high, f_high)
        if (f_x > 0) == (f_high > 0):
            high, f_high, w_high = x, f_x, f_x
            if side == 1:
                w_low /= 2
            side = 1
        else:
            low, f_low, w_low = x, f_x, f_x
            if side == -1:
                w_high /= 2
            side = -1
    raise ModelError(f"no zero within {tolerance:.3g} after {limit} steps (bracket {low!r} to {high!r})")


def integrate(frequencies, power):
    """Trapezoid integral of a density over frequency (V^2/Hz over Hz gives V^2)."""
    if len(frequencies) != len(power) or len(frequencies) < 2:
        raise ModelError("an integral needs two points or more, as many densities as frequencies")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ModelError("the frequencies of an integral must rise")
    return sum((f1 - f0) * (p0 + p1) / 2 for f0, f1, p0, p1 in zip(frequencies, frequencies[1:], power, power[1:]))


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", text.strip(), re.IGNORECASE)
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def settle_time(times, volts, tolerance, hold):
    """Last time that volts lies outside tolerance (relative) of its final value; the run must
    stay inside for hold seconds after it."""
    if len(times) != len(volts) or len(times) < 2:
        raise ModelError("a settling time needs a waveform of two points or more")
    final = volts[-1]
    if not final > 0:
        raise ModelError(f"the waveform ends at {final} V")
    outside = [time for time, value in zip(times, volts) if abs(value / final - 1) > tolerance]
    if not outside:
        raise ModelError("the waveform starts within its tolerance: no start-up seen")
    if times[-1] - outside[-1] < hold:
        raise ModelError(f"the waveform settles {times[-1] - outside[-1]:.3g} s before its end, not the {hold:.3g} s asked")
    return outside[-1]


def crossing_time(times, volts, level):
    """First time that a rising waveform reaches level, interpolated between its points."""
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if v0 < level <= v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise ModelError(f"the waveform never rises through {level:g}")


def worst_error(model, transistors):
    """(index, model - transistors) of the largest magnitude of two equal-length lists of volts."""
    if len(model) != len(transistors) or not model:
        raise ModelError(f"{len(model)} model points against {len(transistors)} transistor points")
    errors = [a - b for a, b in zip(model, transistors)]
    if not all(map(math.isfinite, errors)):
        raise ModelError("a model or transistor point is not a number")
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return index, errors[index]
