"""Hits in frames: the fixed-code frames bench and the whole-channel bench.

A frame [t_start, t_end) holds a hit when the output is above VDD/2 at any
sample inside it. A schedule file has one item a line:

    vdd V                            supply of the run (the logic threshold is V/2)
    period T                         clock period (channel only)
    en_rise T                        time of each EN rise, in order (channel only)
    disturbed K                      the enable (1 = first) whose calibration
                                     takes a pulse (channel only)
    frame t_start t_end expected     expected = 1 (a pulse) or 0 (empty)

frames mode   frames.dat (t, v(dout)), frames.sched
              errors = missed frames + false frames
channel mode  channel.dat (t, v pairs of hit, cal_done, en, trim4 .. trim0),
              channel.sched
              cal_done_cycles  (first CAL_DONE rise after each EN rise - that
                               rise) / period, the worse of the enables; an
                               enable with no CAL_DONE rise before the next
                               one is an error
              missed_hits, false_hits   frames on HIT
              early_hits       HIT rises before the last enable's CAL_DONE
                               rise, plus one if HIT starts high
              settle_hits      HIT rises from the last CAL_DONE rise to the
                               start of the first frame
              code_disturbed   TRIM read half a period after the CAL_DONE
                               rise of enable K
              code_quiet       the same after the last other enable
              code_error       code_disturbed - code_quiet

Usage: python3 -m meas.frames frames|channel
"""

import os
import sys

import numpy as np

from meas import MeasError, crossings, data_dir, read_wrdata, run, value_at


def read_schedule(path, channel=False):
    """Parse a schedule file into a dict: vdd, period, en_rise [], frames []."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})")
    s = {"vdd": None, "period": None, "disturbed": None, "en_rise": [], "frames": []}
    nargs = {"vdd": 1, "period": 1, "disturbed": 1, "en_rise": 1, "frame": 3}
    for n, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        key, args = fields[0], fields[1:]
        if key not in nargs or (not channel and key in ("period", "disturbed", "en_rise")):
            raise MeasError(f"{path}:{n}: unexpected line {line.strip()!r}")
        if len(args) != nargs[key]:
            raise MeasError(f"{path}:{n}: '{key}' takes {nargs[key]} numbers")
        try:
            vals = [float(a) for a in args]
        except ValueError:
            raise MeasError(f"{path}:{n}: not a number: {line.strip()!r}")
        if key == "frame":
            t0, t1, exp = vals
            if exp not in (0.0, 1.0) or not t1 > t0:
                raise MeasError(f"{path}:{n}: a frame needs t_start < t_end and expected 0 or 1")
            s["frames"].append((t0, t1, int(exp)))
        elif key == "en_rise":
            s["en_rise"].append(vals[0])
        else:
            if s[key] is not None:
                raise MeasError(f"{path}:{n}: '{key}' given twice")
            s[key] = vals[0]
    if s["vdd"] is None or s["vdd"] <= 0.0:
        raise MeasError(f"{path}: no positive vdd line")
    if not s["frames"]:
        raise MeasError(f"{path}: no frame")
    if channel:
        if s["period"] is None or s["period"] <= 0.0:
            raise MeasError(f"{path}: no positive period line")
        if not s["en_rise"]:
            raise MeasError(f"{path}: no en_rise line")
        if any(b <= a for a, b in zip(s["en_rise"], s["en_rise"][1:])):
            raise MeasError(f"{path}: en_rise times are not in order")
        k = s["disturbed"]
        if k is None or k != round(k) or not 1 <= k <= len(s["en_rise"]) or len(s["en_rise"]) < 2:
            raise MeasError(f"{path}: 'disturbed' must name one of two or more enables")
        s["disturbed"] = int(k)
    return s


def frame_hits(t, v, frames, vdd):
    """(missed, false): frames expected to hold a hit and not, and the reverse."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    missed = false = 0
    for t0, t1, expected in frames:
        inside = (t >= t0) & (t < t1)
        if not inside.any():
            raise MeasError(f"no sample inside the frame {t0:g}..{t1:g} s")
        hit = bool(np.any(v[inside] > 0.5 * vdd))
        if expected and not hit:
            missed += 1
        if hit and not expected:
            false += 1
    return missed, false


def cal_done_rises(t, cal_done, en_rise, vdd):
    """The first CAL_DONE rise after each EN rise, before the next EN rise."""
    rises = crossings(t, cal_done, 0.5 * vdd, rising=True)
    out = []
    for k, te in enumerate(en_rise):
        t_next = en_rise[k + 1] if k + 1 < len(en_rise) else np.inf
        after = rises[(rises > te) & (rises < t_next)]
        if after.size == 0:
            raise MeasError(f"no CAL_DONE rise after the EN rise at {te:g} s")
        out.append(float(after[0]))
    return out


def trim_code(t, trims, when, vdd):
    """The TRIM code (trims = [trim4, .., trim0]) at time `when`."""
    code = 0
    for v in trims:
        code = 2 * code + (1 if value_at(t, v, when) > 0.5 * vdd else 0)
    return code


def channel_figures(t, hit, cal_done, trims, sched):
    vdd, period = sched["vdd"], sched["period"]
    done = cal_done_rises(t, cal_done, sched["en_rise"], vdd)
    cycles = max((td - te) / period for td, te in zip(done, sched["en_rise"]))
    missed, false = frame_hits(t, hit, sched["frames"], vdd)
    hit_rises = crossings(t, hit, 0.5 * vdd, rising=True)
    early = int(np.count_nonzero(hit_rises < done[-1])) + (1 if hit[0] > 0.5 * vdd else 0)
    first_frame = min(t0 for t0, _, _ in sched["frames"])
    if first_frame < done[-1]:
        raise MeasError(f"the first frame starts at {first_frame:g} s, before the last CAL_DONE rise at {done[-1]:g} s")
    settle = int(np.count_nonzero((hit_rises >= done[-1]) & (hit_rises < first_frame)))
    k = sched["disturbed"] - 1
    other = [j for j in range(len(done)) if j != k][-1]
    disturbed = trim_code(t, trims, done[k] + 0.5 * period, vdd)
    quiet = trim_code(t, trims, done[other] + 0.5 * period, vdd)
    return [
        ("cal_done_cycles", cycles),
        ("missed_hits", missed),
        ("false_hits", false),
        ("early_hits", early),
        ("settle_hits", settle),
        ("code_quiet", quiet),
        ("code_disturbed", disturbed),
        ("code_error", disturbed - quiet),
    ]


def main(argv):
    if len(argv) != 1 or argv[0] not in ("frames", "channel"):
        raise MeasError(f"mode must be 'frames' or 'channel', got {argv}")
    d = data_dir()
    if argv[0] == "frames":
        t, (v,) = read_wrdata(os.path.join(d, "frames.dat"), 1)
        sched = read_schedule(os.path.join(d, "frames.sched"))
        missed, false = frame_hits(t, v, sched["frames"], sched["vdd"])
        return [("errors", missed + false)]
    t, vs = read_wrdata(os.path.join(d, "channel.dat"), 8)
    sched = read_schedule(os.path.join(d, "channel.sched"), channel=True)
    hit, cal_done, _en = vs[0], vs[1], vs[2]
    return channel_figures(t, hit, cal_done, vs[3:], sched)


if __name__ == "__main__":
    sys.exit(run("meas.frames", main))
