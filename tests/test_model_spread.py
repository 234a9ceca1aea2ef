# ==========================================================================
# test_model_spread.py   threshold-spread record of the channel model
# ==========================================================================
"""meas.model_spread, tb/tb_spread_record.sv and scripts/model_spread.py:
sigmas from a sign-off run, the bench's flip points in both modes, figures."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from meas import MeasError
from meas import records
from meas import model_spread as spread
from meas.model import format_parameters

CASES = os.path.join(ROOT, "tests", "cases")
TYPICAL = os.path.join(CASES, "model_typical.txt")


def write(path, text):
    path.write_text(text)
    return str(path)


# ---- record and figures ---------------------------------------------------

RECORD = "16 40 2.5 16 40 -0.5\n15 40 -3.0 17 40 1.25\n0 -1 9.0 31 40 0.0\n"


def test_read_spread_record(tmp_path):
    r = spread.read_spread_record(write(tmp_path / "r.txt", RECORD), 3)
    assert list(r["code1"]) == [16, 17, 31] and list(r["cycles0"]) == [40, 40, -1]
    assert list(r["flip0_mv"]) == [2.5, -3.0, 9.0] and list(r["flip1_mv"]) == [-0.5, 1.25, 0.0]


@pytest.mark.parametrize("text, count", [
    (RECORD, 4),                                                           # a draw missing
    (RECORD.replace("15 40 -3.0", "32 40 -3.0"), 3),                      # code out of range
    (RECORD.replace("15 40 -3.0", "15.5 40 -3.0"), 3),
    (RECORD.replace("15 40 -3.0", "15 0 -3.0"), 3),                       # cycles neither > 0 nor -1
    (RECORD.replace("1.25\n", "1.25 7\n"), 3),
    (RECORD.replace("1.25", "x"), 3),
    ("", 3),
])
def test_read_spread_record_bad(tmp_path, text, count):
    with pytest.raises(MeasError):
        spread.read_spread_record(write(tmp_path / "r.txt", text), count)


def test_electrons():
    # 19 mV at 19 mV/fC is 1 fC, 6241.5 e-
    assert float(spread.electrons(19.0, 19.0)) == pytest.approx(6241.5, abs=0.1)
    assert float(spread.electrons(-1.0, 20.0)) == pytest.approx(-312.08, abs=0.01)
    with pytest.raises(MeasError):
        spread.electrons(1.0, 0.0)


def test_threshold_figures_known_answer():
    # 1, -3, 2, 0 mV: mean 0, sigma sqrt(14/3) = 2.160 mV, worst -3 mV;
    # at 20 mV/fC that is 674.16 and -936.23 e-. The draw without CAL_DONE
    # (its 50 mV left out) and the one at code 31 are counted.
    f = spread.threshold_figures([1.0, -3.0, 50.0, 2.0, 0.0], [40, 40, -1, 40, 40], [16, 15, 16, 31, 17],
                                 20.0, 2.0, 128)
    assert f["mean_mv"] == pytest.approx(0.0, abs=1e-12)
    assert f["sigma_mv"] == pytest.approx(math.sqrt(14.0 / 3.0), abs=1e-12)
    assert f["worst_mv"] == -3.0 and f["worst_e"] == pytest.approx(-936.23, abs=0.01)
    assert f["sigma_e"] == pytest.approx(674.16, abs=0.01)
    assert (f["draws"], f["beyond"], f["range_end"], f["not_done"]) == (5, 1, 1, 1)


@pytest.mark.parametrize("flips, worst", [
    ([3.0, -4.0], -4.0), ([-4.0, 3.0], -4.0), ([4.0, -3.0], 4.0), ([-3.0, 4.0], 4.0),
])
def test_threshold_worst_either_order(flips, worst):
    assert spread.threshold_figures(flips, [40, 40], [16, 16], 20.0, 2.0, 128)["worst_mv"] == worst


def test_threshold_figures_bad():
    with pytest.raises(MeasError):
        spread.threshold_figures([1.0, 2.0], [40, -1], [16, 16], 20.0, 2.0, 128)    # one ended
    with pytest.raises(MeasError):
        spread.threshold_figures([1.0, 2.0], [40, 40], [16], 20.0, 2.0, 128)
    with pytest.raises(MeasError):
        spread.threshold_figures([1.0, float("nan")], [40, 40], [16, 16], 20.0, 2.0, 128)


# ---- bench in Icarus ------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is needed"
    folder = tmp_path_factory.mktemp("spread_bench")
    sources = [os.path.join(ROOT, s) for s in ("rtl/pt_ctrl.sv", "model/pt_frontend_model.sv",
                                               "model/pt_disc_model.sv", "model/pt_channel_model.sv",
                                               "tb/tb_spread_record.sv")]
    p = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "tb_spread_record", "-o", "tb.vvp", *sources],
                       cwd=folder, capture_output=True, text=True)
    assert p.returncode == 0 and "warning" not in (p.stdout + p.stderr).lower(), p.stdout + p.stderr
    params, trips = records.read_params(TYPICAL)
    quiet = dict(params, enc_e=0.0, trip_mv=list(trips))
    (folder / "quiet.txt").write_text(format_parameters(quiet))

    def run(draws_text, params_file):
        (folder / "draws.txt").write_text(draws_text)
        p = subprocess.run([vvp, "-n", "tb.vvp", f"+model_params={params_file}", "+draws=draws.txt",
                            "+vbl_mv=450", "+out=out.txt", "+noise_seed=1"],
                           cwd=folder, capture_output=True, text=True)
        return p, folder / "out.txt"

    return run, str(folder / "quiet.txt"), trips


# vref, shp_vcal, base, disc (mV). Draws 1 and 2 differ in VREF and the
# shaper levels alone, draws 3 and 4 in the sign of the discriminator offset.
DRAWS = np.array([
    [ 9.0,  0.8, -1.4,  2.2],
    [-7.5, -1.1,  0.6,  2.2],
    [ 0.0,  0.0,  3.3, -5.7],
    [ 0.0,  0.0,  3.3,  5.7],
    [-20.0, 1.5, -0.9,  0.3],
])


def draws_text(draws):
    return "".join(" ".join(f"{v:.6f}" for v in row) + "\n" for row in draws)


def test_bench_flip_points_follow_the_equations(bench):
    # Without noise the flip point is the resting level less the trip point
    # of the code found: mode 0 VREF + (SHP - VCAL) - trip - offset above
    # nominal VREF, mode 1 (SHP - VBL) - trip - offset above VBL.
    run, quiet, trips = bench
    p, out = run(draws_text(DRAWS), quiet)
    assert p.returncode == 0 and "tb_spread_record: 5 draws" in p.stdout, p.stdout + p.stderr
    r = spread.read_spread_record(str(out), len(DRAWS))
    vref, shp_vcal, base, disc = DRAWS.T
    assert np.all(r["cycles0"] > 0) and np.all(r["cycles1"] > 0)
    assert r["flip0_mv"] == pytest.approx(vref + shp_vcal - trips[r["code0"]] - disc, abs=1e-5)
    assert r["flip1_mv"] == pytest.approx(base - trips[r["code1"]] - disc, abs=1e-5)

    # mode 0 trims the discriminator alone, mode 1 the baseline with it
    assert r["code0"][0] == r["code0"][1] and r["code1"][0] != r["code1"][1]
    assert r["code0"][2] > 16 > r["code0"][3]
    assert np.all(np.abs(r["flip1_mv"]) < 1.2)
    assert abs(r["flip0_mv"][4]) > 15.0


def test_bench_noise_reaches_mode_1_votes_only(bench):
    # 40 channels alike, their mode 1 baseline on the boundary between codes
    # 16 and 17 while CAL (the half-step cell on): mode 0 votes on zero input
    # and finds one code, mode 1 votes on the live shaper output and its
    # codes differ.
    run, _, trips = bench
    boundary = trips[17] - (trips[31] - trips[0]) / 62.0
    same = np.tile([0.0, 0.0, boundary, 0.0], (40, 1))
    p, out = run(draws_text(same), TYPICAL)
    assert p.returncode == 0, p.stdout + p.stderr
    r = spread.read_spread_record(str(out), 40)
    assert set(r["code0"]) == {16} and len(set(r["flip0_mv"])) == 1
    assert set(r["code1"]) == {16, 17}


@pytest.mark.parametrize("text", ["1.0 2.0 x 4.0\n", "1.0 2.0 3.0 4.0\nabc\n"])
def test_bench_garbled_draws_fail(bench, text):
    run, quiet, _ = bench
    p, _ = run(text, quiet)
    assert p.returncode != 0


# ---- script ---------------------------------------------------------------

def test_script_fails_on_a_missing_draw(tmp_path):
    # a spread run with the mode 1 draws only: no record and no plot
    run = tmp_path / "spread"
    for n in range(1, 21):
        (run / f"tt_sample_{n}").mkdir(parents=True)
        (run / f"tt_sample_{n}" / "post.log").write_text(f"residual_mv = 0.1\nbase1_mv = {n * 0.1}\n")
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   + "".join(f"offset_untrimmed,tt sample {n},{n * 0.5},mV,schematic\n" for n in range(1, 21)))
    out_md, out_png = tmp_path / "spread.md", tmp_path / "spread.png"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_spread.py"), str(run), values,
                        str(out_md), str(out_png), f"tt={TYPICAL}"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "tt_mode_0_sample_1" in p.stderr
    assert not out_md.exists() and not out_png.exists()
