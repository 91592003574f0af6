import numpy as np
import pytest

from fesk import RecordError
from fesk.waveform import read_waveforms, read_wrdata, sample_at


def test_sample_at_interpolates_linearly():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 10.0, -10.0])
    assert sample_at(time, value, [0.5, 1.5]) == pytest.approx([5.0, 0.0])


def test_sample_outside_the_waveform_fails():
    with pytest.raises(RecordError, match="outside"):
        sample_at([0.0, 1.0], [0.0, 1.0], [1.5])


def test_time_must_increase():
    with pytest.raises(RecordError, match="strictly increasing"):
        sample_at([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], [0.5])


def test_wrdata_pairs(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 3.0\n 1e-9 2.0 1e-9 4.0\n")
    time, (first, second) = read_wrdata(path, columns=4)
    assert time == pytest.approx([0.0, 1e-9])
    assert first == pytest.approx([1.0, 2.0])
    assert second == pytest.approx([3.0, 4.0])


def test_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RecordError, match="no such waveform"):
        read_wrdata(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text("0.0 x\n")
    with pytest.raises(RecordError, match="cannot read"):
        read_wrdata(path)


def test_named_waveforms(tmp_path):
    path = tmp_path / "stress.dat"
    time = np.arange(100) * 1e-10
    rows = "\n".join(f" {t:.6e} {1.8:.4f} {t * 1e9:.6e}" for t in time)
    path.write_text(" time  avdd  V(xdut.xcore.A_p)\n" + rows + "\n")
    read_time, waves = read_waveforms(path)
    assert read_time == pytest.approx(time)
    assert set(waves) == {"avdd", "xdut.xcore.a_p"}
    assert waves["xdut.xcore.a_p"][10] == pytest.approx(1.0)
    assert waves["avdd"] == pytest.approx(np.full(100, 1.8))


@pytest.mark.parametrize("body, message", [
    (None, "wrote no waveforms"),
    ("0 1 2\n" * 99, r"\(99, 3\) values"),
    ("0 1\n" * 120, r"\(120, 2\) values for 3 columns"),
    ("0 1 2\n" * 50 + "0 x 2\n" + "0 1 2\n" * 50, "cannot read the waveforms"),
    ("0 1 2\n" * 50 + "0 nan 2\n" + "0 1 2\n" * 50, "not finite"),
])
def test_garbled_named_waveforms_fail(tmp_path, body, message):
    path = tmp_path / "stress.dat"
    if body is not None:
        path.write_text("time a b\n" + body)
    with pytest.raises(RecordError, match=message):
        read_waveforms(path)
