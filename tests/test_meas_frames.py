"""meas.frames: hits in frames, and the whole-channel figures."""

import numpy as np
import pytest

from conftest import assert_fails, figures, pwl, write_wrdata
from meas import MeasError
from meas.frames import channel_figures, frame_hits

VDD = 1.2
PERIOD = 25e-9
PATTERN = [1, 1, 0, 0, 1, 0, 1, 0]
EDGE = 100e-12


def pulse_points(starts, width=2 * PERIOD, level=VDD):
    pts = []
    for t in starts:
        pts += [(t, 0.0), (t + EDGE, level), (t + width, level), (t + width + EDGE, 0.0)]
    return pts


def frame_lines(t_first):
    return [(t_first + k * 1e-6, t_first + (k + 1) * 1e-6, e) for k, e in enumerate(PATTERN)]


# ---- frames mode ----------------------------------------------------------

def frames_case(folder):
    """Hits in frames 0, 2 (false), 4, 6 and a sub-threshold blip in 3; frame 1
    misses its hit. Frame k spans [1 + k, 2 + k) us."""
    t = np.arange(0, 10e-6 + 1e-12, 1e-9)
    pts = [(0, 0.0)] + pulse_points([1.3e-6, 3.3e-6, 5.3e-6, 7.3e-6])
    pts += [(4.5e-6, 0.0), (4.5e-6 + EDGE, 0.55), (4.6e-6, 0.55), (4.6e-6 + EDGE, 0.0), (1.0, 0.0)]
    pts.sort()
    v = pwl(t, pts)
    write_wrdata(folder / "frames.dat", t, v)
    lines = [f"vdd {VDD}"] + [f"frame {a:.9e} {b:.9e} {e}" for a, b, e in frame_lines(1e-6)]
    (folder / "frames.sched").write_text("\n".join(lines) + "\n")
    return t, v


def test_frame_hits_one_missed_one_false(tmp_path):
    t, v = frames_case(tmp_path)
    assert frame_hits(t, v, frame_lines(1e-6), VDD) == (1, 1)


def test_frame_end_is_excluded():
    # A sample exactly at the end of frame 0 is high: it belongs to frame 1.
    t = np.array([0.0, 0.5e-6, 1e-6, 1.5e-6, 1.999e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6])
    v = np.array([0.0, 0.0, 0.0, 0.0, 0.0, VDD, VDD, VDD, VDD])
    assert frame_hits(t, v, [(1e-6, 2e-6, 0), (2e-6, 3e-6, 1)], VDD) == (0, 0)


def test_frames_cli(tmp_path, run_meas):
    frames_case(tmp_path)
    rc, out, err = run_meas("frames", "frames")
    assert rc == 0, err
    assert figures(out) == {"errors": 2}


def test_frames_missing_sched_fails(tmp_path, run_meas):
    frames_case(tmp_path)
    (tmp_path / "frames.sched").unlink()
    assert_fails(run_meas("frames", "frames"))


def test_frames_empty_data_fails(tmp_path, run_meas):
    frames_case(tmp_path)
    (tmp_path / "frames.dat").write_text("")
    assert_fails(run_meas("frames", "frames"))


def test_frames_garbled_sched_fails(tmp_path, run_meas):
    frames_case(tmp_path)
    with open(tmp_path / "frames.sched", "a") as fh:
        fh.write("frame 9e-6 oops 1\n")
    assert_fails(run_meas("frames", "frames"))


def test_frames_outside_record_fails(tmp_path, run_meas):
    frames_case(tmp_path)
    with open(tmp_path / "frames.sched", "a") as fh:
        fh.write("frame 20e-6 21e-6 0\n")
    assert_fails(run_meas("frames", "frames"))


# ---- channel mode ---------------------------------------------------------

EN_RISE = (100e-9, 2100e-9)
FRAME0 = 4e-6


def channel_case(cycles=(40, 45), codes=(12, 13), hit_starts_high=False, settle=(3.5e-6,)):
    """Two enables; CAL_DONE `cycles` after each; an early hit at 1.5 us
    (after the first CAL_DONE, before the last); settle hits between the last
    CAL_DONE and the first frame; frames from 4 us with a hit in frames 0, 1,
    3 (false) and 4; frame 6 misses its hit."""
    t = np.arange(0, FRAME0 + 8e-6 + 1e-12, 1e-9)
    done = [te + n * PERIOD for te, n in zip(EN_RISE, cycles)]
    en = pwl(t, [(0, 0), (EN_RISE[0], 0), (EN_RISE[0] + EDGE, VDD), (2e-6, VDD),
                 (2e-6 + EDGE, 0), (EN_RISE[1], 0), (EN_RISE[1] + EDGE, VDD), (1, VDD)])
    cal_done = pwl(t, [(0, 0), (done[0], 0), (done[0] + EDGE, VDD), (2e-6, VDD),
                       (2e-6 + EDGE, 0), (done[1], 0), (done[1] + EDGE, VDD), (1, VDD)])
    hits = [1.5e-6] + list(settle) + [FRAME0 + k * 1e-6 + 0.3e-6 for k in (0, 1, 3, 4)]
    pts = pulse_points(hits)
    if hit_starts_high:
        pts = [(0, VDD), (50e-9, VDD), (50e-9 + EDGE, 0)] + pts
    else:
        pts = [(0, 0)] + pts
    hit = pwl(t, pts + [(1, 0)])
    trims = []
    for bit in (4, 3, 2, 1, 0):
        level = [VDD * ((c >> bit) & 1) for c in (16,) + tuple(codes)]
        # Code 16 in reset, the first code from 1 us, 16 again while EN is low,
        # the second code from 3 us.
        trims.append(pwl(t, [(0, level[0]), (1e-6, level[0]), (1e-6 + EDGE, level[1]),
                             (2e-6, level[1]), (2e-6 + EDGE, level[0]), (3e-6, level[0]),
                             (3e-6 + EDGE, level[2]), (1, level[2])]))
    sched = {"vdd": VDD, "period": PERIOD, "disturbed": 2, "en_rise": list(EN_RISE),
             "frames": frame_lines(FRAME0)}
    return t, hit, cal_done, en, trims, sched


def write_channel(folder, t, hit, cal_done, en, trims, sched):
    write_wrdata(folder / "channel.dat", t, hit, cal_done, en, *trims)
    lines = [f"vdd {sched['vdd']}", f"period {sched['period']}", f"disturbed {sched['disturbed']}"]
    lines += [f"en_rise {x:.9e}" for x in sched["en_rise"]]
    lines += [f"frame {a:.9e} {b:.9e} {e}" for a, b, e in sched["frames"]]
    (folder / "channel.sched").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("cycles", [(40, 45), (45, 40)])
def test_channel_worse_enable(cycles):
    t, hit, cal_done, en, trims, sched = channel_case(cycles=cycles)
    f = dict(channel_figures(t, hit, cal_done, trims, sched))
    assert f["cal_done_cycles"] == pytest.approx(45.0, abs=0.05)
    assert (f["missed_hits"], f["false_hits"], f["early_hits"], f["settle_hits"]) == (1, 1, 1, 1)
    assert (f["code_quiet"], f["code_disturbed"]) == (12, 13)


def test_channel_settle_hits_between_cal_done_and_frames():
    # Last CAL_DONE at 3.225 us: a rise 50 ns before it is early, two after it
    # and before the first frame (4 us) are settle hits.
    t, hit, cal_done, en, trims, sched = channel_case(settle=(3.175e-6, 3.3e-6, 3.6e-6))
    f = dict(channel_figures(t, hit, cal_done, trims, sched))
    assert (f["early_hits"], f["settle_hits"]) == (2, 2)


def test_channel_no_settle_hit():
    t, hit, cal_done, en, trims, sched = channel_case(settle=())
    assert dict(channel_figures(t, hit, cal_done, trims, sched))["settle_hits"] == 0


def test_channel_frames_before_cal_done_fail():
    t, hit, cal_done, en, trims, sched = channel_case()
    sched["frames"][0] = (2.9e-6, sched["frames"][0][1], 1)
    with pytest.raises(MeasError):
        channel_figures(t, hit, cal_done, trims, sched)


def test_channel_codes_in_order():
    t, hit, cal_done, en, trims, sched = channel_case(codes=(19, 3))
    f = dict(channel_figures(t, hit, cal_done, trims, sched))
    assert (f["code_quiet"], f["code_disturbed"], f["code_error"]) == (19, 3, -16)


def test_channel_first_calibration_disturbed():
    t, hit, cal_done, en, trims, sched = channel_case(codes=(19, 3))
    sched["disturbed"] = 1
    f = dict(channel_figures(t, hit, cal_done, trims, sched))
    assert (f["code_quiet"], f["code_disturbed"], f["code_error"]) == (3, 19, 16)


def test_channel_hit_starting_high_is_early():
    t, hit, cal_done, en, trims, sched = channel_case(hit_starts_high=True)
    assert dict(channel_figures(t, hit, cal_done, trims, sched))["early_hits"] == 2


def test_channel_cli(tmp_path, run_meas):
    write_channel(tmp_path, *channel_case())
    rc, out, err = run_meas("frames", "channel")
    assert rc == 0, err
    f = figures(out)
    assert f == {"cal_done_cycles": pytest.approx(45.0, abs=0.05), "missed_hits": 1,
                 "false_hits": 1, "early_hits": 1, "settle_hits": 1, "code_quiet": 12,
                 "code_disturbed": 13, "code_error": 1}


@pytest.mark.parametrize("line", ["", "disturbed 3", "disturbed 0", "disturbed 1.5", "disturbed x"])
def test_channel_bad_disturbed_fails(tmp_path, run_meas, line):
    write_channel(tmp_path, *channel_case())
    text = (tmp_path / "channel.sched").read_text().replace("disturbed 2", line)
    (tmp_path / "channel.sched").write_text(text)
    assert_fails(run_meas("frames", "channel"))


def test_channel_no_cal_done_fails(tmp_path, run_meas):
    t, hit, cal_done, en, trims, sched = channel_case()
    write_channel(tmp_path, t, hit, np.zeros_like(t), en, trims, sched)
    assert_fails(run_meas("frames", "channel"))


def test_channel_missing_data_fails(tmp_path, run_meas):
    write_channel(tmp_path, *channel_case())
    (tmp_path / "channel.dat").unlink()
    assert_fails(run_meas("frames", "channel"))


def test_channel_empty_sched_fails(tmp_path, run_meas):
    write_channel(tmp_path, *channel_case())
    (tmp_path / "channel.sched").write_text("")
    assert_fails(run_meas("frames", "channel"))


def test_channel_garbled_data_fails(tmp_path, run_meas):
    t, hit, cal_done, en, trims, sched = channel_case()
    write_wrdata(tmp_path / "channel.dat", t, hit, cal_done, en, *trims[:4])   # trim0 left out
    lines = [f"vdd {VDD}", f"period {PERIOD}"] + [f"en_rise {x}" for x in EN_RISE]
    lines += [f"frame {a} {b} {e}" for a, b, e in frame_lines(FRAME0)]
    (tmp_path / "channel.sched").write_text("\n".join(lines) + "\n")
    assert_fails(run_meas("frames", "channel"))


def test_channel_needs_period(tmp_path, run_meas):
    write_channel(tmp_path, *channel_case())
    text = (tmp_path / "channel.sched").read_text().replace(f"period {PERIOD}\n", "")
    (tmp_path / "channel.sched").write_text(text)
    assert_fails(run_meas("frames", "channel"))
