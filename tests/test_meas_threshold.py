# ==========================================================================
# test_meas_threshold.py   trip point drift and threshold range
# ==========================================================================
"""meas.threshold: drift of the trip point with the threshold, threshold range."""

import pytest

from conftest import assert_fails, figures
from meas import MeasError
from meas.threshold import LEVELS_MV, threshold_range, trip_name, worst_drift
from test_meas_trip import probes_around, write_probes


def write_levels(folder, trips_mv, vref=0.446, vdd=1.2):
    (folder / "vref.dat").write_text(f"{vref} {vdd}\n")
    for level, trip in trips_mv.items():
        write_probes(folder / trip_name(level), probes_around(trip * 1e-3, half=0.02e-3))


# Trip points (mV) that fall with the threshold, 0.3 mV at the base level.
FALLING = {20: 0.3, 50: 0.2, 100: -0.1, 150: -0.6, 200: -1.4, 250: -2.6, 275: -3.5, 300: -4.5}


def test_drift_known_answer(tmp_path, run_meas):
    write_levels(tmp_path, FALLING)
    rc, out, err = run_meas("threshold")
    assert rc == 0, err
    f = figures(out)
    assert f["vref_v"] == pytest.approx(0.446, abs=1e-9)
    assert f["trip_020_mv"] == pytest.approx(0.3, abs=1e-6)
    assert f["drift_100_mv"] == pytest.approx(-0.4, abs=1e-6)
    assert f["drift_300_mv"] == pytest.approx(-4.8, abs=1e-6)
    assert f["drift_worst_mv"] == pytest.approx(4.8, abs=1e-6)
    assert "drift_020_mv" not in f


@pytest.mark.parametrize("drift,worst", [
    ({20: 0.0, 50: -1.5, 100: 0.9}, 1.5),      # the negative drift the larger
    ({20: 0.0, 50: 0.9, 100: -1.5}, 1.5),
    ({20: 0.0, 50: 2.5, 100: -1.5}, 2.5),      # the positive drift the larger
    ({20: 0.0, 50: -1.5, 100: 2.5}, 2.5),
])
def test_worst_drift_either_order_and_sign(drift, worst):
    assert worst_drift(drift) == pytest.approx(worst, abs=1e-12)


def test_range_is_the_last_level_that_holds():
    # margin 2 - 1 - |d|: 1.0, 0.6, 0.2, -0.6 -> 100 holds, 200 fails
    rng, bounded = threshold_range([20, 50, 100, 200], [0.0, 0.4, -0.8, 1.6], 1.0, 2.0)
    assert bounded
    assert rng == 100.0


@pytest.mark.parametrize("offset,rng", [(0.1, 100.0), (0.5, 50.0), (1.5, 20.0)])
def test_range_follows_the_offset(offset, rng):
    # A larger offset leaves less room for the drift (catches a swapped sign).
    r, bounded = threshold_range([20, 50, 100, 150], [0.0, 1.0, 1.8, 3.0], offset, 2.0)
    assert bounded
    assert r == rng


def test_range_stops_at_the_first_failing_level():
    # 150 fails, 200 holds again: the range ends at 100.
    assert threshold_range([20, 100, 150, 200], [0.0, 0.1, 5.0, 0.1], 1.0, 2.0) == (100.0, True)


def test_range_every_level_holds():
    assert threshold_range([20, 100, 300], [0.0, -0.5, 0.9], 0.8, 2.0) == (300.0, False)


def test_range_none_when_the_offset_alone_fails():
    assert threshold_range([20, 100], [0.0, 0.1], 2.1, 2.0) == (None, True)


def test_range_falling_levels_fail():
    with pytest.raises(MeasError):
        threshold_range([20, 100, 50], [0.0, 0.1, 0.2], 1.0, 2.0)


def test_missing_level_fails(tmp_path, run_meas):
    trips = dict(FALLING)
    del trips[LEVELS_MV[3]]
    write_levels(tmp_path, trips)
    assert_fails(run_meas("threshold"))


def test_missing_vref_fails(tmp_path, run_meas):
    write_levels(tmp_path, FALLING)
    (tmp_path / "vref.dat").unlink()
    assert_fails(run_meas("threshold"))


def test_garbled_level_fails(tmp_path, run_meas):
    write_levels(tmp_path, FALLING)
    (tmp_path / trip_name(200)).write_text("0.01 1\n-0.01 x\n")
    assert_fails(run_meas("threshold"))


def test_vref_above_supply_fails(tmp_path, run_meas):
    write_levels(tmp_path, FALLING, vref=1.3)
    assert_fails(run_meas("threshold"))
