"""Equivalent noise charge from the integrated output noise.

    v_rms = sqrt( integral of onoise(f)^2 df over 1 kHz .. 1 GHz )
            (trapezoid on the given frequency points; a band edge between two
            points takes onoise^2 interpolated linearly there; the spectrum
            must cover the whole band)
    g_e   = (peak - baseline) / Q * e    output volts per electron at the
            shaper peak, from a 1 fC transient as in meas.pulse
    ENC   = v_rms / g_e                  electrons rms

The noise of a clocked circuit is an estimate from .noise (ngspice has no
periodic noise analysis).

Usage: python3 -m meas.enc    (reads noise_spec.dat and noise_tran.dat in $SIGNOFF_DIR)
"""

import os
import sys

import numpy as np

from meas import E_CHARGE, MeasError, data_dir, read_table, run, trapezoid
from meas.pulse import load_pulse, pulse_figures

F_LOW = 1e3
F_HIGH = 1e9


def band_rms(f, s, f_low=F_LOW, f_high=F_HIGH):
    """rms of a noise density s (V/rtHz) over f_low..f_high, trapezoid on s^2."""
    f = np.asarray(f, dtype=float)
    p = np.asarray(s, dtype=float) ** 2
    if np.any(np.diff(f) <= 0.0):
        raise MeasError("noise frequencies do not rise")
    tol = 1e-9
    if f[0] > f_low * (1 + tol) or f[-1] < f_high * (1 - tol):
        raise MeasError(f"noise spectrum {f[0]:g}..{f[-1]:g} Hz does not cover {f_low:g}..{f_high:g} Hz")
    inside = (f > f_low) & (f < f_high)
    fb = np.concatenate(([f_low], f[inside], [f_high]))
    pb = np.concatenate(([np.interp(f_low, f, p)], p[inside], [np.interp(f_high, f, p)]))
    return float(np.sqrt(trapezoid(pb, fb)))


def enc_electrons(v_rms, gain_v_c):
    """ENC in electrons from the output rms noise and the peak gain in V/C."""
    if gain_v_c <= 0.0:
        raise MeasError(f"peak gain {gain_v_c:g} V/C is not positive: no ENC")
    return v_rms / (gain_v_c * E_CHARGE)


def main(argv):
    if argv:
        raise MeasError(f"no mode expected, got {argv}")
    d = data_dir()
    spec = read_table(os.path.join(d, "noise_spec.dat"), 2)
    t, v, i = load_pulse(os.path.join(d, "noise_tran.dat"))
    v_rms = band_rms(spec[:, 0], spec[:, 1])
    gain = pulse_figures(t, v, i)["gain_v_c"]
    return [("enc_e", enc_electrons(v_rms, gain))]


if __name__ == "__main__":
    sys.exit(run("meas.enc", main))
