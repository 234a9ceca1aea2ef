# ==========================================================================
# model.py   channel model parameters, figures and agreement
# ==========================================================================
"""Fit of the real-number channel model and the figures of its own outputs.

The model's parameters come from the transistor benches of one corner:

    gain_mv_fc, peaking_ns, baseline_mv   1 fC pulse (meas.pulse)
    enc_e                                 noise bench (meas.enc)
    trip_mv CODE                          trip point of every trim code (meas.trip)
    t_dec_ns                              the decision limit, typed in

The model's figures are taken from its own records: a pulse sampled every
nanosecond after a charge at a known time, the bisection probes of every trim
code, and noise samples without charge (ENC = rms / (gain * e)).
"""

import math

import numpy as np

from meas import E_CHARGE, MeasError, read_table
from meas.pulse import baseline, peak
from meas.trip import curve_figures, mid_steps, trip_file

CODES = 32
E_CHARGE_FC = E_CHARGE * 1e15
KEYS = ("gain_mv_fc", "peaking_ns", "baseline_mv", "enc_e", "t_dec_ns")


# ---- fit ----
def fit_parameters(pulse, enc_e, trips_v, t_dec_ns):
    """Model parameters from the transistor 1 fC pulse figures (meas.pulse,
    SI units), the ENC in electrons and the 32 trip points in V."""
    trips_v = np.asarray(trips_v, dtype=float)
    if trips_v.size != CODES:
        raise MeasError(f"{trips_v.size} trip points, expected {CODES}")
    params = {
        "gain_mv_fc":  pulse["gain_v_c"] * 1e-12,
        "peaking_ns":  pulse["peaking_s"] * 1e9,
        "baseline_mv": pulse["baseline_v"] * 1e3,
        "enc_e":       float(enc_e),
        "t_dec_ns":    float(t_dec_ns),
        "trip_mv":     [float(t) * 1e3 for t in trips_v],
    }
    check_parameters(params)
    return params


def check_parameters(params):
    for key in KEYS:
        if key not in params:
            raise MeasError(f"model parameter {key} is missing")
        if not math.isfinite(params[key]):
            raise MeasError(f"model parameter {key} = {params[key]} is not finite")
    for key in ("gain_mv_fc", "peaking_ns", "t_dec_ns"):
        if params[key] <= 0.0:
            raise MeasError(f"model parameter {key} = {params[key]:g} is not positive")
    if params["enc_e"] < 0.0:
        raise MeasError(f"model parameter enc_e = {params['enc_e']:g} is negative")
    trips = params.get("trip_mv", [])
    if len(trips) != CODES or not all(math.isfinite(t) for t in trips):
        raise MeasError(f"model parameters need {CODES} finite trip points")


# ---- parameter file ----
def format_parameters(params, comments=()):
    """The parameter file that pt_channel_model reads (+model_params=FILE)."""
    check_parameters(params)
    lines = [f"# {c}" for c in comments]
    width = max(len(k) for k in KEYS)
    lines += [f"{k:<{width}}  {params[k]:.6g}" for k in KEYS]
    lines += [f"trip_mv {c:2d}  {t:.5f}" for c, t in enumerate(params["trip_mv"])]
    return "\n".join(lines) + "\n"


def parse_parameters(text):
    """Inverse of format_parameters; every key and code exactly once."""
    params = {}
    trips = {}
    for n, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            if fields[0] == "trip_mv" and len(fields) == 3:
                code, value = int(fields[1]), float(fields[2])
                if not 0 <= code < CODES or code in trips:
                    raise ValueError
                trips[code] = value
            elif fields[0] in KEYS and len(fields) == 2 and fields[0] not in params:
                params[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise MeasError(f"parameter file line {n}: cannot read {line.strip()!r}")
    if len(trips) != CODES:
        raise MeasError(f"parameter file holds {len(trips)} trip points, expected {CODES}")
    params["trip_mv"] = [trips[c] for c in range(CODES)]
    check_parameters(params)
    return params


# ---- model pulse ----
def read_model_record(path, min_rows=2):
    """A record of the model bench: time in ns, value in mV."""
    a = read_table(path, 2, min_rows)
    if np.any(np.diff(a[:, 0]) <= 0.0):
        raise MeasError(f"{path}: time does not rise")
    return a[:, 0], a[:, 1]


def pulse_figures(t_ns, v_mv, t_charge_ns, q_fc):
    """Gain, peaking time, baseline and peak (absolute, mV) of the model's
    response to a charge q_fc placed at t_charge_ns."""
    t_ns = np.asarray(t_ns, dtype=float)
    if q_fc <= 0.0:
        raise MeasError(f"charge {q_fc:g} fC is not positive")
    if not t_ns[0] < t_charge_ns < t_ns[-1]:
        raise MeasError(f"charge at {t_charge_ns:g} ns lies outside the record")
    k0 = int(np.argmax(t_ns >= t_charge_ns))
    vb = baseline(t_ns, v_mv, k0)
    tp, vp = peak(t_ns, v_mv, k0)
    return {"gain_mv_fc": (vp - vb) / q_fc, "peaking_ns": tp - t_charge_ns,
            "baseline_mv": vb, "peak_mv": vp}


def peak_error_pct(model_peak_mv, tran_peak_mv, tran_baseline_mv):
    """|model peak - transistor peak| in % of the transistor peak above its baseline."""
    height = tran_peak_mv - tran_baseline_mv
    if height <= 0.0:
        raise MeasError(f"transistor peak {height:g} mV above baseline: no reference")
    return 100.0 * abs(model_peak_mv - tran_peak_mv) / height


# ---- model trim DAC ----
def trim_figures(paths):
    """Range, mean step, all-code DNL and codes 14 to 18 DNL (mV, mV, steps,
    steps) of the 32 trip files, in code order."""
    if len(paths) != CODES:
        raise MeasError(f"{len(paths)} trip files, expected {CODES}")
    trips = [trip_file(p) for p in paths]
    rng, step, dnl, _ = curve_figures(trips)
    _, dnl_mid = mid_steps(trips[14:19], step)
    return {"range_mv": rng * 1e3, "step_mv": step * 1e3, "dnl_step": dnl,
            "dnl_mid_step": dnl_mid, "trips_v": trips}


# ---- model noise ----
MIN_NOISE_SAMPLES = 1000


def noise_enc(v_mv, gain_mv_fc):
    """ENC in electrons from noise samples (mV) about their mean."""
    v = np.asarray(v_mv, dtype=float)
    if v.size < MIN_NOISE_SAMPLES:
        raise MeasError(f"{v.size} noise samples, at least {MIN_NOISE_SAMPLES} needed")
    if gain_mv_fc <= 0.0:
        raise MeasError(f"gain {gain_mv_fc:g} mV/fC is not positive: no ENC")
    return float(np.std(v)) / (gain_mv_fc * E_CHARGE_FC)
