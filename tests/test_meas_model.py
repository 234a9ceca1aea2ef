# ==========================================================================
# test_meas_model.py   model fit, parameter file and model figures
# ==========================================================================
"""meas.model on known pulses, trip curves and noise, and the model bench
(tb/tb_model_figures.sv) returning the parameters it was given."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from meas import MeasError
from meas import model
from test_meas_trip import probes_around, write_probes

# A 1 fC transistor pulse as meas.pulse gives it: 20 mV/fC, 225 ns, 450.7 mV.
PULSE = {"gain_v_c": 20e12, "peaking_s": 225e-9, "baseline_v": 0.4507, "charge_c": 1e-15}
TRIPS = [(c - 15.5) * 2.1e-3 + 0.3e-3 for c in range(32)]


def params(**changes):
    p = model.fit_parameters(PULSE, 141.0, TRIPS, 3.0)
    p.update(changes)
    return p


# ---- fit and parameter file ----
def test_fit_known_answer():
    p = params()
    assert p["gain_mv_fc"] == pytest.approx(20.0, abs=1e-9)
    assert p["peaking_ns"] == pytest.approx(225.0, abs=1e-9)
    assert p["baseline_mv"] == pytest.approx(450.7, abs=1e-9)
    assert p["enc_e"] == 141.0 and p["t_dec_ns"] == 3.0
    assert p["trip_mv"][0] == pytest.approx(-32.25, abs=1e-9)
    assert p["trip_mv"][31] == pytest.approx(32.85, abs=1e-9)


def test_fit_wrong_trip_count_fails():
    with pytest.raises(MeasError):
        model.fit_parameters(PULSE, 141.0, TRIPS[:31], 3.0)


def test_fit_negative_gain_fails():
    with pytest.raises(MeasError):
        model.fit_parameters(dict(PULSE, gain_v_c=-20e12), 141.0, TRIPS, 3.0)


def test_parameter_file_round_trip():
    text = model.format_parameters(params(), ["corner tt"])
    assert text.startswith("# corner tt\n")
    back = model.parse_parameters(text)
    assert back["gain_mv_fc"] == pytest.approx(20.0, rel=1e-6)
    assert back["trip_mv"] == pytest.approx(params()["trip_mv"], abs=1e-5)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("trip_mv 17", "# trip_mv 17"),        # a code missing
    lambda t: t.replace("enc_e", "# enc_e"),                  # a key missing
    lambda t: t + "gain_mv_fc 21\n",                          # a key twice
    lambda t: t.replace("peaking_ns", "peaking_ns 2x5 #"),    # garbled value
    lambda t: t + "gain 20\n",                                # unknown key
    lambda t: t + "trip_mv 32 1.0\n",                         # code out of range
])
def test_bad_parameter_file_fails(edit):
    with pytest.raises(MeasError):
        model.parse_parameters(edit(model.format_parameters(params())))


# ---- pulse ----
def crrc_record(amplitude=60.0, tau=225.0, vb=450.0, t_charge=1000.0, t_end=3000.0):
    t = np.arange(500.0, t_end, 1.0)
    x = np.clip((t - t_charge) / tau, 0, None)
    return t, vb + amplitude * x * np.exp(1 - x)


def test_pulse_known_answer():
    f = model.pulse_figures(*crrc_record(), 1000.0, 3.0)
    assert f["gain_mv_fc"] == pytest.approx(20.0, rel=1e-4)
    assert f["peaking_ns"] == pytest.approx(225.0, abs=0.1)       # 2 tau or a shifted start is far off
    assert f["baseline_mv"] == pytest.approx(450.0, abs=1e-9)
    assert f["peak_mv"] == pytest.approx(510.0, abs=1e-3)


def test_pulse_charge_outside_record_fails():
    with pytest.raises(MeasError):
        model.pulse_figures(*crrc_record(), 200.0, 3.0)


def test_pulse_record_ending_before_the_peak_fails():
    with pytest.raises(MeasError):
        model.pulse_figures(*crrc_record(t_end=1100.0), 1000.0, 3.0)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "model_pulse_00.dat"
    path.write_text("500.0 450.0\n501.0 4x0.0\n")
    with pytest.raises(MeasError):
        model.read_model_record(str(path))


@pytest.mark.parametrize("model_peak,error", [(512.0, 10.0 / 3), (508.5, 2.5)])
def test_peak_error_either_sign(model_peak, error):
    # transistor: 510 mV peak on a 450 mV baseline (60 mV high)
    assert model.peak_error_pct(model_peak, 510.0, 450.0) == pytest.approx(error, abs=1e-9)


def test_peak_error_without_pulse_fails():
    with pytest.raises(MeasError):
        model.peak_error_pct(450.0, 450.0, 450.0)


# ---- trim DAC ----
def write_curve(folder, trips):
    paths = []
    for c, trip in enumerate(trips):
        paths.append(str(folder / f"model_trip_code{c:02d}.dat"))
        write_probes(folder / f"model_trip_code{c:02d}.dat", probes_around(trip, half=1e-6))
    return paths


@pytest.mark.parametrize("code,extra,dnl,dnl_mid", [
    (16, 0.6e-3, 0.3, 0.3),     # mid-scale code up: both figures see it
    (3, -0.8e-3, 0.4, 0.0),     # low code down: the mid-scale figure does not
])
def test_trim_figures_worst_step(tmp_path, code, extra, dnl, dnl_mid):
    trips = list(-31e-3 + 2e-3 * np.arange(32))
    trips[code] += extra
    f = model.trim_figures(write_curve(tmp_path, trips))
    assert f["step_mv"] == pytest.approx(2.0, abs=1e-4)
    assert f["dnl_step"] == pytest.approx(dnl, abs=1e-3)
    assert f["dnl_mid_step"] == pytest.approx(dnl_mid, abs=1e-3)


@pytest.mark.parametrize("low_step,rng", [(2.2e-3, 30.0), (1.8e-3, 28.8)])
def test_trim_range_smaller_end(tmp_path, low_step, rng):
    # 2 mV steps above code 16, low_step below it
    codes = np.arange(32)
    trips = 1e-3 + np.where(codes < 16, low_step, 2e-3) * (codes - 16)
    f = model.trim_figures(write_curve(tmp_path, trips))
    assert f["range_mv"] == pytest.approx(rng, abs=1e-3)


def test_trim_missing_code_fails(tmp_path):
    paths = write_curve(tmp_path, -31e-3 + 2e-3 * np.arange(32))
    os.remove(paths[9])
    with pytest.raises(MeasError):
        model.trim_figures(paths)
    with pytest.raises(MeasError):
        model.trim_figures(paths[:31])


# ---- noise ----
def test_noise_enc_known_answer():
    # 141 e- at 20 mV/fC is 0.4518 mV rms; 20000 samples give it within 2 %.
    sigma = 141.0 * model.E_CHARGE_FC * 20.0
    v = 450.0 + np.random.default_rng(3).normal(0.0, sigma, 20000)
    assert model.noise_enc(v, 20.0) == pytest.approx(141.0, rel=0.02)


def test_noise_enc_bad_input_fails():
    v = np.random.default_rng(3).normal(0.0, 0.45, 20000)
    with pytest.raises(MeasError):
        model.noise_enc(v[:100], 20.0)
    with pytest.raises(MeasError):
        model.noise_enc(v, 0.0)


# ---- model bench in Icarus ----
def test_model_bench_returns_its_parameters(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is needed"
    trips = list(np.array(TRIPS))
    trips[20] += 0.5e-3
    p = model.fit_parameters(PULSE, 141.0, trips, 3.0)
    (tmp_path / "params.txt").write_text(model.format_parameters(p))
    sources = [os.path.join(ROOT, "model", f) for f in sorted(os.listdir(os.path.join(ROOT, "model")))
               if f.endswith(".sv")]
    sources += [os.path.join(ROOT, "rtl", "pt_ctrl.sv"), os.path.join(ROOT, "tb", "tb_model_figures.sv")]
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "tb_model_figures", "-o", "tb.vvp", *sources],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0 and "warning" not in build.stdout + build.stderr, build.stdout + build.stderr
    sim = subprocess.run([vvp, "-n", "tb.vvp", "+model_params=params.txt", "+charges=3",
                          "+trim", "+noise_samples=5000"], cwd=tmp_path, capture_output=True, text=True)
    assert sim.returncode == 0, sim.stdout + sim.stderr

    pulse = model.pulse_figures(*model.read_model_record(str(tmp_path / "model_pulse_00.dat")), 10000.0, 3.0)
    assert pulse["gain_mv_fc"] == pytest.approx(20.0, rel=1e-4)
    assert pulse["peaking_ns"] == pytest.approx(225.0, abs=0.1)
    assert pulse["baseline_mv"] == pytest.approx(450.7, abs=1e-6)
    trim = model.trim_figures([str(tmp_path / f"model_trip_code{c:02d}.dat") for c in range(32)])
    assert trim["step_mv"] == pytest.approx(2.1, abs=1e-4)
    assert trim["dnl_step"] == pytest.approx(0.5 / 2.1, abs=1e-3)
    noise = model.read_model_record(str(tmp_path / "model_noise.dat"))[1]
    assert model.noise_enc(noise, 20.0) == pytest.approx(141.0, rel=0.05)

    # a parameter file without its trip points stops the model
    (tmp_path / "params.txt").write_text("gain_mv_fc 20\npeaking_ns 225\nbaseline_mv 450\nenc_e 141\nt_dec_ns 3\n")
    sim = subprocess.run([vvp, "-n", "tb.vvp", "+model_params=params.txt", "+charges=3"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert sim.returncode != 0
