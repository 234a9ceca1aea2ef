# ==========================================================================
# spread.py   threshold flip point of one channel, both modes
# ==========================================================================
"""Flip point of the threshold after calibration, in matrix mode (1) or in
the specification's mode (0), from the spread bench.

spread.dat holds one probe a line: VTH - centre (V) and the decision
(1: shaper output above VTH). The flip point lies between the highest VTH
that decided 1 and the lowest that decided 0; a 1 above a 0 contradicts it.
spread.lvl holds one line of name-value pairs, in mV but the mode and code:

    mode M centre C shp S vcal V vref R vbl B code N

    mode 1  residual_mv    flip point - VBL
            base1_mv       resting shaper output - VBL, before calibration
            vcal1_mv       VCAL - VBL (the buffer's offset)
            code1          trim code found
    mode 0  trip0_mv       VTH at the flip point
            resid0_mv      flip point - resting shaper output
            vref0_mv       VREF
            shp_vcal0_mv   resting shaper output - VCAL
            code0          trim code found

Usage: python3 -m meas.spread
"""

import os
import sys

import numpy as np

from meas import E_CHARGE, MeasError, data_dir, read_table, run
from meas.datasheet import figure, read_figures
from meas.trip import trip_point

LEVEL_KEYS = ("mode", "centre", "shp", "vcal", "vref", "vbl", "code")


def flip_point(vth, d):
    """VTH (V) at which the decision falls from 1 to 0 as VTH rises."""
    return -trip_point(-np.asarray(vth, dtype=float), d)


def flip_file(path):
    a = read_table(path, 2)
    try:
        return flip_point(a[:, 0], a[:, 1])
    except MeasError as e:
        raise MeasError(f"{path}: {e}")


def read_levels(path):
    """The name-value pairs of a level file, every key of LEVEL_KEYS once."""
    try:
        with open(path) as f:
            lines = [line for line in f.read().splitlines() if line.strip()]
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})")
    if len(lines) != 1:
        raise MeasError(f"{path}: {len(lines)} lines, expected 1")
    fields = lines[0].split()
    if len(fields) != 2 * len(LEVEL_KEYS):
        raise MeasError(f"{path}: {len(fields)} fields, expected {2 * len(LEVEL_KEYS)}")
    levels = {}
    for key, text in zip(fields[0::2], fields[1::2]):
        if key not in LEVEL_KEYS or key in levels:
            raise MeasError(f"{path}: unexpected or repeated name {key!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasError(f"{path}: not a number for {key}: {text!r}")
        if not np.isfinite(value):
            raise MeasError(f"{path}: not finite for {key}")
        levels[key] = value
    if levels["mode"] not in (0.0, 1.0):
        raise MeasError(f"{path}: mode {levels['mode']:g} is not 0 or 1")
    code = levels["code"]
    if code != round(code) or not 0 <= code <= 31:
        raise MeasError(f"{path}: code {code:g} is not 0 to 31")
    return levels


def mode1_figures(flip_v, lv):
    flip_mv = lv["centre"] + flip_v * 1e3
    return [
        ("residual_mv", flip_mv - lv["vbl"]),
        ("base1_mv", lv["shp"] - lv["vbl"]),
        ("vcal1_mv", lv["vcal"] - lv["vbl"]),
        ("code1", int(lv["code"])),
    ]


def mode0_figures(flip_v, lv):
    flip_mv = lv["centre"] + flip_v * 1e3
    return [
        ("trip0_mv", flip_mv),
        ("resid0_mv", flip_mv - lv["shp"]),
        ("vref0_mv", lv["vref"]),
        ("shp_vcal0_mv", lv["shp"] - lv["vcal"]),
        ("code0", int(lv["code"])),
    ]


# ==========================================================================
# spread over the draws
# ==========================================================================
ELECTRONS_PER_FC = 1e-15 / E_CHARGE
DRAWS = 20
RUN_FOLDER = {1: "{corner}_sample_{n}", 0: "{corner}_mode_0_sample_{n}"}


def stopped_run(folder, corner, mode, n):
    """The line of ngspice that stopped draw N, where the run has no
    post.log and its run.log says "simulation aborted"; otherwise None."""
    run = os.path.join(folder, RUN_FOLDER[mode].format(corner=corner, n=n))
    if os.path.exists(os.path.join(run, "post.log")):
        return None
    try:
        with open(os.path.join(run, "run.log")) as f:
            lines = f.read().splitlines()
    except OSError:
        return None
    if not any(line.strip() == "simulation aborted" for line in lines):
        return None
    causes = [line.strip() for line in lines if line.startswith("doAnalyses:") and "Timestep" in line]
    return causes[-1] if causes else "simulation aborted"


def record_draws(folder, corner, mode, name, count=DRAWS):
    """Figure NAME of every draw of one mode at CORNER, from the post.log
    of each run of the spread bench under FOLDER (draws 1 to COUNT). A draw
    whose run ngspice stopped (stopped_run) is left out and listed:
    ({draw: value}, [(draw, line)])."""
    values, stopped = {}, []
    for n in range(1, count + 1):
        line = stopped_run(folder, corner, mode, n)
        if line is not None:
            stopped.append((n, line))
            continue
        log = os.path.join(folder, RUN_FOLDER[mode].format(corner=corner, n=n), "post.log")
        values[n] = figure(read_figures(log), name, log)
    return values, stopped


def spread_figures(values_mv, gain_mv_fc, centred):
    """Spread of the flip point over the draws: (sigma mV, worst mV, sigma
    e- rms, worst e-). The worst is the largest distance from zero, or from
    the mean with CENTRED (mode 0, where a common VTH sees the spread about
    the mean); sigma is the sample standard deviation."""
    v = np.asarray(values_mv, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise MeasError(f"a spread needs two or more finite values, got {v.size}")
    if not gain_mv_fc > 0:
        raise MeasError(f"gain must be positive, got {gain_mv_fc}")
    dev = v - v.mean() if centred else v
    sigma = float(np.std(v, ddof=1))
    worst = float(dev[np.argmax(np.abs(dev))])
    per_mv = ELECTRONS_PER_FC / gain_mv_fc
    return sigma, worst, sigma * per_mv, worst * per_mv


def main(argv):
    if argv:
        raise MeasError(f"no argument expected, got {argv}")
    d = data_dir()
    flip = flip_file(os.path.join(d, "spread.dat"))
    lv = read_levels(os.path.join(d, "spread.lvl"))
    return mode1_figures(flip, lv) if lv["mode"] == 1.0 else mode0_figures(flip, lv)


if __name__ == "__main__":
    sys.exit(run("meas.spread", main))
