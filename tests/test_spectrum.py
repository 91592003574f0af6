import math

import numpy as np
import pytest

from fesk import RecordError, analyse, check_record, read_record
from fesk.spectrum import folded_bin


def tone(ns, np_, amplitude=1.0, phase=0.3, offset=0.0, spurs=()):
    """A coherent sine plus spurs given as (bin, amplitude) pairs."""
    n = np.arange(ns)
    record = offset + amplitude * np.sin(2 * np.pi * np_ * n / ns + phase)
    for bin_, size in spurs:
        record += size * np.cos(2 * np.pi * bin_ * n / ns + 1.1)
    return record


# SIGNAL LEVEL
def test_pure_tone_amplitude_and_rms():
    result = analyse(tone(128, 61, amplitude=0.4), 128, 61)
    assert result.signal_amplitude == pytest.approx(0.4, rel=1e-9)
    assert result.signal_rms == pytest.approx(0.4 / math.sqrt(2), rel=1e-9)
    assert result.sfdr_dbc > 200


def test_offset_is_not_noise():
    result = analyse(tone(64, 7, offset=0.9, spurs=[(20, 1e-3)]), 64, 7)
    assert result.sinad_db == pytest.approx(60.0, abs=1e-6)


def test_nyquist_bin_counts_at_its_own_amplitude():
    ns = 32
    record = tone(ns, 3) + 1e-3 * np.cos(np.pi * np.arange(ns))
    result = analyse(record, ns, 3)
    assert result.spur_bin == ns // 2
    assert result.sfdr_dbc == pytest.approx(60.0, abs=1e-6)
    assert result.sinad_db == pytest.approx(20 * math.log10((1 / math.sqrt(2)) / 1e-3), abs=1e-6)


# DISTORTION
def test_third_harmonic_sets_sfdr_and_thd():
    ns, np_ = 128, 61
    hd3 = folded_bin(3 * np_, ns)
    result = analyse(tone(ns, np_, spurs=[(hd3, 10 ** (-60 / 20))]), ns, np_)
    assert hd3 == 55
    assert result.spur_bin == hd3
    assert result.sfdr_dbc == pytest.approx(60.0, abs=1e-6)
    assert result.thd_db == pytest.approx(-60.0, abs=1e-6)
    assert result.sinad_db == pytest.approx(60.0, abs=1e-6)
    assert result.snr_db > 200


@pytest.mark.parametrize("order", [(50, 60), (60, 50)])
def test_larger_spur_wins_in_either_order(order):
    ns, np_ = 128, 61
    bins = (folded_bin(2 * np_, ns), folded_bin(3 * np_, ns))
    spurs = [(b, 10 ** (-level / 20)) for b, level in zip(bins, order)]
    result = analyse(tone(ns, np_, spurs=spurs), ns, np_)
    worst = bins[order.index(50)]
    assert result.spur_bin == worst
    assert result.sfdr_dbc == pytest.approx(50.0, abs=1e-6)
    expected_thd = 10 * math.log10(10 ** (-5) + 10 ** (-6))
    assert result.thd_db == pytest.approx(expected_thd, abs=1e-6)


def test_snr_excludes_harmonics_and_sinad_includes_them():
    ns, np_ = 32, 3
    hd2 = folded_bin(2 * np_, ns)
    spurs = [(hd2, 10 ** (-50 / 20)), (13, 10 ** (-56 / 20))]
    result = analyse(tone(ns, np_, spurs=spurs), ns, np_)
    assert hd2 == 6
    assert result.snr_db == pytest.approx(56.0, abs=1e-6)
    assert result.thd_db == pytest.approx(-50.0, abs=1e-6)
    assert result.sinad_db == pytest.approx(-10 * math.log10(1e-5 + 10 ** (-5.6)), abs=1e-6)
    assert result.sfdr_dbc == pytest.approx(50.0, abs=1e-6)


def test_harmonics_fold_above_nyquist():
    assert folded_bin(3 * 61, 128) == 55
    assert folded_bin(2 * 61, 128) == 6
    assert folded_bin(10 * 3, 32) == 2


# ENOB
def test_enob_of_a_full_scale_record():
    ns, np_ = 1024, 487
    spurs = [(100, 10 ** (-(6.02 * 8 + 1.76) / 20))]
    result = analyse(tone(ns, np_, spurs=spurs), ns, np_, full_scale=2.0)
    assert result.enob == pytest.approx(8.0, abs=0.01)


def test_enob_is_referred_to_full_scale():
    ns, np_ = 128, 61
    quiet = analyse(tone(ns, np_, amplitude=0.5, spurs=[(20, 5e-4)]), ns, np_, full_scale=2.0)
    own = analyse(tone(ns, np_, amplitude=0.5, spurs=[(20, 5e-4)]), ns, np_)
    assert quiet.enob - own.enob == pytest.approx(1.0, abs=1e-9)


# BAD RECORDS AND PLANS
def test_wrong_length_fails():
    with pytest.raises(RecordError, match="expected Ns = 32"):
        analyse(tone(32, 3)[:31], 32, 3)


@pytest.mark.parametrize("ns, np_", [(32, 4), (128, 62), (64, 6)])
def test_reducible_plan_fails(ns, np_):
    with pytest.raises(RecordError, match="reducible"):
        check_record(np.zeros(ns), ns, np_)


@pytest.mark.parametrize("ns", [100, 48, 4])
def test_ns_must_be_a_power_of_two(ns):
    with pytest.raises(RecordError, match="power of two"):
        check_record(np.zeros(ns), ns, 3)


def test_np_beyond_nyquist_fails():
    with pytest.raises(RecordError, match="between 0 and Ns/2"):
        check_record(np.zeros(32), 32, 17)


def test_non_finite_sample_fails():
    record = tone(32, 3)
    record[5] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        analyse(record, 32, 3)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_record(tmp_path / "held.txt")


def test_garbled_record_file_fails(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("0.1\n0.2\nnot-a-number\n")
    with pytest.raises(RecordError, match=":3: cannot read"):
        read_record(path)


def test_empty_record_file_fails(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("# nothing\n")
    with pytest.raises(RecordError, match="empty"):
        read_record(path)


def test_record_file_round_trip(tmp_path):
    record = tone(32, 3, amplitude=0.2)
    path = tmp_path / "held.txt"
    path.write_text("".join(f"{index} {float(value)!r}\n" for index, value in enumerate(record)))
    assert np.array_equal(read_record(path, ns=32), record)
    with pytest.raises(RecordError, match="expected Ns = 64"):
        read_record(path, ns=64)
