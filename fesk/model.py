"""Fitting the real-number model's parameters to block simulations."""

import math

import numpy as np

from .spectrum import RecordError

BOLTZMANN = 1.380649e-23
RESET_CODE = 32


class FitError(RecordError):
    """Block data from which a model parameter cannot be fitted."""


def _finite(name, *arrays):
    converted = []
    for array in arrays:
        try:
            values = np.asarray(array, dtype=float)
        except (TypeError, ValueError) as error:
            raise FitError(f"{name}: data is not numeric: {error}") from None
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise FitError(f"{name}: data is not a finite one-dimensional series")
        converted.append(values)
    if len({values.size for values in converted}) != 1:
        raise FitError(f"{name}: series of unequal length")
    return converted


# STATIC TRANSFER
def harmonics(inputs, outputs, amplitude, degree=5, points=4096):
    """First and third Fourier coefficients of a static transfer driven by amplitude cos(theta).

    A polynomial is fitted through the points up to a little beyond the amplitude, so a coarse
    set of DC levels serves as well as a fine sweep, and a bend far outside the swing does not
    pull the fit.
    """
    inputs, outputs = _finite("static transfer", inputs, outputs)
    if inputs.size < 5:
        raise FitError(f"static transfer: {inputs.size} points, at least 5 needed")
    if np.any(np.diff(inputs) <= 0):
        raise FitError("static transfer: the input does not rise monotonically")
    if not amplitude > 0 or inputs[0] > -amplitude or inputs[-1] < amplitude:
        raise FitError(f"static transfer: the levels {inputs[0]:.3f} to {inputs[-1]:.3f} V "
                       f"do not cover +-{amplitude:.3f} V")
    inside = np.abs(inputs) <= 1.15 * amplitude
    if np.count_nonzero(inside) < 5:
        inside = np.abs(inputs) <= np.sort(np.abs(inputs))[4]
    inputs, outputs = inputs[inside], outputs[inside]
    scale = max(abs(inputs[0]), abs(inputs[-1]))
    polynomial = np.polynomial.Polynomial.fit(inputs / scale, outputs, min(degree, inputs.size - 2))
    theta = 2 * math.pi * np.arange(points) / points
    values = polynomial(amplitude / scale * np.cos(theta))
    return 2 * np.mean(values * np.cos(theta)), 2 * np.mean(values * np.cos(3 * theta))


def harmonic_fit(inputs, outputs, amplitude):
    """Gain g and cubic c of y = g (x + c x^3) with the same fundamental and third harmonic.

    The fit holds at that amplitude rather than over the whole input range, and even-order
    terms and the offset drop out.
    """
    first, third = harmonics(inputs, outputs, amplitude)
    gain = (first - 3 * third) / amplitude
    if not gain > 0:
        raise FitError(f"static transfer: gain {gain:.4g} is not positive")
    return gain, 4 * third / (gain * amplitude ** 3)


def cascade(sampler_gain, sampler_cubic, follower_gain, follower_cubic):
    """Gain and cubic of the follower driven by the sampler, to first order in both cubics."""
    if not 0 < sampler_gain <= 1:
        raise FitError(f"charge-sharing ratio {sampler_gain:.4g} lies outside 0 to 1")
    return sampler_gain * follower_gain, sampler_cubic + follower_cubic * sampler_gain ** 2


def settling_fit(settled, held, amplitude):
    """settle_error e and settle_curve k of held = settled (1 - e - k settled^2) at one amplitude.

    settled is the follower's DC transfer at the held B, held the output at the next stage's
    sampling instant, both less their track level.
    """
    first, third = harmonics(settled, np.asarray(held, dtype=float) - np.asarray(settled, dtype=float),
                             amplitude)
    curve = -4 * third / amplitude ** 3
    return -(first - 3 * third) / amplitude, curve


# TRIM DAC
def trim_levels(codes, offset, scale, unit):
    """Output difference at each code, with the model's square-root law."""
    codes = np.asarray(codes, dtype=float)
    return offset - scale * (np.sqrt(1 + unit * codes) - math.sqrt(1 + unit * RESET_CODE))


def trim_fit(codes, levels):
    """Offset at the reset code, trim_scale and trim_unit of the model's trim law.

    For a given unit the law is linear in offset and scale, so the unit is searched on a
    grid and refined by golden section.
    """
    codes, levels = _finite("trim curve", codes, levels)
    if np.unique(codes).size < 4:
        raise FitError("trim curve: at least four codes are needed")
    if codes.min() < 0 or codes.max() > 63:
        raise FitError("trim curve: a code lies outside 0 to 63")

    def solve(unit):
        basis = np.column_stack([np.ones_like(codes),
                                 -(np.sqrt(1 + unit * codes) - math.sqrt(1 + unit * RESET_CODE))])
        coefficients, *_ = np.linalg.lstsq(basis, levels, rcond=None)
        return float(np.sum((basis @ coefficients - levels) ** 2)), coefficients

    grid = np.geomspace(1e-4, 10.0, 201)
    errors = [solve(unit)[0] for unit in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    unit = (low + high) / 2
    _, (offset, scale) = solve(unit)
    if not scale > 0:
        raise FitError(f"trim curve: the output does not fall with the code (scale {scale:.4g} V)")
    return float(offset), float(scale), float(unit)


# TRACKING
def on_resistance(drop, baseline, current):
    """S1's resistance from the drop across it with and without a test current."""
    drop, baseline = _finite("on-resistance", drop, baseline)
    if not current > 0:
        raise FitError("on-resistance: the test current must be positive")
    resistance = (drop - baseline) / current
    if np.any(resistance <= 0):
        raise FitError("on-resistance: a level gives no positive resistance")
    return resistance


def resistance_fit(levels, resistance):
    """Ron, its slope and its curvature against the side's input less the common mode."""
    levels, resistance = _finite("on-resistance", levels, resistance)
    if np.unique(levels).size < 3:
        raise FitError("on-resistance: at least three input levels are needed")
    curve, slope, value = np.polyfit(levels, resistance, 2)
    return float(value), float(slope), float(curve)


# CAPACITANCE AND NOISE
def capacitance(reactive_current, frequency):
    """Capacitance from the imaginary part of the current that 1 V of AC drives through it."""
    if not frequency > 0:
        raise FitError("capacitance: the frequency must be positive")
    value = abs(reactive_current) / (2 * math.pi * frequency)
    if not value > 0:
        raise FitError("capacitance: no current through the capacitor")
    return value


def sampled_noise(gain, capacitance_f, temperature_c):
    """Held-sample noise of outp - outn from the kT/C of both sampling capacitors."""
    if not capacitance_f > 0:
        raise FitError("sampled noise: the capacitance must be positive")
    kelvin = temperature_c + 273.15
    if not kelvin > 0:
        raise FitError(f"sampled noise: {temperature_c} C is below absolute zero")
    return gain * math.sqrt(2 * BOLTZMANN * kelvin / capacitance_f)
