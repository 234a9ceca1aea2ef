#!/usr/bin/env python3
# ==========================================================================
# trim_curve.py   trim transfer curve record and plot
# ==========================================================================
"""Usage: python3 scripts/trim_curve.py RUN_FOLDER OUT_MD OUT_PNG

RUN_FOLDER holds one folder a corner (tt, slow, fast) with trip_codeNN.dat.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.trip import curve_figures, trip_file  # noqa: E402

CORNERS = ["tt", "slow", "fast"]


def main(folder, out_md, out_png):
    trips = {}
    for corner in CORNERS:
        path = os.path.join(folder, corner)
        trips[corner] = np.array([trip_file(os.path.join(path, f"trip_code{c:02d}.dat")) for c in range(32)])

    lines = [
        "# Trim transfer curve",
        "",
        "The trip point of INP - VTH was found at every trim code by",
        "`make trim-curve` (bench `benches/trim_curve.sp`, threshold at VREF + 20 mV,",
        "schematic netlists unless pt_disc's layout is set in",
        "`signoff/pace_tally.toml`). The first table gives the figures of each corner.",
        "",
        "| corner | mean step, mV | range (smaller end), mV | worst DNL, steps | worst INL, steps |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        rng, step, dnl, inl = curve_figures(trips[corner])
        lines.append(f"| {corner} | {step * 1e3:.3f} | {rng * 1e3:.2f} | {dnl:.3f} | {inl:.3f} |")
    lines += ["", "The trip points, in mV, are listed below for each code.", "",
              "| code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for c in range(32):
        lines.append(f"| {c} | " + " | ".join(f"{trips[k][c] * 1e3:.3f}" for k in CORNERS) + " |")
    lines.append("")
    with open(out_md, "w") as f:
        f.write("\n".join(lines))

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.0), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    codes = np.arange(32)
    for corner in CORNERS:
        t = trips[corner] * 1e3
        top.plot(codes, t, marker=".", label=corner)
        step = (t[31] - t[0]) / 31
        bottom.plot(codes[1:], np.diff(t) / step - 1, marker=".", label=corner)
    top.set_ylabel("trip point, mV")
    top.legend()
    top.grid(alpha=0.3)
    bottom.set_ylabel("DNL, steps")
    bottom.set_xlabel("trim code")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
