"""scripts/results_table.py: worst value of a row, limits, values.csv reading
and the generated block."""

import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import results_table as rt  # noqa: E402


@pytest.mark.parametrize("values", [[1.2, 0.4, 1.9], [1.9, 0.4, 1.2]])
def test_worst_of_a_max_row_is_the_largest(values):
    assert rt.worst(values, {"max": 2}) == 1.9


@pytest.mark.parametrize("values", [[73.9, 84.3, 77.9], [84.3, 77.9, 73.9]])
def test_worst_of_a_min_row_is_the_smallest(values):
    assert rt.worst(values, {"min": 60}) == 73.9


@pytest.mark.parametrize("values", [[18.0, 24.5], [24.5, 18.0]])
def test_worst_of_a_window_is_nearest_an_edge(values):
    # 24.5 is 0.5 from 25, 18.0 is 3 from 15
    assert rt.worst(values, {"min": 15, "max": 25}) == 24.5


def test_limit_text():
    assert rt.limit_text({"min": 15, "max": 25, "unit": "mV/fC"}) == "15 to 25 mV/fC"
    assert rt.limit_text({"max": 150, "unit": "e- rms", "stretch": True}) == "<= 150 e- rms (stretch)"
    assert rt.limit_text({"min": 0, "unit": "ns"}) == ">= 0 ns"


def write_csv(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_values_per_corner_and_sample(tmp_path):
    write_csv(tmp_path / "v.csv", ["offset,tt sample 1,0.7,mV,schematic",
                                   "offset,tt sample 2,1.3,mV,schematic",
                                   "offset,slow sample 1,0.2,mV,schematic"])
    values, netlists = rt.read_values(tmp_path / "v.csv")
    assert values == {"offset": {"tt": [0.7, 1.3], "slow": [0.2]}}
    assert netlists == {"offset": "schematic"}


def test_sigma_and_condition_places(tmp_path):
    write_csv(tmp_path / "v.csv", ['spread_sigma,"slow, sigma of 20 samples",0.61,mV,schematic',
                                   'trip0_sigma,"tt mode=0, sigma of 20 samples",8.2,mV,schematic',
                                   "matrix_missed,fast mode=1,0,frames,schematic"])
    values, _ = rt.read_values(tmp_path / "v.csv")
    assert values == {"spread_sigma": {"slow": [0.61]}, "trip0_sigma": {"tt": [8.2]},
                      "matrix_missed": {"fast": [0.0]}}


def test_missing_values_fail(tmp_path):
    with pytest.raises(rt.TableError):
        rt.read_values(tmp_path / "none.csv")


def test_garbled_values_fail(tmp_path):
    write_csv(tmp_path / "v.csv", ["gain,tt,twenty,mV/fC,schematic"])
    with pytest.raises(rt.TableError):
        rt.read_values(tmp_path / "v.csv")
    (tmp_path / "w.csv").write_text("a,b\n1,2\n")
    with pytest.raises(rt.TableError):
        rt.read_values(tmp_path / "w.csv")


def test_block_replaced_between_markers(tmp_path):
    f = tmp_path / "doc.md"
    f.write_text("head\n<!-- results_table.py range: begin -->\nold\n<!-- results_table.py range: end -->\ntail\n")
    rt.replace_block(f, "results_table.py range", ["| a |", "| b |"])
    assert f.read_text() == ("head\n<!-- results_table.py range: begin -->\n| a |\n| b |\n"
                             "<!-- results_table.py range: end -->\ntail\n")


def test_block_without_markers_fails(tmp_path):
    f = tmp_path / "doc.md"
    f.write_text("no markers\n")
    with pytest.raises(rt.MeasError):
        rt.replace_block(f, "results_table.py range", ["x"])
