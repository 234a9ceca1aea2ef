# ==========================================================================
# test_decision_curve.py   decision time or verdict from the deck's log
# ==========================================================================
"""scripts/decision_curve.py: reading the decision deck's log."""

import os
import sys

import pytest

from conftest import ROOT
from meas import MeasError

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import decision_curve as dc  # noqa: E402

TIMED = """t_up1               =  2.945915e-09 targ=  3.819359e-08 trig=  3.524767e-08
t_dn1               =  2.653032e-09 targ=  8.790071e-08 trig=  8.524768e-08
decision_ns = 2.9459150000e+00
Note: Simulation executed from .control section
"""

WRONG = """t_up1               =  2.556712e-08 targ=  6.077304e-08 trig=  3.520592e-08
Error: measure  t_dn2  trig(TARG) : out of interval
Warning from checkvalid: vector t_dn2 is not available or has zero length.
Error: RHS "(t_up1 lt 12n) and (t_dn1 lt 12n) and (t_up2 lt 12n) and (t_dn2 lt 12n)" invalid
decision: DOUT wrong or not held through reset; no figure
"""


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_timed_decision(tmp_path):
    assert dc.read_log(write(tmp_path, TIMED)) == (pytest.approx(2.945915, abs=1e-9), False)


def test_wrong_decision_verdict(tmp_path):
    assert dc.read_log(write(tmp_path, WRONG)) == (None, True)


def test_tag_names_the_overdrive():
    assert [dc.tag(v) for v in (0.5, 1, 20)] == ["od0p5", "od1", "od20"]


@pytest.mark.parametrize("text", [
    TIMED.replace("decision_ns = 2.9459150000e+00\n", ""),                       # no verdict
    TIMED + "decision_ns = 3.1\n",                                               # two figures
    TIMED.replace("2.9459150000e+00", "2.94x"),                                  # garbled
    TIMED.replace("2.9459150000e+00", "2.9e-9"),                                 # no unit prefix
    TIMED + "Error: singular matrix\n",                                          # simulator error
    WRONG.replace("Error: measure  t_dn2", "Error: measure  h3"),                # other measure
])
def test_bad_logs_fail(tmp_path, text):
    with pytest.raises(MeasError):
        dc.read_log(write(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasError):
        dc.read_log(str(tmp_path / "run.log"))
