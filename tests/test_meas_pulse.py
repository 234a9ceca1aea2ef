"""meas.pulse on a CR-RC test pulse with known gain, peaking time and baseline."""

import numpy as np
import pytest

from conftest import assert_fails, figures, pwl, time_grid, write_wrdata
from meas import MeasError
from meas.pulse import pulse_figures

# Test pulse: a 1.5 fC trapezoid of current (1 ns edges, 20 ns flat), centroid
# at 310.5 ns; shaper output = baseline + A (x) e^(1 - x), x = (t - t_c)/tau,
# which peaks at t_c + tau with height A.
Q = 1.5e-15
T_ON, T_OFF, EDGE = 300e-9, 320e-9, 1e-9
T_C = (T_ON + T_OFF + EDGE) / 2            # 310.5 ns
TAU = 180e-9
A = 27e-3                                  # 18 mV/fC
VB = 0.4321


def make_pulse(t_end=2e-6, amplitude=A, q=Q, vb=VB, tau=TAU, seed=1):
    bps = [T_ON, T_ON + EDGE, T_OFF, T_OFF + EDGE]
    t = time_grid(t_end, 2e-9, bps, seed)
    i_peak = q / (T_OFF - T_ON)            # trapezoid area = i_peak * (flat + edge)
    i = pwl(t, [(0, 0), (T_ON, 0), (T_ON + EDGE, i_peak), (T_OFF, i_peak), (T_OFF + EDGE, 0), (1, 0)])
    x = np.clip((t - T_C) / tau, 0, None)
    v = vb + amplitude * x * np.exp(1 - x)
    return t, v, i


def test_known_pulse():
    f = pulse_figures(*make_pulse())
    assert f["charge_c"] == pytest.approx(Q, rel=1e-6)
    assert f["gain_v_c"] * 1e-12 == pytest.approx(18.0, rel=2e-3)        # mV/fC
    assert f["peaking_s"] == pytest.approx(TAU, abs=0.5e-9)              # edge or start would be 10 ns off
    assert f["baseline_v"] == pytest.approx(VB, abs=1e-9)


def test_cli_prints_figures(tmp_path, run_meas):
    t, v, i = make_pulse(tau=250e-9, amplitude=30e-3, q=1e-15)
    write_wrdata(tmp_path / "pulse.dat", t, v, i)
    rc, out, err = run_meas("pulse")
    assert rc == 0, err
    f = figures(out)
    assert set(f) == {"gain_mv_fc", "peaking_ns", "baseline_v"}
    assert f["gain_mv_fc"] == pytest.approx(30.0, rel=2e-3)
    assert f["peaking_ns"] == pytest.approx(250.0, abs=0.5)
    assert f["baseline_v"] == pytest.approx(VB, abs=1e-6)


def test_negative_charge_fails():
    t, v, i = make_pulse()
    with pytest.raises(MeasError):
        pulse_figures(t, v, -i)


def test_record_ending_before_the_peak_fails():
    t, v, i = make_pulse(t_end=400e-9)
    with pytest.raises(MeasError):
        pulse_figures(t, v, i)


def test_missing_file_fails(run_meas):
    assert_fails(run_meas("pulse"))


def test_empty_file_fails(tmp_path, run_meas):
    (tmp_path / "pulse.dat").write_text("")
    assert_fails(run_meas("pulse"))


def test_garbled_file_fails(tmp_path, run_meas):
    t, v, i = make_pulse()
    write_wrdata(tmp_path / "pulse.dat", t, v, i)
    lines = (tmp_path / "pulse.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "pulse.dat").write_text("\n".join(lines) + "\n")
    assert_fails(run_meas("pulse"))


def test_wrong_columns_fail(tmp_path, run_meas):
    t, v, i = make_pulse()
    write_wrdata(tmp_path / "pulse.dat", t, v)        # idet left out
    assert_fails(run_meas("pulse"))
