import dataclasses
import math

import numpy as np

from .spectrum import RecordError
from .waveform import read_waveforms, wave_name

SINE_POINTS = 64
# Below this the DFT shows only rounding, so a spur that cancels exactly reads as the floor
HARMONIC_FLOOR_DBC = -200.0


class WindowError(RecordError):
    """A sweep or held record from which a window figure cannot be formed."""


@dataclasses.dataclass(frozen=True)
class Window:
    low: float
    high: float
    low_limit: str  # device that ends the window at its low edge, "" at the end of the sweep
    high_limit: str
    empty: bool = False


# READING
def read_table(path, names):
    """The scale (the first column) and each named vector of an ngspice wrdata table with a header row."""
    scale, waves = read_waveforms(path, min_rows=2)
    missing = [name for name in names if wave_name(name) not in waves]
    if missing:
        raise WindowError(f"{path}: no column for " + ", ".join(missing[:3]))
    return scale, {name: waves[wave_name(name)] for name in names}


def _series(b, *curves):
    b = np.asarray(b, dtype=float)
    converted = [np.asarray(curve, dtype=float) for curve in curves]
    if b.ndim != 1 or b.size < 2 or np.any(np.diff(b) <= 0):
        raise WindowError("the sweep is not a strictly increasing series of at least 2 points")
    for curve in converted:
        if curve.shape != b.shape or not np.all(np.isfinite(curve)):
            raise WindowError("a curve does not match its sweep or holds a value that is not finite")
    return b, converted


# WINDOW
def find_window(b, margins, minimum, centre):
    """The range of B around centre over which every device keeps minimum of Vds - Vdsat.

    margins maps each device to its margin over the sweep b. The window is the passing run of
    the sweep nearest centre, with its edges interpolated where the least margin crosses
    minimum, and each edge names the device with the least margin just outside it. Where no
    point passes, the window is empty and sits at the point of the largest least margin.
    """
    if not margins:
        raise WindowError("no device margins")
    names = list(margins)
    b, curves = _series(b, *(margins[name] for name in names))
    if not b[0] <= centre <= b[-1]:
        raise WindowError(f"the held common mode {centre:.3f} V is outside the sweep")
    table = np.vstack(curves)
    least = table.min(axis=0)
    passing = least >= minimum

    def limit(index):
        return names[int(np.argmin(table[:, index]))]

    if not passing.any():
        best = np.flatnonzero(least == least.max())
        index = int(best[np.argmin(np.abs(b[best] - centre))])
        return Window(b[index], b[index], limit(index), limit(index), empty=True)

    candidates = np.flatnonzero(passing)
    start = int(candidates[np.argmin(np.abs(b[candidates] - centre))])
    low_index = start
    while low_index > 0 and passing[low_index - 1]:
        low_index -= 1
    high_index = start
    while high_index < b.size - 1 and passing[high_index + 1]:
        high_index += 1

    def crossing(inside, outside):
        share = (least[inside] - minimum) / (least[inside] - least[outside])
        return b[inside] + share * (b[outside] - b[inside])

    low, low_limit = b[0], ""
    if low_index > 0:
        low, low_limit = crossing(low_index, low_index - 1), limit(low_index - 1)
    high, high_limit = b[-1], ""
    if high_index < b.size - 1:
        high, high_limit = crossing(high_index, high_index + 1), limit(high_index + 1)
    return Window(float(low), float(high), low_limit, high_limit)


def window_margin(window, need_low, need_high):
    """The smaller margin of the two ends: need_low - low and high - need_high."""
    return min(need_low - window.low, window.high - need_high)


def least_between(b, values, low, high):
    """The least value of a curve over [low, high], its interpolated ends included."""
    b, (values,) = _series(b, values)
    if not b[0] <= low <= high <= b[-1]:
        raise WindowError(f"{low:.3f} to {high:.3f} V is not inside the sweep of {b[0]:.3f} to {b[-1]:.3f} V")
    inside = values[(b >= low) & (b <= high)]
    ends = np.interp([low, high], b, values)
    return float(min(inside.min(initial=math.inf), ends.min()))


# DISTORTION
def sine_levels(centre, amplitude, count=SINE_POINTS):
    """One period of a sine about centre, count points."""
    return centre + amplitude * np.sin(2 * np.pi * np.arange(count) / count)


def harmonic_dbc(record, harmonic):
    """A harmonic of a one-period record against its fundamental, in dBc."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 2 * harmonic + 2 or not np.all(np.isfinite(record)):
        raise WindowError(f"a record of {record.size} points cannot show harmonic {harmonic}")
    spectrum = np.abs(np.fft.rfft(record))
    if spectrum[1] <= 0:
        raise WindowError("the record has no fundamental")
    ratio = spectrum[harmonic] / spectrum[1]
    return max(20 * math.log10(ratio) if ratio > 0 else -math.inf, HARMONIC_FLOOR_DBC)


def _on_curve(b, out, levels):
    b, (out,) = _series(b, out)
    if levels.min() < b[0] or levels.max() > b[-1]:
        raise WindowError(f"the sine from {levels.min():.3f} to {levels.max():.3f} V leaves the sweep")
    return np.interp(levels, b, out)


def transfer_harmonic(b, out, centre, amplitude, harmonic=3):
    """Harmonic of a DC transfer out(b) driven by a sine of amplitude about centre, in dBc."""
    return harmonic_dbc(_on_curve(b, out, sine_levels(centre, amplitude)), harmonic)


def difference_harmonic(b, out_p, out_n, centre, amplitude, harmonic=2):
    """Harmonic of outp - outn, where side p drives outn from B_p and side n drives outp from B_n.

    In hold B_p and B_n move in opposite directions about the same centre, so even harmonics
    cancel in the difference unless the two transfers differ.
    """
    levels = sine_levels(centre, amplitude)
    difference = _on_curve(b, out_n, 2 * centre - levels) - _on_curve(b, out_p, levels)
    return harmonic_dbc(difference, harmonic)


# FIGURES
def worst(cases, key):
    """The case with the least key, the first of equals."""
    cases = list(cases)
    if not cases:
        raise WindowError("no cases to compare")
    return min(cases, key=key)


def needed_range(held, budget):
    """Lowest and highest held B with the VCMI budget either side, and the sine they imply."""
    held = np.asarray(held, dtype=float)
    if held.size < 2 or not np.all(np.isfinite(held)):
        raise WindowError("no held B values to set the needed range")
    return {"low": held.min() - budget, "high": held.max() + budget,
            "centre": (held.min() + held.max()) / 2, "amplitude": (held.max() - held.min()) / 2}


@dataclasses.dataclass(frozen=True)
class Sweep:
    """One DC sweep of both B together at one trim code."""
    b: np.ndarray
    follower: dict  # side -> device -> Vds - Vdsat over b
    out: dict  # side -> the follower's output over b
    trim: dict  # trim DAC device -> (Vds - Vdsat, |drain current|) over b
    vcmi: float


def figures(sweeps, held, minimum, budget, sources, balanced):
    """The window bench's figures from its DC sweeps and the held B values of its transient.

    sweeps maps each trim code to its Sweep, sources names the follower's current sources, and
    balanced is the code at which the two sides match. Returns the figures and lines that name
    the worst cases.
    """
    if balanced not in sweeps:
        raise WindowError(f"no sweep at code {balanced}")
    need = needed_range(held, budget)
    cases = []
    for code, sweep in sweeps.items():
        for side, margins in sweep.follower.items():
            window = find_window(sweep.b, margins, minimum, need["centre"])
            cases.append((code, side, window))
    lows = worst(cases, key=lambda case: -case[2].low)
    highs = worst(cases, key=lambda case: case[2].high)
    margin = worst(cases, key=lambda case: window_margin(case[2], need["low"], need["high"]))

    source = worst(((least_between(sweep.b, sweep.follower[side][name], need["low"], need["high"]), code, side, name)
                    for code, sweep in sweeps.items() for side in sweep.follower for name in sources),
                   key=lambda case: case[0])

    # A switched-off branch (the X_p cascode at code 0) carries no current, so its Vds - Vdsat
    # means nothing; a device under a thousandth of the cell's largest current is left out.
    trim = []
    for code, sweep in sweeps.items():
        if not sweep.trim:
            raise WindowError(f"no trim DAC devices in the sweep at code {code}")
        largest = max(current.max() for _, current in sweep.trim.values())
        for name, (values, current) in sweep.trim.items():
            if current.max() >= 1e-3 * largest:
                trim.append((least_between(sweep.b, values, need["low"], need["high"]), code, name))
    dac = worst(trim, key=lambda case: case[0])

    distortion = worst(((transfer_harmonic(sweep.b, sweep.out[side], need["centre"], need["amplitude"], 3), code, side)
                        for code, sweep in sweeps.items() for side in sweep.out),
                       key=lambda case: -case[0])
    middle = sweeps[balanced]
    difference = difference_harmonic(middle.b, middle.out["p"], middle.out["n"], need["centre"], need["amplitude"], 2)

    errors = [(middle.vcmi - (window.low + window.high) / 2, side)
              for code, side, window in cases if code == balanced]
    error = worst(errors, key=lambda case: -abs(case[0]))

    notes = [f"needed B {need['low']:.4f} to {need['high']:.4f} V: held B {need['low'] + budget:.4f} to "
             f"{need['high'] - budget:.4f} V and {budget * 1e3:.0f} mV of VCMI error each side"]
    for code, side, window in cases:
        if window.empty:
            notes.append(f"code {code}, side {side}: no B keeps {minimum * 1e3:.0f} mV on every device, "
                         f"the best is {window.low:.4f} V, held down by {window.low_limit}")
        else:
            notes.append(f"code {code}, side {side}: window {window.low:.4f} to {window.high:.4f} V, "
                         f"ends set by {window.low_limit or 'the sweep'} and {window.high_limit or 'the sweep'}")
    code, side, window = margin
    end = "low" if need["low"] - window.low <= window.high - need["high"] else "high"
    device = window.low_limit if end == "low" else window.high_limit
    if window.empty:
        notes.append(f"least window margin: side {side}, code {code}, where the window is empty")
    else:
        notes.append(f"least window margin: side {side}, code {code}, {end} end, set by {device or 'the end of the sweep'}")
    empty = [side for code, side, window in cases if code == balanced and window.empty]
    notes += [
        f"least source margin: {source[3]} of side {source[2]} at code {source[1]}",
        f"least trim DAC margin: {dac[2]} at code {dac[1]}",
        f"worst HD3: side {distortion[2]} at code {distortion[1]}; VCMI error worst on side {error[1]}"
        + (f", taken against the best point of the empty window on side {' and '.join(empty)}" if empty else ""),
    ]
    if difference <= HARMONIC_FLOOR_DBC:
        notes.append(f"HD2 of outp - outn at the floor of {HARMONIC_FLOOR_DBC:.0f} dBc: the two sides' transfers are equal")
    values = {
        "window_low_v": lows[2].low,
        "window_high_v": highs[2].high,
        "need_low_v": need["low"],
        "need_high_v": need["high"],
        "margin_mv": 1e3 * window_margin(window, need["low"], need["high"]),
        "source_margin_mv": 1e3 * source[0],
        "dac_margin_mv": 1e3 * dac[0],
        "hd3_dbc": distortion[0],
        "hd2_difference_dbc": difference,
        "vcmi_error_mv": 1e3 * error[0],
    }
    return values, notes
