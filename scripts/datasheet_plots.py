#!/usr/bin/env python3
# ==========================================================================
# datasheet_plots.py   pulse, noise and decision plots of the datasheet
# ==========================================================================
"""Usage: python3 scripts/datasheet_plots.py SPEC DECISION_RUN OUT_FOLDER

SPEC is the spec folder of the last sign-off run (pulse/CORNER/pulse.dat,
noise/CORNER/noise_spec.dat, the enc rows of values.csv), DECISION_RUN the
decision_curve bench's folder (CORNER/command.log). Each plot names the
script and the run it was made from at its foot.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasError, read_table                     # noqa: E402
from meas.datasheet import corner_values, figure, read_figures   # noqa: E402
from meas.pulse import load_pulse, pulse_figures           # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "scripts"))
from decision_curve import OVERDRIVE_MV, tag               # noqa: E402

SIZE_IN           = (5.0, 3.2)
DPI               = 100
PULSE_CORNERS     = ["tt", "slow", "fast"]
NOISE_CORNERS     = ["tt", "fast"]
DECISION_CORNERS  = ["slow", "tt"]
DECISION_LIMIT_NS = 3.0
COLOURS           = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def new_figure():
    fig, ax = plt.subplots(figsize=SIZE_IN)
    ax.grid(alpha=0.3, which="both")
    return fig, ax


def save(fig, path, source):
    fig.text(0.01, 0.01, f"scripts/datasheet_plots.py, {source}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def pulse_plot(spec, path):
    fig, ax = new_figure()
    for corner in PULSE_CORNERS:
        t, v, i = load_pulse(os.path.join(spec, "pulse", corner, "pulse.dat"))
        f = pulse_figures(t, v, i)
        label = (f"{corner}: {f['gain_v_c'] * 1e-12:.1f} mV/fC, "
                 f"peaking {f['peaking_s'] * 1e9:.0f} ns")
        ax.plot(t * 1e6, (v - f["baseline_v"]) * 1e3, color=COLOURS[corner], lw=1.0, label=label)
    ax.set_xlim(0.8, None)
    ax.set_xlabel("time, us")
    ax.set_ylabel("shaper output - baseline, mV")
    ax.set_title("Shaper pulse, 1 fC into 1 pF", fontsize=10)
    ax.legend(fontsize=7)
    save(fig, path, f"{os.path.relpath(spec, ROOT)}/pulse")


def noise_plot(spec, path):
    fig, ax = new_figure()
    for corner in NOISE_CORNERS:
        a = read_table(os.path.join(spec, "noise", corner, "noise_spec.dat"), 2)
        enc = corner_values(os.path.join(spec, "values.csv"), "enc", corner)
        if len(enc) != 1:
            raise MeasError(f"{len(enc)} enc values at {corner}, expected one")
        ax.loglog(a[:, 0], a[:, 1] * 1e9, color=COLOURS[corner], lw=1.0,
                  label=f"{corner}: ENC {enc[0]:.0f} e- rms")
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("output noise, nV/sqrt(Hz)")
    ax.set_title("Shaper output noise (.noise estimate, latch in reset)", fontsize=10)
    ax.legend(fontsize=7)
    save(fig, path, f"{os.path.relpath(spec, ROOT)}/noise")


def decision_points(log):
    """(overdrives, times) of the timed decisions and the overdrives decided
    wrong, from the decision_curve bench's log."""
    figures = read_figures(log)
    timed, times, wrong = [], [], []
    for overdrive in OVERDRIVE_MV:
        name = tag(overdrive)
        flag = figure(figures, f"wrong_{name}", log)
        if flag == 1:
            wrong.append(overdrive)
        elif flag == 0:
            timed.append(overdrive)
            times.append(figure(figures, f"decision_ns_{name}", log))
        else:
            raise MeasError(f"{log}: wrong_{name} is {flag:g}, neither 0 nor 1")
    return timed, times, wrong


def decision_plot(run, path):
    fig, ax = new_figure()
    for k, corner in enumerate(DECISION_CORNERS):
        timed, times, wrong = decision_points(os.path.join(run, corner, "command.log"))
        ax.semilogx(timed, times, marker="o", ms=4, color=COLOURS[corner], label=corner)
        if wrong:
            ax.semilogx(wrong, [0.2 + 0.25 * k] * len(wrong), marker="x", ls="none", ms=7,
                        color=COLOURS[corner], label=f"{corner}: decided wrong")
    ax.axhline(DECISION_LIMIT_NS, color="0.3", ls="--", lw=0.8)
    ax.text(OVERDRIVE_MV[-1], DECISION_LIMIT_NS + 0.05, "limit at 1 mV, slow", fontsize=7, ha="right", va="bottom")
    ax.set_xticks(OVERDRIVE_MV, [f"{v:g}" for v in OVERDRIVE_MV])
    ax.minorticks_off()
    ax.set_xlabel("overdrive, mV (after 20 mV of the other sign)")
    ax.set_ylabel("CK to DOUT, ns")
    ax.set_ylim(0, DECISION_LIMIT_NS + 0.5)
    ax.set_title("Latch decision time against overdrive", fontsize=10)
    ax.legend(fontsize=7)
    save(fig, path, os.path.relpath(run, ROOT))


def main(argv):
    if len(argv) != 3:
        raise MeasError("usage: datasheet_plots.py SPEC DECISION_RUN OUT_FOLDER")
    spec, decision_run, out = argv
    os.makedirs(out, exist_ok=True)
    pulse_plot(spec, os.path.join(out, "pulse_corners.png"))
    noise_plot(spec, os.path.join(out, "noise_spectrum.png"))
    decision_plot(decision_run, os.path.join(out, "decision_curve.png"))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasError as e:
        sys.exit(f"datasheet_plots.py: error: {e}")
