# ==========================================================================
# test_meas_trip.py   trip points, trim steps, curve and offsets
# ==========================================================================
"""meas.trip: trip points, trim range and step, offsets."""

import numpy as np
import pytest

from conftest import assert_fails, figures
from meas import MeasError
from meas.trip import curve_figures, mid_steps, trim_figures, trip_point

# A bisection around a trip point of -7.3 mV, in the order it was run.
# Highest 0: -7.34375 mV, lowest 1: -7.1875 mV -> trip -7.265625 mV.
BISECTION = [(0.0, 1), (-20e-3, 0), (-10e-3, 0), (-5e-3, 1), (-7.5e-3, 0),
             (-6.25e-3, 1), (-6.875e-3, 1), (-7.1875e-3, 1), (-7.34375e-3, 0)]


def write_probes(path, probes):
    path.write_text("".join(f"{x:.9e} {d}\n" for x, d in probes))


def probes_around(trip, half=0.1e-3):
    """Probes whose midpoint bracket is exactly `trip`."""
    return [(trip + 40e-3, 1), (trip - 40e-3, 0), (trip + half, 1), (trip - half, 0)]


def test_bisection_trip():
    x, d = zip(*BISECTION)
    assert trip_point(x, d) == pytest.approx(-7.265625e-3, abs=1e-12)


def test_contradicting_probes_fail():
    with pytest.raises(MeasError):
        trip_point([0.0, 1e-3, 2e-3], [0, 1, 0])       # a 1 below a 0


def test_no_bracket_fails():
    with pytest.raises(MeasError):
        trip_point([1e-3, 2e-3], [1, 1])


def test_decision_not_binary_fails():
    with pytest.raises(MeasError):
        trip_point([0.0, 1e-3], [0, 0.5])


@pytest.mark.parametrize("t0,t16,t31,rng", [
    (-35e-3, 0.0, 28e-3, 28e-3),    # upper end the smaller
    (-26e-3, 0.0, 35e-3, 26e-3),    # lower end the smaller
])
def test_trim_figures_smaller_end(t0, t16, t31, rng):
    r, step = trim_figures(t0, t16, t31)
    assert r == pytest.approx(rng, abs=1e-12)
    assert step == pytest.approx((t31 - t0) / 31, abs=1e-12)


def trim_trips(t0, t16, t31, step=2e-3, dnl=None):
    """Trip points at codes 0, 14 to 18 and 31; `dnl` = (code, extra V) moves
    the trip point of that mid code and every higher mid code."""
    trips = {0: t0, 31: t31}
    for c in range(14, 19):
        trips[c] = t16 + (c - 16) * step
    if dnl:
        for c in range(dnl[0], 19):
            trips[c] += dnl[1]
    return trips


def write_trim(folder, trips):
    for code, trip in trips.items():
        write_probes(folder / f"trip_code{code:02d}.dat", probes_around(trip))


@pytest.mark.parametrize("t0,t16,t31,rng", [
    (-35e-3, 1e-3, 28e-3, 27.0),
    (-26e-3, -1e-3, 35e-3, 25.0),
])
def test_trim_cli(tmp_path, run_meas, t0, t16, t31, rng):
    write_trim(tmp_path, trim_trips(t0, t16, t31))
    rc, out, err = run_meas("trip", "trim")
    assert rc == 0, err
    f = figures(out)
    mean = (t31 - t0) / 31
    assert f["range_mv"] == pytest.approx(rng, abs=1e-6)
    assert f["step_mv"] == pytest.approx(mean * 1e3, abs=1e-6)
    for c in range(14, 18):
        assert f[f"step_{c}_mv"] == pytest.approx(2.0, abs=1e-6)
    assert f["dnl_step"] == pytest.approx(abs(2e-3 - mean) / mean, abs=1e-6)


def test_mid_steps_known_answer():
    # Steps 2.0, 2.5, 1.5, 2.0 mV against a 2.0 mV mean: worst 0.25 of a step.
    steps, dnl = mid_steps([-4e-3, -2e-3, 0.5e-3, 2e-3, 4e-3], 2e-3)
    assert steps * 1e3 == pytest.approx([2.0, 2.5, 1.5, 2.0], abs=1e-9)
    assert dnl == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("code,extra,worst", [
    (15, 0.6e-3, 0.3),       # wide 14->15 step first, then the narrow ones
    (18, -0.8e-3, 0.4),      # the worst step is the last one
])
def test_trim_dnl_worst_in_either_place(tmp_path, run_meas, code, extra, worst):
    trips = trim_trips(-31e-3, 1e-3, 31e-3, step=62e-3 / 31, dnl=(code, extra))
    write_trim(tmp_path, trips)
    rc, out, err = run_meas("trip", "trim")
    assert rc == 0, err
    assert figures(out)["dnl_step"] == pytest.approx(worst, abs=1e-6)


def test_mid_steps_nonpositive_mean_fails():
    with pytest.raises(MeasError):
        mid_steps([0.0, 1e-3], 0.0)


def test_trim_missing_mid_code_fails(tmp_path, run_meas):
    trips = trim_trips(-31e-3, 1e-3, 31e-3)
    del trips[17]
    write_trim(tmp_path, trips)
    assert_fails(run_meas("trip", "trim"))


def test_offset_cli(tmp_path, run_meas):
    # Negative untrimmed offset: printed as a magnitude.
    write_probes(tmp_path / "trip_untrimmed.dat", BISECTION)
    write_probes(tmp_path / "trip_trimmed.dat", probes_around(0.6e-3))
    rc, out, err = run_meas("trip", "offset")
    assert rc == 0, err
    assert figures(out) == {"untrimmed_mv": pytest.approx(7.265625, abs=1e-6),
                            "trimmed_mv": pytest.approx(0.6, abs=1e-6)}


def test_trim_missing_file_fails(tmp_path, run_meas):
    write_probes(tmp_path / "trip_code00.dat", probes_around(-30e-3))
    write_probes(tmp_path / "trip_code16.dat", probes_around(0.0))
    assert_fails(run_meas("trip", "trim"))


def test_offset_empty_file_fails(tmp_path, run_meas):
    write_probes(tmp_path / "trip_untrimmed.dat", BISECTION)
    (tmp_path / "trip_trimmed.dat").write_text("")
    assert_fails(run_meas("trip", "offset"))


def test_offset_garbled_file_fails(tmp_path, run_meas):
    write_probes(tmp_path / "trip_untrimmed.dat", BISECTION)
    (tmp_path / "trip_trimmed.dat").write_text("1e-3 1\n-1e-3 0 7\n")
    assert_fails(run_meas("trip", "offset"))


def test_offset_contradicting_file_fails(tmp_path, run_meas):
    write_probes(tmp_path / "trip_untrimmed.dat", BISECTION)
    write_probes(tmp_path / "trip_trimmed.dat", [(2e-3, 1), (-2e-3, 1), (0.0, 0)])
    assert_fails(run_meas("trip", "offset"))


def test_unknown_mode_fails(run_meas):
    assert_fails(run_meas("trip", "range"))


def test_curve_known_answer():
    # 2 mV steps from -31 mV with code 20 moved up 0.5 mV: DNL 0.25, INL 0.25.
    trips = -31e-3 + 2e-3 * np.arange(32)
    trips[20] += 0.5e-3
    rng, step, dnl, inl = curve_figures(trips)
    assert step == pytest.approx(2e-3, abs=1e-12)
    assert rng == pytest.approx(30e-3, abs=1e-12)
    assert dnl == pytest.approx(0.25, abs=1e-9)
    assert inl == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("bow,inl", [(1e-3, 0.5), (-1.5e-3, 0.75)])
def test_curve_inl_either_sign(bow, inl):
    # A bow of the middle codes above or below the end-point line.
    codes = np.arange(32)
    trips = -31e-3 + 2e-3 * codes + bow * np.sin(np.pi * codes / 31)
    assert curve_figures(trips)[3] == pytest.approx(inl, abs=1e-3)


def test_curve_cli_and_missing_code(tmp_path, run_meas):
    for c in range(32):
        write_probes(tmp_path / f"trip_code{c:02d}.dat", probes_around(-31e-3 + 2e-3 * c))
    rc, out, err = run_meas("trip", "curve")
    assert rc == 0, err
    f = figures(out)
    assert f["step_mv"] == pytest.approx(2.0, abs=1e-6)
    assert f["dnl_step"] == pytest.approx(0.0, abs=1e-6)
    (tmp_path / "trip_code07.dat").unlink()
    assert_fails(run_meas("trip", "curve"))
