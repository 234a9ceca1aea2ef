# ==========================================================================
# records.py   figures of the model's offset and calibration records
# ==========================================================================
"""Figures of the two long model records (make model-records): the trimmed
offset over many drawn offsets, and calibrations with a pulse at every cycle.
Pure functions; scripts/model_offset.py and scripts/model_calibration.py run
the benches and write the records."""

import numpy as np

from meas import MeasError, read_table
from meas.datasheet import corner_values
from meas.model import CODES, parse_parameters


# ---- model parameter file ----
def read_params(path):
    """The parameters and the 32 trip points (mV) of a model parameter file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})")
    try:
        params = parse_parameters(text)
    except MeasError as e:
        raise MeasError(f"{path}: {e}")
    return params, np.array(params.pop("trip_mv"))


def trim_range(trips):
    """Trip points of codes 0 and 31 (mV); the curve must rise."""
    trips = np.asarray(trips, dtype=float)
    if trips.size != CODES or not trips[-1] > trips[0]:
        raise MeasError("the trip points must be 32 values that rise from code 0 to code 31")
    return float(trips[0]), float(trips[-1])


# ---- untrimmed offsets of the sign-off run ----
def untrimmed_sigma(values_csv, corner):
    """RMS of the offset_untrimmed samples at one corner of a spec/values.csv
    (mV), and the number of samples."""
    values = corner_values(values_csv, "offset_untrimmed", corner, samples_only=True)
    if len(values) < 2:
        raise MeasError(f"{values_csv}: {len(values)} offset_untrimmed samples at {corner}, at least 2 needed")
    return float(np.sqrt(np.mean(np.square(values)))), len(values)


# ---- offset record ----
def read_offset_record(path, count):
    """The offset bench's lines (offset_mv, code, cycles), exactly `count`;
    cycles is -1 where CAL_DONE never rose."""
    a = read_table(path, 3, min_rows=1)
    if len(a) != count:
        raise MeasError(f"{path}: {len(a)} calibrations, {count} expected")
    codes, cycles = a[:, 1], a[:, 2]
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= CODES):
        raise MeasError(f"{path}: a code outside 0..{CODES - 1}")
    if np.any(cycles != np.round(cycles)) or np.any((cycles < 1) & (cycles != -1)):
        raise MeasError(f"{path}: a cycle count that is neither positive nor -1")
    return a[:, 0], codes.astype(int), cycles.astype(int)


def trimmed_offsets(offsets, codes, trips):
    """Trip point at the code found, CAL off (mV): the code's trip point
    plus the offset."""
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes)
    trips = np.asarray(trips, dtype=float)
    if offsets.shape != codes.shape:
        raise MeasError("as many codes as offsets are needed")
    if np.any(codes < 0) or np.any(codes >= trips.size):
        raise MeasError("a code outside the trip table")
    return trips[codes] + offsets


def outside_range(offsets, trips):
    """Offsets that no code can cancel: -offset beyond the trip points of
    codes 0 and 31."""
    low, high = trim_range(trips)
    cancel = -np.asarray(offsets, dtype=float)
    return int(np.count_nonzero((cancel < low) | (cancel > high)))


def percentile(values, q):
    """The q-th percentile (linear between samples)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasError("a percentile needs finite values")
    if not 0.0 <= q <= 100.0:
        raise MeasError(f"percentile {q} outside 0..100")
    return float(np.percentile(values, q))


def worst(values):
    """The value of largest magnitude, its sign kept, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasError("a worst case needs finite values")
    k = int(np.argmax(np.abs(values)))
    return float(values[k]), k


def histogram(values, width, top):
    """Counts in bins of `width` from 0 to `top`; values at or above `top`
    go into one more bin at the end."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0.0):
        raise MeasError("a histogram needs finite values of 0 or more")
    if not width > 0.0 or not top > 0.0:
        raise MeasError("bin width and top must be positive")
    n = int(round(top / width))
    edges = np.arange(n + 1) * width
    counts = np.histogram(values[values < edges[-1]], bins=edges)[0]
    return edges, np.append(counts, np.count_nonzero(values >= edges[-1]))


def histogram_rows(columns, width, top):
    """Markdown rows of the histograms of COLUMNS ({name: values}), one
    column a name, in bins as histogram()."""
    counts = {}
    for name, values in columns.items():
        edges, counts[name] = histogram(values, width, top)
    rows = []
    for k in range(len(edges)):
        label = f"{edges[k]:.2f} to {edges[k + 1]:.2f}" if k + 1 < len(edges) else f"{edges[k]:.2f} or more"
        rows.append(f"| {label} | " + " | ".join(str(counts[c][k]) for c in columns) + " |")
    return rows


def offset_figures(offsets, codes, cycles, trips, limit_mv, cal_limit):
    """Figures of one corner's record: mean, 99th percentile and worst of
    |trimmed offset|, draws above the limit, draws outside the trim range,
    calibrations that ended late or never."""
    codes = np.asarray(codes)
    cycles = np.asarray(cycles)
    done = (cycles > 0) & (cycles <= cal_limit)
    trimmed = trimmed_offsets(np.asarray(offsets)[done], codes[done], trips)
    if trimmed.size == 0:
        raise MeasError("no calibration ended")
    magnitude = np.abs(trimmed)
    value, k = worst(trimmed)
    return {
        "draws": int(codes.size),
        "mean_mv": float(np.mean(magnitude)),
        "p99_mv": percentile(magnitude, 99.0),
        "worst_mv": abs(value),
        "worst_signed_mv": value,
        "above_limit": int(np.count_nonzero(magnitude > limit_mv)),
        "outside_range": outside_range(offsets, trips),
        "not_done": int(np.count_nonzero(~done)),
    }


# ---- calibration record ----
PHASE_COLUMNS = ("charge_fc", "cycle", "lead_ns", "cal", "code", "quiet", "hits_before", "hits_after")


def read_phase_record(path):
    """The calibration bench's lines, as a list of dicts (PHASE_COLUMNS)."""
    a = read_table(path, len(PHASE_COLUMNS), min_rows=1)
    whole = [k for k, name in enumerate(PHASE_COLUMNS) if name not in ("charge_fc", "lead_ns")]
    if np.any(a[:, whole] != np.round(a[:, whole])):
        raise MeasError(f"{path}: a count or code that is not an integer")
    rows = []
    for r in a:
        row = dict(zip(PHASE_COLUMNS, r))
        for k in whole:
            row[PHASE_COLUMNS[k]] = int(row[PHASE_COLUMNS[k]])
        if row["cal"] not in (0, 1) or not -1 <= row["code"] < CODES or not 0 <= row["quiet"] < CODES:
            raise MeasError(f"{path}: a CAL level, code or quiet code out of range")
        if row["hits_before"] < 0 or row["hits_after"] < 0:
            raise MeasError(f"{path}: a negative HIT count")
        rows.append(row)
    return rows


def phase_failures(rows):
    """Calibrations that failed: no CAL_DONE, a code other than the quiet
    one, or HIT before or at CAL_DONE. A list of (row, reason)."""
    out = []
    for row in rows:
        if row["code"] < 0:
            out.append((row, "no CAL_DONE"))
            continue
        if row["code"] != row["quiet"]:
            out.append((row, f"code {row['code']}, quiet code {row['quiet']}"))
        if row["hits_before"] > 0:
            out.append((row, f"{row['hits_before']} HIT rises before or at CAL_DONE"))
    return out
