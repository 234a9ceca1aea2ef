# ==========================================================================
# test_meas_records.py   figures of the model records
# ==========================================================================
"""meas.records: parameter files, untrimmed sigma, trimmed offset figures and
the calibration record."""

import os

import numpy as np
import pytest

from conftest import ROOT
from meas import MeasError
from meas import records

TRIPS = (np.arange(32) - 16) * 2.0          # -32 .. +30 mV


def write(path, text):
    path.write_text(text)
    return str(path)


def params_text(drop=None, extra=""):
    lines = ["# parameters", "gain_mv_fc 19.0", "peaking_ns 250", "baseline_mv 600.0",
             "enc_e 170  # electrons", "t_dec_ns 3.0"]
    lines += [f"trip_mv {c} {t:.2f}" for c, t in enumerate(TRIPS)]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n" + extra


# ---- parameter file -------------------------------------------------------

def test_read_params(tmp_path):
    params, trips = records.read_params(write(tmp_path / "p.txt", params_text()))
    assert params == {"gain_mv_fc": 19.0, "peaking_ns": 250.0, "baseline_mv": 600.0,
                      "enc_e": 170.0, "t_dec_ns": 3.0}
    assert trips[0] == -32.0 and trips[16] == 0.0 and trips[31] == 30.0


def test_read_params_typical_case():
    params, trips = records.read_params(os.path.join(ROOT, "tests", "cases", "model_typical.txt"))
    assert params["gain_mv_fc"] == 19.0
    assert trips.size == 32 and np.all(np.diff(trips) > 1.5)


@pytest.mark.parametrize("drop, extra", [
    ("enc_e", ""),                         # a parameter missing
    ("trip_mv 7 ", ""),                    # a code missing
    (None, "gain_mv_fc 20\n"),             # given twice
    (None, "trip_mv 3 1.0\n"),             # code given twice
    (None, "trip_mv 32 1.0\n"),            # no such code
    (None, "gain 19\n"),                   # unknown key
    (None, "t_dec_ns 3 ns\n"),             # garbled
])
def test_read_params_bad(tmp_path, drop, extra):
    with pytest.raises(MeasError):
        records.read_params(write(tmp_path / "p.txt", params_text(drop, extra)))


def test_read_params_missing(tmp_path):
    with pytest.raises(MeasError):
        records.read_params(str(tmp_path / "none.txt"))


def test_trim_range():
    assert records.trim_range(TRIPS) == (-32.0, 30.0)
    with pytest.raises(MeasError):
        records.trim_range(TRIPS[::-1])
    with pytest.raises(MeasError):
        records.trim_range(TRIPS[:31])


# ---- untrimmed sigma ------------------------------------------------------

VALUES = """row,where,value,unit,netlist
offset_trimmed,tt sample 1,0.5,mV,schematic
offset_untrimmed,tt sample 1,1.0,mV,schematic
offset_untrimmed,tt sample 2,7.0,mV,schematic
offset_untrimmed,slow sample 1,100.0,mV,schematic
offset_untrimmed,slow sample 2,100.0,mV,schematic
offset_untrimmed,tt,50.0,mV,schematic
"""


def test_untrimmed_sigma(tmp_path):
    # rms of 1 and 7 is 5 (the mean would be 4); the other corner, the other
    # row and the row without a sample number are not taken.
    sigma, n = records.untrimmed_sigma(write(tmp_path / "v.csv", VALUES), "tt")
    assert sigma == pytest.approx(5.0, abs=1e-12) and n == 2
    assert records.untrimmed_sigma(str(tmp_path / "v.csv"), "slow") == (100.0, 2)


@pytest.mark.parametrize("text", [
    VALUES.replace("offset_untrimmed,tt", "offset_other,tt"),     # no sample at tt
    VALUES.replace("7.0,mV", "seven,mV"),                         # garbled
    VALUES.replace("7.0,mV", "nan,mV"),
    VALUES.split("\n", 1)[1],                                     # no header
    "",
])
def test_untrimmed_sigma_bad(tmp_path, text):
    with pytest.raises(MeasError):
        records.untrimmed_sigma(write(tmp_path / "v.csv", text), "tt")


def test_untrimmed_sigma_missing(tmp_path):
    with pytest.raises(MeasError):
        records.untrimmed_sigma(str(tmp_path / "none.csv"), "tt")


# ---- offset record --------------------------------------------------------

def test_trimmed_offsets_sign():
    # code 15 trips at -2 mV: an offset of +3 mV leaves +1 mV
    assert records.trimmed_offsets([3.0, -5.0], [15, 18], TRIPS) == pytest.approx([1.0, -1.0])
    with pytest.raises(MeasError):
        records.trimmed_offsets([3.0], [32], TRIPS)
    with pytest.raises(MeasError):
        records.trimmed_offsets([3.0, 1.0], [15], TRIPS)


def test_outside_range():
    # -offset must lie within -32 .. +30 mV: 31.5 is inside, -31.5 is not
    assert records.outside_range([31.5, 33.0, -29.0, -31.5, 0.0], TRIPS) == 2
    assert records.outside_range([-31.5], TRIPS) == 1
    assert records.outside_range([31.5], TRIPS) == 0


def test_percentile():
    assert records.percentile(np.arange(101.0), 99.0) == pytest.approx(99.0)
    assert records.percentile(np.arange(101.0)[::-1], 50.0) == pytest.approx(50.0)
    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(MeasError):
            records.percentile(bad, 99.0)
    with pytest.raises(MeasError):
        records.percentile([1.0], 101.0)


def test_worst_both_orders():
    assert records.worst([-1.5, 1.2]) == (-1.5, 0)
    assert records.worst([1.2, -1.5]) == (-1.5, 1)
    assert records.worst([1.5, -1.2]) == (1.5, 0)
    assert records.worst([-1.2, 1.5]) == (1.5, 1)
    with pytest.raises(MeasError):
        records.worst([])


def test_histogram():
    edges, counts = records.histogram([0.05, 0.15, 0.15, 0.95, 2.5, 1.0], 0.1, 1.0)
    assert edges[0] == 0.0 and edges[-1] == pytest.approx(1.0) and len(edges) == 11
    assert list(counts) == [1, 2, 0, 0, 0, 0, 0, 0, 0, 1, 2]
    with pytest.raises(MeasError):
        records.histogram([-0.1, 0.5], 0.1, 1.0)
    with pytest.raises(MeasError):
        records.histogram([0.5], 0.0, 1.0)


def test_offset_figures():
    offsets = [2.5, -1.0, 4.5, 0.2, 40.0, 1.0]
    codes   = [15, 16, 14, 16, 0, 16]
    cycles  = [40, 40, 40, 40, 40, -1]
    # trimmed: 0.5, -1.0, 0.5, 0.2, 8.0; the last never finished
    f = records.offset_figures(offsets, codes, cycles, TRIPS, 2.0, 128)
    assert f["draws"] == 6 and f["not_done"] == 1
    assert f["mean_mv"] == pytest.approx((0.5 + 1.0 + 0.5 + 0.2 + 8.0) / 5)
    assert f["worst_mv"] == 8.0 and f["worst_signed_mv"] == 8.0
    assert f["above_limit"] == 1 and f["outside_range"] == 1
    assert f["p99_mv"] == pytest.approx(np.percentile([0.5, 1.0, 0.5, 0.2, 8.0], 99))


def test_offset_figures_late_calibration():
    f = records.offset_figures([0.0, 0.0], [16, 16], [40, 129], TRIPS, 2.0, 128)
    assert f["not_done"] == 1


def test_read_offset_record(tmp_path):
    path = write(tmp_path / "r.txt", "1.5 15 40\n-0.5 16 -1\n")
    offsets, codes, cycles = records.read_offset_record(path, 2)
    assert list(offsets) == [1.5, -0.5] and list(codes) == [15, 16] and list(cycles) == [40, -1]
    with pytest.raises(MeasError):
        records.read_offset_record(path, 3)


@pytest.mark.parametrize("text", ["1.5 15\n", "1.5 15.5 40\n", "1.5 32 40\n", "1.5 15 0\n", "x 15 40\n", ""])
def test_read_offset_record_bad(tmp_path, text):
    with pytest.raises(MeasError):
        records.read_offset_record(write(tmp_path / "r.txt", text), 1)


def test_read_offset_record_missing(tmp_path):
    with pytest.raises(MeasError):
        records.read_offset_record(str(tmp_path / "none.txt"), 1)


# ---- calibration record ---------------------------------------------------

PHASES = """10.0 0 983.8 0 13 13 0 0
10.0 5 858.8 1 14 13 0 0
10.0 39 8.8 0 13 13 1 1
2.0 7 808.8 1 -1 13 0 0
"""


def test_phase_record_and_failures(tmp_path):
    rows = records.read_phase_record(write(tmp_path / "c.txt", PHASES))
    assert len(rows) == 4
    assert rows[2]["cycle"] == 39 and rows[2]["lead_ns"] == pytest.approx(8.8) and rows[2]["hits_after"] == 1
    fails = records.phase_failures(rows)
    assert [(r["charge_fc"], r["cycle"], why) for r, why in fails] == [
        (10.0, 5, "code 14, quiet code 13"),
        (10.0, 39, "1 HIT rises before or at CAL_DONE"),
        (2.0, 7, "no CAL_DONE"),
    ]
    assert records.phase_failures(rows[:1]) == []


@pytest.mark.parametrize("text", [
    "10.0 0 983.8 0 13.5 13 0 0\n",       # code not whole
    "10.0 0 983.8 2 13 13 0 0\n",         # CAL not a level
    "10.0 0 983.8 0 13 32 0 0\n",         # quiet code out of range
    "10.0 0 983.8 0 13 13 -1 0\n",        # negative count
    "10.0 0 983.8 0 13 13 0\n",           # a column short
    "",
])
def test_phase_record_bad(tmp_path, text):
    with pytest.raises(MeasError):
        records.read_phase_record(write(tmp_path / "c.txt", text))


def test_phase_record_missing(tmp_path):
    with pytest.raises(MeasError):
        records.read_phase_record(str(tmp_path / "none.txt"))


def test_histogram_rows_columns_in_order():
    rows = records.histogram_rows({"tt": [0.1, 0.6, 3.0], "slow": [0.2, 0.3]}, 0.5, 1.0)
    assert rows == ["| 0.00 to 0.50 | 1 | 2 |", "| 0.50 to 1.00 | 1 | 0 |", "| 1.00 or more | 1 | 0 |"]
