"""meas.trip: trip points, trim range and step, offsets."""

import numpy as np
import pytest

from conftest import assert_fails, figures
from meas import MeasError
from meas.trip import trim_figures, trip_point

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


@pytest.mark.parametrize("t0,t16,t31,rng", [
    (-35e-3, 1e-3, 28e-3, 27.0),
    (-26e-3, -1e-3, 35e-3, 25.0),
])
def test_trim_cli(tmp_path, run_meas, t0, t16, t31, rng):
    for code, trip in ((0, t0), (16, t16), (31, t31)):
        write_probes(tmp_path / f"trip_code{code:02d}.dat", probes_around(trip))
    rc, out, err = run_meas("trip", "trim")
    assert rc == 0, err
    f = figures(out)
    assert f["range_mv"] == pytest.approx(rng, abs=1e-6)
    assert f["step_mv"] == pytest.approx((t31 - t0) / 31 * 1e3, abs=1e-6)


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
