"""meas.enc on spectra with a known rms and a pulse with a known gain."""

import numpy as np
import pytest

from conftest import assert_fails, figures, write_wrdata
from meas import E_CHARGE
from meas.enc import band_rms, enc_electrons
from test_meas_pulse import make_pulse

EN = 10e-9  # V/rtHz, white


def white(f_lo=100.0, f_hi=1e10, per_decade=20):
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), int(round(np.log10(f_hi / f_lo) * per_decade)) + 1)
    return f, np.full_like(f, EN)


def test_white_band_limited():
    # Spectrum wider than the band: only 1 kHz .. 1 GHz counts.
    f, s = white()
    assert band_rms(f, s) == pytest.approx(EN * np.sqrt(1e9 - 1e3), rel=1e-9)


def test_band_edges_between_points():
    # s^2 = k f on a linear grid whose points miss both band edges: the
    # trapezoid with interpolated edges is exact for a linear density.
    k = 1e-25
    f = np.linspace(500.0, 2e9, 2001)
    s = np.sqrt(k * f)
    assert band_rms(f, s) ** 2 == pytest.approx(k / 2 * (1e18 - 1e6), rel=1e-9)


def test_enc_from_gain():
    # 20 mV/fC: 3.204 uV per electron.
    assert enc_electrons(3e-4, 20e-3 / 1e-15) == pytest.approx(3e-4 / (2e13 * E_CHARGE), rel=1e-12)


def write_case(folder, f, s, amplitude=20e-3):
    np.savetxt(folder / "noise_spec.dat", np.column_stack((f, s)), fmt="%.10e")
    t, v, i = make_pulse(amplitude=amplitude, q=1e-15)
    write_wrdata(folder / "noise_tran.dat", t, v, i)


def test_cli(tmp_path, run_meas):
    write_case(tmp_path, *white())
    rc, out, err = run_meas("enc")
    assert rc == 0, err
    v_rms = EN * np.sqrt(1e9 - 1e3)                  # 316.2 uV
    expected = v_rms / (20e-3 / 1e-15 * E_CHARGE)    # 98.7 electrons
    assert figures(out) == {"enc_e": pytest.approx(expected, rel=2e-3)}


@pytest.mark.parametrize("f_lo,f_hi", [(1e4, 1e10), (100.0, 5e8)])
def test_band_not_covered_fails(tmp_path, run_meas, f_lo, f_hi):
    write_case(tmp_path, *white(f_lo, f_hi))
    assert_fails(run_meas("enc"))


def test_missing_spectrum_fails(tmp_path, run_meas):
    write_case(tmp_path, *white())
    (tmp_path / "noise_spec.dat").unlink()
    assert_fails(run_meas("enc"))


def test_missing_transient_fails(tmp_path, run_meas):
    write_case(tmp_path, *white())
    (tmp_path / "noise_tran.dat").unlink()
    assert_fails(run_meas("enc"))


def test_empty_spectrum_fails(tmp_path, run_meas):
    write_case(tmp_path, *white())
    (tmp_path / "noise_spec.dat").write_text("\n")
    assert_fails(run_meas("enc"))


def test_garbled_spectrum_fails(tmp_path, run_meas):
    write_case(tmp_path, *white())
    with open(tmp_path / "noise_spec.dat", "a") as fh:
        fh.write("1e10 nan\n")
    assert_fails(run_meas("enc"))


def test_out_of_band_noise_ignored():
    # Loud noise below 1 kHz and above 1 GHz must not count: integrating the
    # whole spectrum would give about 100 times the in-band figure.
    f = np.logspace(2, 10, 161)
    s = np.where((f >= 1e3) & (f <= 1e9), EN, 1e-6)
    assert band_rms(f, s) == pytest.approx(EN * np.sqrt(1e9 - 1e3), rel=2e-2)
