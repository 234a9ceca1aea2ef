#!/usr/bin/env python3
# ==========================================================================
# decision_curve.py   latch decision time against overdrive
# ==========================================================================
"""Usage: python3 scripts/decision_curve.py

A command bench run by signoff once a corner ($SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST). Each overdrive gets a folder od<mV> holding
benches/decision.sp with that overdrive, run by ngspice one after the other,
and decision_ns_od<mV> is printed for each. wrong_od<mV> is 1 where the
deck found a level of that overdrive decided wrong, late or not held (the
previous cycle's 20 mV of the other sign is still felt), and no time is then
printed.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

from meas import MeasError, run               # noqa: E402
from run_model import Corner                  # noqa: E402

BENCH        = "benches/decision.sp"
OVERDRIVE_MV = [0.5, 1, 2, 5, 10, 20]
TIMING_LINE  = "alterparam dsmall = 0.001"
FIGURE       = re.compile(r"^decision_ns\s*=\s*(\S+)\s*$")
WRONG        = "decision: DOUT wrong or not held through reset"

# A level decided wrong leaves a timed DOUT edge out of its window: the
# measure of that edge fails, and so does the window test that uses it.
TIMING_ERROR = re.compile(r"measure\s+t_(up|dn)\d|RHS \"\(t_up1 lt 12n\)")


def tag(overdrive_mv):
    return "od" + f"{overdrive_mv:g}".replace(".", "p")


def read_log(log):
    """(decision_ns, wrong) from the deck's log: (figure, False) for a timed
    decision, (None, True) when the deck found a level decided wrong,
    late or not held. Any other error, or no verdict, fails."""
    try:
        with open(log) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasError(f"{log}: cannot read ({e.strerror})")
    values = [m.group(1) for m in map(FIGURE.match, lines) if m]
    wrong = any(line.startswith(WRONG) for line in lines)
    errors = [line for line in lines if line.lstrip().lower().startswith("error")]
    if len(values) == 1 and not wrong and not errors:
        try:
            value = float(values[0])
        except ValueError:
            raise MeasError(f"{log}: decision_ns is not a number: {values[0]!r}")
        if not 0.01 < value < 12.5:
            raise MeasError(f"{log}: decision_ns {value:g} outside 0.01 ns to the half-cycle")
        return value, False
    if wrong and not values and all(TIMING_ERROR.search(line) for line in errors):
        return None, True
    raise MeasError(f"{log}: neither a decision time nor the deck's wrong-decision verdict")


def main(argv):
    if argv:
        raise MeasError(f"no argument expected, got {argv}")
    corner = Corner()
    figures = []
    for overdrive in OVERDRIVE_MV:
        name = tag(overdrive)
        line = f"alterparam dsmall = {overdrive * 1e-3:g}"
        folder = corner.deck(name, BENCH, [(TIMING_LINE, line)])

        # title with this overdrive
        deck = os.path.join(folder, "run.sp")
        with open(deck) as f:
            title, body = f.read().split("\n", 1)
        with open(deck, "w") as f:
            f.write(f"decision: pt_disc with pt_bias, latch decision time at {overdrive:g} mV overdrive\n" + body)

        corner.timed(f"{overdrive:g} mV", ["ngspice", "-b", "run.sp"], folder, "run.log")
        value, wrong = read_log(os.path.join(folder, "run.log"))
        figures.append((f"wrong_{name}", int(wrong)))
        if not wrong:
            figures.append((f"decision_ns_{name}", value))

    # CPU time of each run, on stderr
    for label, cpu, wall in corner.seconds:
        sys.stderr.write(f"decision_curve: {label:8s} {cpu:7.1f} s cpu {wall:7.1f} s wall\n")
    return figures


if __name__ == "__main__":
    sys.exit(run("decision_curve", main))
