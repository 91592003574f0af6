import math

import numpy as np
import pytest

from fesk import RecordError
from fesk.window import (HARMONIC_FLOOR_DBC, Sweep, WindowError, difference_harmonic, figures, find_window,
                         harmonic_dbc, least_between, needed_range, read_table, sine_levels, transfer_harmonic)

B = np.round(np.arange(-0.25, 1.8001, 0.005), 6)


def cubic_hd3(a1, a3, amplitude):
    return 20 * math.log10(abs(a3) * amplitude ** 3 / 4 / (a1 * amplitude + 3 * a3 * amplitude ** 3 / 4))


# DISTORTION
def test_cubic_gives_its_third_harmonic():
    centre, amplitude = 0.55, 0.21
    for a3 in (0.02, -0.02, 0.04):
        out = 0.4 + 0.95 * (B - centre) + a3 * (B - centre) ** 3
        expected = cubic_hd3(0.95, a3, amplitude)
        assert transfer_harmonic(B, out, centre, amplitude, 3) == pytest.approx(expected, abs=0.01)
    doubled = transfer_harmonic(B, 0.95 * (B - centre) + 0.04 * (B - centre) ** 3, centre, amplitude, 3)
    single = transfer_harmonic(B, 0.95 * (B - centre) + 0.02 * (B - centre) ** 3, centre, amplitude, 3)
    assert doubled - single == pytest.approx(20 * math.log10(2), abs=0.02)


def test_harmonic_of_a_pure_record_sits_at_the_floor():
    assert harmonic_dbc(np.sin(2 * np.pi * np.arange(64) / 64), 3) == HARMONIC_FLOOR_DBC
    assert harmonic_dbc(np.sin(2 * np.pi * np.arange(64) / 64) + 1e-3 * np.cos(6 * np.pi * np.arange(64) / 64), 3) \
        == pytest.approx(-60.0, abs=1e-6)


def test_difference_cancels_equal_sides_and_shows_a_quadratic():
    centre, amplitude, quadratic = 0.55, 0.2, 0.05
    same = 0.95 * (B - centre) + 0.3 * (B - centre) ** 2
    assert difference_harmonic(B, same, same, centre, amplitude, 2) == HARMONIC_FLOOR_DBC
    skewed = 0.95 * (B - centre) + quadratic * (B - centre) ** 2
    plain = 0.95 * (B - centre)
    # outp - outn = -1.9 a s - q a^2 s^2, so HD2 is (q a^2 / 2) / (1.9 a)
    expected = 20 * math.log10(quadratic * amplitude / 2 / 1.9)
    assert difference_harmonic(B, skewed, plain, centre, amplitude, 2) == pytest.approx(expected, abs=0.01)
    assert difference_harmonic(B, plain, skewed, centre, amplitude, 2) == pytest.approx(expected, abs=0.01)


def test_sine_must_stay_on_the_curve():
    with pytest.raises(WindowError, match="leaves the sweep"):
        transfer_harmonic(B, B, 1.7, 0.2, 3)
    assert sine_levels(0.5, 0.1, 4) == pytest.approx([0.5, 0.6, 0.5, 0.4])


@pytest.mark.parametrize("record", [np.zeros(64), np.full(64, np.nan), np.ones(4)])
def test_harmonic_of_a_bad_record_fails(record):
    with pytest.raises(WindowError):
        harmonic_dbc(record, 3)


# WINDOW
def ramps():
    """Two devices: one loses its margin below 0.25 V, the other above 0.85 V."""
    return {"M1": B - 0.2, "I1": 0.9 - B}


@pytest.mark.parametrize("order", [("M1", "I1"), ("I1", "M1")])
def test_window_edges_and_limits_in_either_order(order):
    margins = {name: ramps()[name] for name in order}
    window = find_window(B, margins, 0.05, 0.55)
    assert window.low == pytest.approx(0.25, abs=1e-9)
    assert window.high == pytest.approx(0.85, abs=1e-9)
    assert (window.low_limit, window.high_limit) == ("M1", "I1")
    assert not window.empty


def test_window_takes_the_run_nearest_the_centre():
    margins = {"M1": np.where((B > 0.1) & (B < 0.3), 0.2, 0.0) + np.where((B > 0.5) & (B < 0.9), 0.2, 0.0)}
    window = find_window(B, margins, 0.05, 0.45)
    assert 0.49 < window.low < 0.51 and 0.89 < window.high < 0.91


def test_window_reaching_the_sweep_end_has_no_limit():
    window = find_window(B, {"I2": np.full(B.size, 0.3)}, 0.05, 0.5)
    assert (window.low, window.high, window.low_limit, window.high_limit) == (B[0], B[-1], "", "")


def test_empty_window_sits_at_the_best_point():
    margins = {"MSH": 0.02 - 0.1 * np.abs(B - 0.7), "M1": 0.3 - np.abs(B - 0.7)}
    window = find_window(B, margins, 0.05, 0.5)
    assert window.empty
    assert window.low == window.high == pytest.approx(0.7, abs=1e-9)
    assert window.low_limit == "MSH"


@pytest.mark.parametrize("b, margins, centre, message", [
    (B, {}, 0.5, "no device margins"),
    (B, {"M1": B[:-1]}, 0.5, "does not match"),
    (B, {"M1": np.where(B > 1, np.nan, B)}, 0.5, "not finite"),
    (B[::-1], {"M1": B}, 0.5, "strictly increasing"),
    (B, {"M1": B}, 2.5, "outside the sweep"),
])
def test_window_from_bad_margins_fails(b, margins, centre, message):
    with pytest.raises(WindowError, match=message):
        find_window(b, margins, 0.05, centre)


def test_least_between_counts_the_interpolated_ends():
    assert least_between(B, B, 0.3321, 0.8) == pytest.approx(0.3321, abs=1e-12)
    assert least_between(B, -(B - 0.5) ** 2, 0.4, 0.6) == pytest.approx(-0.01, abs=1e-9)
    with pytest.raises(WindowError, match="not inside the sweep"):
        least_between(B, B, -0.3, 0.5)


def test_needed_range_and_its_sine():
    need = needed_range([0.37, 0.79, 0.38, 0.78], 0.03)
    assert need == pytest.approx({"low": 0.34, "high": 0.82, "centre": 0.58, "amplitude": 0.21})
    for held in ([], [0.4], [0.4, np.nan]):
        with pytest.raises(WindowError, match="no held B"):
            needed_range(held, 0.03)


# FIGURES
def sweep(follower_p, follower_n, out_p=None, out_n=None, trim=None, vcmi=0.65):
    out = {"p": B if out_p is None else out_p, "n": B if out_n is None else out_n}
    trim = trim or {"unit": (np.full(B.size, 0.2), np.full(B.size, 4e-6))}
    return Sweep(B, {"p": follower_p, "n": follower_n}, out, trim, vcmi)


def follower(low_edge, high_edge, sources=0.3):
    return {"M1": B - low_edge + 0.05, "I1": high_edge - B + 0.05, "I2": np.full(B.size, sources),
            "MSH": np.full(B.size, sources), "M2": np.full(B.size, 1.0)}


HELD = [0.40, 0.80, 0.41, 0.79]  # needed range 0.37 to 0.83 V


@pytest.mark.parametrize("worst_first", [True, False])
def test_figures_pick_the_worst_case_in_either_order(worst_first):
    worse = {"p": follower(0.35, 0.95, sources=0.07), "n": follower(0.30, 1.00)}
    better = {"p": follower(0.30, 1.00), "n": follower(0.30, 0.86, sources=0.15)}
    codes = [(0, worse), (63, better)] if worst_first else [(63, better), (0, worse)]
    sweeps = {code: sweep(sides["p"], sides["n"]) for code, sides in codes}
    sweeps[32] = sweep(follower(0.30, 1.00), follower(0.30, 1.00), vcmi=0.60)
    values, notes = figures(sweeps, HELD, 0.05, 0.03, ("I1", "I2", "MSH"), 32)
    assert values["need_low_v"] == pytest.approx(0.37) and values["need_high_v"] == pytest.approx(0.83)
    assert values["window_low_v"] == pytest.approx(0.35, abs=1e-9)
    assert values["window_high_v"] == pytest.approx(0.86, abs=1e-9)
    assert values["margin_mv"] == pytest.approx(20.0, abs=1e-6)
    assert values["source_margin_mv"] == pytest.approx(70.0, abs=1e-6)
    assert values["vcmi_error_mv"] == pytest.approx(-50.0, abs=1e-6)
    assert "least window margin: side p, code 0, low end, set by M1" in notes
    assert "least source margin: I2 of side p at code 0" in notes


def test_trim_margin_leaves_out_a_branch_without_current():
    trim = {"xdut.xdac.xmcp": (np.full(B.size, -0.04), np.full(B.size, 1e-12)),
            "xdut.xdac.xmu0": (np.full(B.size, 0.03), np.full(B.size, 4e-6)),
            "xdut.xdac.xmu5": (np.full(B.size, 0.09), np.full(B.size, 130e-6))}
    sweeps = {32: sweep(follower(0.3, 1.0), follower(0.3, 1.0), trim=trim)}
    values, notes = figures(sweeps, HELD, 0.05, 0.03, ("I1", "I2", "MSH"), 32)
    assert values["dac_margin_mv"] == pytest.approx(30.0, abs=1e-6)
    assert "least trim DAC margin: xdut.xdac.xmu0 at code 32" in notes


@pytest.mark.parametrize("worse_side", ["p", "n"])
def test_figures_take_the_worse_follower_distortion(worse_side):
    centre = 0.6
    plain = 0.9 * (B - centre)
    bent = plain + 0.05 * (B - centre) ** 3
    out = {"p": bent if worse_side == "p" else plain, "n": bent if worse_side == "n" else plain}
    sweeps = {32: sweep(follower(0.3, 1.0), follower(0.3, 1.0), out_p=out["p"], out_n=out["n"])}
    values, notes = figures(sweeps, HELD, 0.05, 0.03, ("I1", "I2", "MSH"), 32)
    assert values["hd3_dbc"] == pytest.approx(cubic_hd3(0.9, 0.05, 0.2), abs=0.01)
    assert any(line.startswith(f"worst HD3: side {worse_side} at code 32") for line in notes)
    assert values["hd2_difference_dbc"] < -150


def test_figures_need_the_balanced_code():
    with pytest.raises(WindowError, match="no sweep at code 32"):
        figures({0: sweep(follower(0.3, 1.0), follower(0.3, 1.0))}, HELD, 0.05, 0.03, ("I1",), 32)


# READING
def test_read_table_by_name(tmp_path):
    path = tmp_path / "window.txt"
    path.write_text(" time v(xdut.xcore.b_p) v(outn) @m.x1.m1[vds]\n"
                    " 0 -0.25 0.7 0.1\n 5e-7 -0.245 0.71 0.11\n")
    scale, columns = read_table(path, ["v(outn)", "@M.X1.M1[VDS]"])
    assert scale == pytest.approx([0, 5e-7])
    assert columns["v(outn)"] == pytest.approx([0.7, 0.71])
    assert columns["@M.X1.M1[VDS]"] == pytest.approx([0.1, 0.11])


@pytest.mark.parametrize("body, message", [
    (None, "wrote no waveforms"),
    (" time v(outn)\n 0 0.7\n", "values for 2 columns"),
    (" time v(outp)\n 0 0.7\n 1 0.8\n", "no column for v\\(outn\\)"),
    (" time v(outn)\n 0 0.7\n 1\n", "cannot read the waveforms"),
    (" time v(outn)\n 0 0.7\n 1 nan\n", "not finite"),
    (" time v(outn)\n 0 0.7\n 1 x\n", "cannot read the waveforms"),
])
def test_read_table_faults_fail(tmp_path, body, message):
    path = tmp_path / "window.txt"
    if body is not None:
        path.write_text(body)
    with pytest.raises(RecordError, match=message):
        read_table(path, ["v(outn)"])
