"""Shaper pulse: conversion gain, peaking time and baseline.

From a transient of the shaper output v(shp) and the detector current idet
(positive into DET):

    Q          = integral of idet dt
    t_c        = integral of t idet dt / Q            (charge centroid)
    t_0        = first sample where idet > 1 % of its peak (the current starts)
    baseline   = time average of v(shp) before t_0
    peak       = largest v(shp) after t_0, refined by a parabola through the
                 largest sample and its neighbours
    gain       = (peak - baseline) / Q                  printed in mV/fC
    peaking    = t_peak - t_c                           printed in ns

Usage: python3 -m meas.pulse      (reads pulse.dat in $SIGNOFF_DIR)
"""

import os
import sys

import numpy as np

from meas import MeasError, data_dir, read_wrdata, run, trapezoid

START_FRACTION = 0.01  # of the peak current: where the current starts


def charge(t, i):
    """Charge of the current pulse, C."""
    return trapezoid(i, t)


def centroid(t, i):
    """Charge centroid of the current pulse, s."""
    q = charge(t, i)
    if q <= 0.0:
        raise MeasError(f"detector charge {q:g} C: no positive pulse")
    return trapezoid(np.asarray(t) * np.asarray(i), t) / q


def current_start(t, i):
    """Index of the first sample where the current exceeds 1 % of its peak."""
    i = np.asarray(i, dtype=float)
    peak = i.max()
    if peak <= 0.0:
        raise MeasError("the detector current never rises above zero")
    return int(np.argmax(i > START_FRACTION * peak))


def baseline(t, v, k_start):
    """Time average of v over the samples before index k_start."""
    if k_start < 2:
        raise MeasError("fewer than two samples before the current starts: no baseline")
    tb = np.asarray(t[:k_start], dtype=float)
    vb = np.asarray(v[:k_start], dtype=float)
    return trapezoid(vb, tb) / (tb[-1] - tb[0])


def peak(t, v, k_from):
    """(t_peak, v_peak): the largest sample at or after k_from, refined by a parabola."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    k = k_from + int(np.argmax(v[k_from:]))
    if k >= len(v) - 1:
        raise MeasError("the record ends before the pulse peaks")
    if k == 0:
        return float(t[0]), float(v[0])
    # Parabola through three (unequally spaced) points, in centred time.
    ts = t[k - 1:k + 2] - t[k]
    a, b, c = np.polyfit(ts, v[k - 1:k + 2], 2)
    if a < 0.0:
        tv = -b / (2.0 * a)
        if ts[0] <= tv <= ts[2]:
            return float(t[k] + tv), float(c - b * b / (4.0 * a))
    return float(t[k]), float(v[k])


def pulse_figures(t, v, i):
    """Gain (V/C), peaking time (s) and baseline (V) of one pulse record."""
    q = charge(t, i)
    tc = centroid(t, i)
    k0 = current_start(t, i)
    vb = baseline(t, v, k0)
    tp, vp = peak(t, v, k0)
    return {"gain_v_c": (vp - vb) / q, "peaking_s": tp - tc, "baseline_v": vb, "charge_c": q}


def load_pulse(path):
    t, (v, i) = read_wrdata(path, 2)
    return t, v, i


def main(argv):
    if argv:
        raise MeasError(f"no mode expected, got {argv}")
    t, v, i = load_pulse(os.path.join(data_dir(), "pulse.dat"))
    f = pulse_figures(t, v, i)
    return [
        ("gain_mv_fc", f["gain_v_c"] * 1e3 * 1e-15),   # V/C -> mV/fC
        ("peaking_ns", f["peaking_s"] * 1e9),
        ("baseline_v", f["baseline_v"]),
    ]


if __name__ == "__main__":
    sys.exit(run("meas.pulse", main))
