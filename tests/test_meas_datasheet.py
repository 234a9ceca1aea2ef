# ==========================================================================
# test_meas_datasheet.py   readers and block writer of the datasheet
# ==========================================================================
"""meas.datasheet: figure logs, values.csv samples, generated blocks."""

import pytest

from meas import MeasError
from meas.datasheet import corner_values, read_figures, replace_block

CSV_HEAD = "row,where,value,unit,netlist\n"


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: some text\ngain_mv_fc = 20.04\nbaseline_v = 0.4507\n")
    assert read_figures(log) == {"gain_mv_fc": 20.04, "baseline_v": 0.4507}


@pytest.mark.parametrize("text", ["gain_mv_fc = 2o.0\n", "gain_mv_fc = nan\n",
                                  "gain_mv_fc = 20\ngain_mv_fc = 21\n"])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(MeasError):
        read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasError):
        read_figures(tmp_path / "post.log")


def test_corner_values_with_samples(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV_HEAD + "offset_trimmed,tt sample 1,0.7,mV,schematic\n"
                    "offset_trimmed,slow sample 1,1.3,mV,schematic\n"
                    "offset_trimmed,tt sample 2,1.0,mV,schematic\n"
                    "enc,tt,141,e- rms,schematic\n")
    assert corner_values(path, "offset_trimmed", "tt") == [0.7, 1.0]
    assert corner_values(path, "enc", "tt") == [141.0]


def test_corner_values_absent_or_garbled_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV_HEAD + "enc,tt,141,e- rms,schematic\n")
    with pytest.raises(MeasError):
        corner_values(path, "enc", "fast")
    path.write_text(CSV_HEAD + "enc,tt,n/a,e- rms,schematic\n")
    with pytest.raises(MeasError):
        corner_values(path, "enc", "tt")
    path.write_text("enc,tt,141\n")
    with pytest.raises(MeasError):
        corner_values(path, "enc", "tt")


def test_block_replaced_between_markers(tmp_path):
    path = tmp_path / "sheet.md"
    path.write_text("# head\n<!-- x.py: begin -->\nold\n<!-- x.py: end -->\ntail\n")
    replace_block(path, "x.py", ["new 1", "new 2"])
    assert path.read_text() == "# head\n<!-- x.py: begin -->\nnew 1\nnew 2\n<!-- x.py: end -->\ntail\n"


def test_block_without_markers_fails(tmp_path):
    path = tmp_path / "sheet.md"
    path.write_text("<!-- x.py: end -->\n<!-- x.py: begin -->\n")
    with pytest.raises(MeasError):
        replace_block(path, "x.py", ["new"])
