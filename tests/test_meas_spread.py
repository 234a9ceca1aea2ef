# ==========================================================================
# test_meas_spread.py   threshold flip points of both modes
# ==========================================================================
"""meas.spread: flip point of VTH after calibration, levels, both modes."""

import numpy as np
import pytest

from conftest import assert_fails, figures
from meas import MeasError
from meas.spread import ELECTRONS_PER_FC, flip_point, record_draws, spread_figures

# A bisection of VTH - centre around a flip point of +0.35 mV, as run:
# highest 1 at +0.3 mV, lowest 0 at +0.4 mV.
PROBES = [(0.0, 1), (3.2e-3, 0), (1.6e-3, 0), (0.8e-3, 0), (0.4e-3, 0),
          (0.2e-3, 1), (0.3e-3, 1)]

LEVELS1 = "mode 1 centre 450.0 shp 453.2 vcal 449.3 vref 454.3 vbl 450.0 code 17\n"
LEVELS0 = "mode 0 centre 461.5 shp 461.5 vcal 457.6 vref 462.5 vbl 450.0 code 12\n"


def write_probes(path, probes):
    path.write_text("".join(f"{x:.6e} {d}\n" for x, d in probes))


def write_case(folder, probes=PROBES, levels=LEVELS1):
    write_probes(folder / "spread.dat", probes)
    (folder / "spread.lvl").write_text(levels)


def test_flip_point_known():
    x, d = zip(*PROBES)
    assert flip_point(x, d) == pytest.approx(0.35e-3, abs=1e-12)


def test_flip_point_sign():
    x, d = zip(*[(-p, dd) for p, dd in [(0.0, 0), (3.2e-3, 1), (0.3e-3, 0), (0.4e-3, 1)]])
    assert flip_point(x, d) == pytest.approx(-0.35e-3, abs=1e-12)


def test_flip_point_contradiction_fails():
    with pytest.raises(MeasError):
        flip_point([0.0, 1e-3], [0, 1])                 # a 1 above a 0


def test_cli_mode1(tmp_path, run_meas):
    write_case(tmp_path)
    rc, out, err = run_meas("spread")
    assert rc == 0, err
    f = figures(out)
    assert set(f) == {"residual_mv", "base1_mv", "vcal1_mv", "code1"}
    assert f["residual_mv"] == pytest.approx(0.35, abs=1e-9)
    assert f["base1_mv"] == pytest.approx(3.2, abs=1e-9)
    assert f["vcal1_mv"] == pytest.approx(-0.7, abs=1e-9)
    assert f["code1"] == 17


def test_cli_mode0(tmp_path, run_meas):
    below = [(x - 1e-3, d) for x, d in PROBES]          # flip 1 mV lower
    write_case(tmp_path, probes=below, levels=LEVELS0)
    rc, out, err = run_meas("spread")
    assert rc == 0, err
    f = figures(out)
    assert set(f) == {"trip0_mv", "resid0_mv", "vref0_mv", "shp_vcal0_mv", "code0"}
    assert f["trip0_mv"] == pytest.approx(461.5 - 0.65, abs=1e-9)
    assert f["resid0_mv"] == pytest.approx(-0.65, abs=1e-9)
    assert f["vref0_mv"] == pytest.approx(462.5, abs=1e-9)
    assert f["shp_vcal0_mv"] == pytest.approx(3.9, abs=1e-9)
    assert f["code0"] == 12


@pytest.mark.parametrize("name", ["spread.dat", "spread.lvl"])
def test_missing_file_fails(tmp_path, run_meas, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(run_meas("spread"))


@pytest.mark.parametrize("levels", [
    "mode 1 centre 450.0 shp 453.2 vcal 449.3 vref 454.3 vbl 450.0\n",            # no code
    "centre 450.0 shp 453.2 vcal 449.3 vref 454.3 vbl 450.0 code 17\n",           # no mode
    "mode 2 centre 450.0 shp 453.2 vcal 449.3 vref 454.3 vbl 450.0 code 17\n",    # no such mode
    "mode 1 centre 450.0 shp 453.2 vcal x vref 454.3 vbl 450.0 code 17\n",        # garbled
    "mode 1 centre 450.0 shp 453.2 vcal 449.3 vref 454.3 vbl 450.0 code 17.5\n",  # not a code
    "mode 1 centre 450.0 shp 453.2 shp 449.3 vref 454.3 vbl 450.0 code 17\n",     # repeated
    LEVELS1 + LEVELS1,                                                            # two lines
])
def test_garbled_levels_fail(tmp_path, run_meas, levels):
    write_case(tmp_path, levels=levels)
    assert_fails(run_meas("spread"))


def test_garbled_probes_fail(tmp_path, run_meas):
    write_case(tmp_path)
    (tmp_path / "spread.dat").write_text("0.0 1\n3.2e-3 nan\n")
    assert_fails(run_meas("spread"))


# ---- spread over the draws -------------------------------------------------

def test_spread_known():
    # sigma of (1, 3) is sqrt(2); at 20 mV/fC one mV is 312.075 e-
    sigma, worst, sigma_e, worst_e = spread_figures([1.0, 3.0], 20.0, centred=False)
    assert sigma == pytest.approx(2 ** 0.5)
    assert worst == 3.0
    assert sigma_e == pytest.approx(2 ** 0.5 * 312.075, rel=1e-5)
    assert worst_e == pytest.approx(3.0 * 312.075, rel=1e-5)


@pytest.mark.parametrize("values", [[0.5, -1.5, 0.2], [0.2, -1.5, 0.5]])
def test_spread_worst_keeps_sign_in_both_orders(values):
    assert spread_figures(values, 20.0, centred=False)[1] == -1.5


@pytest.mark.parametrize("values", [[450.0, 470.0, 452.0], [452.0, 470.0, 450.0]])
def test_spread_centred_worst(values):
    # mean 457.333: the worst is 470 - mean, not 470
    sigma, worst, _, _ = spread_figures(values, 20.0, centred=True)
    assert worst == pytest.approx(470.0 - 1372.0 / 3)
    assert sigma == pytest.approx(float(np.std(values, ddof=1)))


@pytest.mark.parametrize("values,gain", [([1.0], 20.0), ([1.0, float("nan")], 20.0),
                                         ([1.0, 2.0], 0.0), ([1.0, 2.0], -20.0)])
def test_spread_bad_input_fails(values, gain):
    with pytest.raises(MeasError):
        spread_figures(values, gain, centred=False)


# ---- draws of a spread run ---------------------------------------------------

def write_run(folder, values, mode=1, name="residual_mv", corner="tt"):
    pattern = "{c}_sample_{n}" if mode == 1 else "{c}_mode_0_sample_{n}"
    for n, v in enumerate(values, 1):
        run = folder / pattern.format(c=corner, n=n)
        run.mkdir()
        (run / "post.log").write_text(f"{name} = {v}\ncode1 = 17\n")


def test_record_draws_in_order(tmp_path):
    write_run(tmp_path, [0.5, -1.25, 0.0])
    write_run(tmp_path, [452.0, 461.0, 449.5], mode=0, name="trip0_mv")
    assert record_draws(str(tmp_path), "tt", 1, "residual_mv", count=3) == ({1: 0.5, 2: -1.25, 3: 0.0}, [])
    assert record_draws(str(tmp_path), "tt", 0, "trip0_mv", count=3) == ({1: 452.0, 2: 461.0, 3: 449.5}, [])


@pytest.mark.parametrize("count,name,corner", [(4, "residual_mv", "tt"),      # a draw missing
                                               (3, "base1_mv", "tt"),         # no such figure
                                               (3, "residual_mv", "slow")])   # no such corner
def test_record_draws_missing_draw_fails(tmp_path, count, name, corner):
    write_run(tmp_path, [0.5, -1.25, 0.0])
    with pytest.raises(MeasError):
        record_draws(str(tmp_path), corner, 1, name, count=count)


def test_record_draws_garbled_fails(tmp_path):
    write_run(tmp_path, [0.5, "x", 0.0])
    with pytest.raises(MeasError):
        record_draws(str(tmp_path), "tt", 1, "residual_mv", count=3)


def test_record_draws_lists_a_stopped_run(tmp_path):
    write_run(tmp_path, [0.5, -1.25, 0.0])
    run = tmp_path / "tt_sample_2"
    (run / "post.log").unlink()
    (run / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n\nsimulation aborted\n")
    values, stopped = record_draws(str(tmp_path), "tt", 1, "residual_mv", count=3)
    assert values == {1: 0.5, 3: 0.0}
    assert stopped == [(2, "doAnalyses: TRAN:  Timestep too small; time = 1e-07")]


def test_record_draws_missing_log_fails(tmp_path):
    write_run(tmp_path, [0.5, -1.25, 0.0])
    (tmp_path / "tt_sample_2" / "post.log").unlink()          # no run.log saying it stopped
    with pytest.raises(MeasError):
        record_draws(str(tmp_path), "tt", 1, "residual_mv", count=3)
