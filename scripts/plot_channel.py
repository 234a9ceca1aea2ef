"""Plots of the whole-channel run: shaper output, enable, calibration, hits, trim code.

Usage: python3 scripts/plot_channel.py RUN_FOLDER OUT.png
RUN_FOLDER is the channel bench's folder (channel.dat, channel_shp.dat, channel.sched).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import read_table  # noqa: E402


def main(folder, out):
    folder = Path(folder)
    dig = read_table(folder / "channel.dat", 16)
    shp = read_table(folder / "channel_shp.dat", 2)
    sched = [line.split() for line in (folder / "channel.sched").read_text().splitlines() if line.strip()]
    vdd = float(next(words[1] for words in sched if words[0] == "vdd"))
    t = dig[:, 0] * 1e6
    hit, cal_done, en = dig[:, 1], dig[:, 3], dig[:, 5]
    bits = [dig[:, 7 + 2 * k] > vdd / 2 for k in range(5)]  # trim4 .. trim0
    code = sum(bit.astype(int) << (4 - k) for k, bit in enumerate(bits))

    fig, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True, gridspec_kw={"height_ratios": [2, 1.4, 1]})
    axes[0].plot(shp[:, 0] * 1e6, shp[:, 1], lw=0.8, color="tab:blue", label="shaper output")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title("pace-tally channel at typical (pt_disc extracted, controller in d_cosim)", fontsize=10)
    for k, (trace, name) in enumerate(((en, "EN"), (cal_done, "CAL_DONE"), (hit, "HIT"))):
        axes[1].plot(t, trace / vdd * 0.8 + 1.1 * (2 - k), lw=0.8, label=name)
        axes[1].text(t[-1] * 1.005, 1.1 * (2 - k) + 0.3, name, fontsize=8, va="center")
    axes[1].set_yticks([])
    axes[2].step(t, code, where="post", lw=0.9, color="tab:red")
    axes[2].set_ylabel("TRIM code")
    axes[2].set_ylim(-1, 32)
    axes[2].set_xlabel("time (us)")
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
