"""Dynamic figures of a coherently sampled sine record.

The definitions follow E. Santin, "A Built-In Self-Test Technique for High Speed
Analog-to-Digital Converters" (PhD thesis, 2014), Section 2.3: one-sided DFT
spectra (Eqs. 2.9 to 2.15), coherent sampling with a power-of-two Ns and an odd
Np (Eqs. 2.16 to 2.18), SINAD, THD over harmonics 2 to 10, SNR, SFDR and ENOB
(Eqs. 2.23 to 2.33).
"""

import dataclasses
import math
from pathlib import Path

import numpy as np

HARMONICS = range(2, 11)


class RecordError(ValueError):
    """A record or its sampling plan that cannot give a valid spectrum."""


@dataclasses.dataclass(frozen=True)
class Spectrum:
    ns: int
    np: int
    signal_rms: float
    signal_amplitude: float
    sinad_db: float
    snr_db: float
    thd_db: float
    sfdr_dbc: float
    enob: float
    spur_bin: int  # bin of the largest spur
    rms: np.ndarray  # one-sided rms spectrum, bins 0 to ns/2


def check_record(samples, ns, np_):
    """Return the record as a float array, or raise RecordError."""
    if not isinstance(ns, (int, np.integer)) or ns < 8 or ns & (ns - 1):
        raise RecordError(f"Ns = {ns} is not a power of two of at least 8")
    if not isinstance(np_, (int, np.integer)) or not 0 < np_ < ns // 2:
        raise RecordError(f"Np = {np_} is not an integer between 0 and Ns/2 = {ns // 2}")
    if math.gcd(int(np_), int(ns)) != 1:
        raise RecordError(f"Np/Ns = {np_}/{ns} is reducible, so the record repeats samples")

    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"record is not numeric: {error}") from None
    if record.ndim != 1:
        raise RecordError(f"record has shape {record.shape}, expected one dimension")
    if record.size != ns:
        raise RecordError(f"record has {record.size} samples, expected Ns = {ns}")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not finite")
    return record


def one_sided(record):
    """Eqs. 2.9, 2.11, 2.12 and 2.14: magnitude and rms value of each bin from dc to fs/2."""
    ns = record.size
    magnitude = np.abs(np.fft.rfft(record)) / ns
    magnitude[1:ns // 2] *= 2
    rms = magnitude.copy()
    rms[1:ns // 2] /= math.sqrt(2)
    return magnitude, rms


def folded_bin(frequency_bin, ns):
    """Bin of a component at frequency_bin * fs / ns after folding into 0 to fs/2."""
    k = frequency_bin % ns
    return ns - k if k > ns // 2 else k


def analyse(samples, ns, np_, full_scale=None):
    """Dynamic figures of one record.

    full_scale is the peak-to-peak full-scale range in the record's units; with it,
    ENOB is referred to a full-scale input (thesis Eq. 2.33), otherwise to the
    record's own amplitude.
    """
    record = check_record(samples, ns, np_)
    magnitude, rms = one_sided(record)
    power = rms ** 2

    signal = power[np_]
    if signal <= 0:
        raise RecordError(f"record has no component at bin {np_}")

    harmonic_bins = sorted({folded_bin(h * np_, ns) for h in HARMONICS} - {0, np_})
    others = np.ones(ns // 2 + 1, dtype=bool)
    others[[0, np_]] = False
    non_harmonic = others.copy()
    non_harmonic[harmonic_bins] = False

    # SFDR compares magnitudes (Eq. 2.31); a Nyquist spur's rms equals its magnitude.
    spur_bin = int(np.flatnonzero(others)[np.argmax(magnitude[others])])

    sinad = _ratio_db(signal, power[others].sum())
    amplitude = math.sqrt(2 * signal)
    enob = (sinad - 20 * math.log10(math.sqrt(1.5))) / (20 * math.log10(2))
    if full_scale is not None:
        enob -= math.log2(amplitude / (full_scale / 2))

    return Spectrum(
        ns=ns,
        np=np_,
        signal_rms=math.sqrt(signal),
        signal_amplitude=amplitude,
        sinad_db=sinad,
        snr_db=_ratio_db(signal, power[non_harmonic].sum()),
        thd_db=-_ratio_db(signal, power[harmonic_bins].sum()),
        sfdr_dbc=_ratio_db(magnitude[np_] ** 2, magnitude[spur_bin] ** 2),
        enob=enob,
        spur_bin=spur_bin,
        rms=rms,
    )


def _ratio_db(power, reference):
    return math.inf if reference <= 0 else 10 * math.log10(power / reference)


def read_record(path, ns=None):
    """Read one sample a line (the last number on the line), with # comments."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")

    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            values.append(float(text.split()[-1]))
        except ValueError:
            raise RecordError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if not values:
        raise RecordError(f"{path}: the record is empty")
    if ns is not None and len(values) != ns:
        raise RecordError(f"{path}: {len(values)} samples, expected Ns = {ns}")
    return np.array(values)
