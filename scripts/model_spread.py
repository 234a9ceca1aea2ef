#!/usr/bin/env python3
# ==========================================================================
# model_spread.py   threshold spread of the channel model, both modes
# ==========================================================================
"""Usage: python3 scripts/model_spread.py SPREAD_RUN VALUES_CSV OUT_MD OUT_PNG CORNER=PARAMS...

SPREAD_RUN is the spread bench's folder of a run of make spread-record (20
draws of each mode at each corner), VALUES_CSV spec/values.csv of a whole
sign-off run (untrimmed offsets); each CORNER=PARAMS names a model parameter
file. Build products go in build/model_record_runs/spread/.
"""

import os
import shlex
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import MeasError  # noqa: E402
from meas import records  # noqa: E402
from meas import model_spread as spread  # noqa: E402
from meas.spread import record_draws  # noqa: E402
from meas.model import format_parameters  # noqa: E402
from scripts.model_bench import (ROOT, BenchError, compile_bench, parse_corners,  # noqa: E402
                                 run_bench, source_lines)

DRAWS      = 1000
VBL_MV     = 450.0
LIMIT_MV   = 2.0
SIGMA_MV   = 0.7
CAL_LIMIT  = 128
NOISE_SEED = 1
BIN_MV     = 0.25
TOP_MV     = 2.5
WORK       = os.path.join(ROOT, "build", "model_record_runs", "spread")

# drawn levels, in the bench's column order: (key, figure, mode, label);
# mode None is the offset bench's untrimmed offset, from values.csv
LEVELS = [
    ("vref",     "spread.vref0_mv",     0,    "VREF"),
    ("shp_vcal", "spread.shp_vcal0_mv", 0,    "shaper - VCAL, mode 0"),
    ("base",     "spread.base1_mv",     1,    "shaper - VBL, mode 1"),
    ("disc",     "offset.untrimmed_mv", None, "discriminator, untrimmed"),
]
MODES = [("mode0", "0"), ("mode1", "1"), ("quiet1", "1, noise off")]


# ==========================================================================
# Inputs
# ==========================================================================
def corner_inputs(corner, params_path, spread_run, values_csv):
    """Parameters and drawn sigmas of one corner, all read before any run.
    The untrimmed offset is printed as a magnitude, so its rms is taken."""
    params, trips = records.read_params(params_path)
    sigmas = {}
    for key, figure, mode, _ in LEVELS:
        if mode is None:
            sigma, samples = records.untrimmed_sigma(values_csv, corner)
        else:
            values, _ = record_draws(spread_run, corner, mode, figure.split(".")[1])
            v = np.array(list(values.values()))
            if v.size < 2:
                raise MeasError(f"{spread_run}: {v.size} draws of {figure} at {corner}")
            sigma, samples = float(np.std(v, ddof=1)), v.size
        sigmas[key] = {"sigma": sigma, "samples": samples, "figure": figure}
    return {"params_path": params_path, "params": params, "trips": trips, "sigmas": sigmas}


# ==========================================================================
# Runs
# ==========================================================================
def run_record(image, folder, params_path, draws_path, name):
    record_path = os.path.join(folder, f"{name}.txt")
    plusargs = [f"+model_params={os.path.abspath(params_path)}", f"+draws={draws_path}",
                f"+vbl_mv={VBL_MV}", f"+out={record_path}", f"+noise_seed={NOISE_SEED}"]
    m = run_bench(image, plusargs, os.path.join(folder, f"{name}.log"), r"tb_spread_record: (\d+) draws")
    if int(m.group(1)) != DRAWS:
        raise BenchError(f"{record_path}: {m.group(1)} draws, {DRAWS} expected")
    return spread.read_spread_record(record_path, DRAWS)


def corner_record(index, corner, inputs, image):
    folder = os.path.join(WORK, corner)
    os.makedirs(folder, exist_ok=True)

    # Levels drawn with a fixed seed a corner
    sigma = np.array([inputs["sigmas"][key]["sigma"] for key, *_ in LEVELS])
    draws = np.random.default_rng(1 + index).normal(0.0, 1.0, (DRAWS, len(LEVELS))) * sigma
    draws_path = os.path.join(folder, "draws.txt")
    np.savetxt(draws_path, draws, fmt="%.6f")

    # The same draws without the model's noise
    quiet_path = os.path.join(folder, "model_params_quiet.txt")
    quiet = dict(inputs["params"], enc_e=0.0, trip_mv=list(inputs["trips"]))
    with open(quiet_path, "w") as f:
        f.write(format_parameters(quiet, [f"{inputs['params_path']} with enc_e 0"]))

    noisy = run_record(image, folder, inputs["params_path"], draws_path, "record")
    still = run_record(image, folder, quiet_path, draws_path, "record_quiet")

    gain = inputs["params"]["gain_mv_fc"]
    runs = {"mode0": (noisy, "0"), "mode1": (noisy, "1"), "quiet1": (still, "1")}
    figures, flips = {}, {}
    for name, (record, m) in runs.items():
        figures[name] = spread.threshold_figures(record[f"flip{m}_mv"], record[f"cycles{m}"],
                                                 record[f"code{m}"], gain, LIMIT_MV, CAL_LIMIT)
        done = (record[f"cycles{m}"] > 0) & (record[f"cycles{m}"] <= CAL_LIMIT)
        flips[name] = record[f"flip{m}_mv"][done]

    failures = []
    for k in range(DRAWS):
        why = []
        for m in ("0", "1"):
            if not 0 < noisy[f"cycles{m}"][k] <= CAL_LIMIT:
                why.append(f"mode {m}: no CAL_DONE within {CAL_LIMIT} cycles")
            elif noisy[f"code{m}"][k] in (0, 31):
                why.append(f"mode {m}: code {noisy[f'code{m}'][k]}, at the end of the trim range")
        if 0 < noisy["cycles1"][k] <= CAL_LIMIT and abs(noisy["flip1_mv"][k]) > LIMIT_MV:
            why.append(f"mode 1: flip point more than {LIMIT_MV:g} mV from VBL")
        if why:
            failures.append((k + 1, draws[k], noisy["code1"][k], noisy["flip1_mv"][k], "; ".join(why)))
    return dict(inputs, gain=gain, figures=figures, flips=flips, failures=failures)


# ==========================================================================
# Record
# ==========================================================================
def write_record(out_md, spread_run, values_csv, results, command):
    enc = {c: r["params"]["enc_e"] for c, r in results.items()}
    lines = [
        "<!-- generated by scripts/model_spread.py from the run of make model-spread -->",
        "",
        "# Threshold spread of the channel model in both modes",
        "",
        "## 1. Method",
        "",
        f"The channel model (model/pt_channel_model.sv around rtl/pt_ctrl.sv) was built {DRAWS:,} times",
        "at each corner, each time with its own resting levels and discriminator offset, and calibrated",
        "first in mode 0 and then in mode 1. Four offsets were drawn for each channel from Gaussians",
        "of zero mean, with a fixed seed a corner. The sigmas of the levels are the standard",
        f"deviations of the draws of the spread bench ({spread_run}, mode 0 for VREF and",
        "shaper - VCAL, mode 1 for shaper - VBL; a run that ngspice stopped is left out, and the",
        "table gives the count). The discriminator's is the rms of the untrimmed",
        f"offsets of the sign-off run ({values_csv}), which are printed as magnitudes.",
        "The mean of each level is common to every channel of a chip and is left out.",
        "",
        "The table lists the drawn sigmas.",
        "",
        "| level | figure | " + " | ".join(f"{c}, mV (samples)" for c in results) + " |",
        "|---|---|" + "---|" * len(results),
    ]
    for key, figure, _, label in LEVELS:
        cells = [f"{r['sigmas'][key]['sigma']:.3f} ({r['sigmas'][key]['samples']})"
                 for r in results.values()]
        lines.append(f"| {label} | `{figure}` | " + " | ".join(cells) + " |")
    lines += [
        "",
        "In mode 0 the shaper rests on VREF plus its offset to VCAL, and during CAL both",
        "discriminator inputs sit on VCAL, so the trim cancels the discriminator's offset alone.",
        f"In mode 1 the shaper rests on VBL ({VBL_MV:g} mV) plus its offset, and during CAL INP stays on",
        "the live shaper output while INN sits on VBL, so the trim takes up the shaper's offset with",
        f"the discriminator's. The model's shaper noise was on (seed {NOISE_SEED}), so in mode 1 it",
        "reaches the three votes of every bit. A second run of the same draws with the noise off",
        "shows the share of quantisation and step error. The noise at the shaper output is",
        ", ".join(f"{enc[c]:.0f} e- rms at {c}" for c in results) + ".",
        "",
        "After CAL_DONE the noise is turned off and the flip point of the threshold is found by",
        "bisection on VTH, one decision a clock cycle. It is given as VTH at the flip point above",
        "nominal VREF (the fitted baseline) in mode 0, which a VTH common to every channel sees, and",
        "as flip point - VBL in mode 1. A threshold in mV is turned into input charge with the",
        "corner's gain, 1 fC being 6,241.5 e-. Sigma is taken about the mean of the draws, and the",
        "worst draw is the one of largest magnitude.",
        "",
        *source_lines(command, "model-spread"),
        "## 2. Results",
        "",
        f"The table gives the threshold spread at each corner. The mode 1 limits are {LIMIT_MV:g} mV on",
        f"|flip point - VBL| and {SIGMA_MV:g} mV on its sigma. The column beyond {LIMIT_MV:g} mV is counted the",
        "same way in mode 0.",
        "",
        "| corner | gain, mV/fC | mode | mean, mV | sigma, mV | sigma, e- rms | worst, mV | worst, e- "
        f"| beyond {LIMIT_MV:g} mV | code 0 or 31 | no CAL_DONE |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, r in results.items():
        for name, label in MODES:
            f = r["figures"][name]
            lines.append(f"| {corner} | {r['gain']:.2f} | {label} | {f['mean_mv']:+.3f} | {f['sigma_mv']:.3f} "
                         f"| {f['sigma_e']:.0f} | {f['worst_mv']:+.3f} | {f['worst_e']:+.0f} | {f['beyond']} "
                         f"| {f['range_end']} | {f['not_done']} |")

    lines += ["", "## 3. Distribution in mode 1", "",
              f"The distribution of |flip point - VBL| in mode 1, noise on, is counted below in bins of {BIN_MV:g} mV.",
              "Both modes are drawn in doc/plots/model_spread.png.", "",
              "| \\|flip point - VBL\\|, mV | " + " | ".join(results) + " |",
              "|---|" + "---|" * len(results)]
    lines += records.histogram_rows({c: np.abs(r["flips"]["mode1"]) for c, r in results.items()},
                                    BIN_MV, TOP_MV)

    lines += ["", "## 4. Failures", ""]
    total = sum(len(r["failures"]) for r in results.values())
    if total == 0:
        lines.append(f"No draw failed: every calibration ended within {CAL_LIMIT} cycles away from codes 0 and "
                     f"31, and every mode 1 flip point lay within {LIMIT_MV:g} mV of VBL.")
    else:
        lines += [f"{total} draws failed in the run with noise: a calibration without CAL_DONE, a code at the end",
                  f"of the trim range, or a mode 1 flip point more than {LIMIT_MV:g} mV from VBL. Each is listed",
                  "below with its drawn offsets.", "",
                  "| corner | draw | VREF, mV | shaper - VCAL, mV | shaper - VBL, mV | discriminator, mV "
                  "| code, mode 1 | flip point - VBL, mV | failure |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for corner, r in results.items():
            for draw, levels, code, flip, why in r["failures"]:
                lines.append(f"| {corner} | {draw} | " + " | ".join(f"{v:+.3f}" for v in levels)
                             + f" | {code} | {flip:+.3f} | {why} |")
    lines.append("")
    with open(out_md, "w") as f:
        f.write("\n".join(lines))


def write_plot(out_png, results):
    fig, (bars, cdf) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    corners = list(results)
    x = np.arange(len(corners))
    width = 0.27
    for k, (name, label) in enumerate(MODES):
        sigma = [results[c]["figures"][name]["sigma_e"] for c in corners]
        drawn = bars.bar(x + (k - 1) * width, sigma, width, label=f"mode {label}")
        bars.bar_label(drawn, fmt="%.0f", fontsize=7)
    bars.set_yscale("log")
    bars.set_xticks(x, corners)
    bars.set_ylabel("threshold sigma, e- rms")
    bars.set_ylim(50.0, bars.get_ylim()[1] * 4)
    bars.legend(loc="upper right", fontsize=8)
    bars.grid(axis="y", alpha=0.3, which="both")

    styles = {"mode0": "--", "mode1": "-"}
    for k, corner in enumerate(corners):
        r = results[corner]
        for name, style in styles.items():
            e = np.sort(np.abs(spread.electrons(r["flips"][name], r["gain"])))
            cdf.plot(e, np.arange(1, e.size + 1) / e.size, style, color=f"C{k}",
                     label=f"{corner}, mode {name[-1]}")
    cdf.set_xscale("log")
    cdf.set_xlim(10.0, None)
    cdf.set_xlabel("|threshold - reference|, e-")
    cdf.set_ylabel("fraction of channels")
    cdf.legend(fontsize=7, loc="upper left")
    cdf.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


def main(argv):
    if len(argv) < 5:
        sys.exit(__doc__)
    spread_run, values_csv, out_md, out_png = argv[:4]
    corners = parse_corners(argv[4:])
    inputs = {corner: corner_inputs(corner, path, spread_run, values_csv) for corner, path in corners}

    image = os.path.join(WORK, "tb_spread_record.vvp")
    compile_bench("tb_spread_record", image)
    results = {}
    for index, corner in enumerate(inputs):
        results[corner] = corner_record(index, corner, inputs[corner], image)
        f = results[corner]["figures"]
        print(f"{corner}: mode 0 sigma {f['mode0']['sigma_mv']:.3f} mV ({f['mode0']['sigma_e']:.0f} e-), "
              f"worst {f['mode0']['worst_mv']:+.3f} mV; mode 1 sigma {f['mode1']['sigma_mv']:.3f} mV "
              f"({f['mode1']['sigma_e']:.0f} e-), worst {f['mode1']['worst_mv']:+.3f} mV "
              f"({f['mode1']['worst_e']:+.0f} e-), {f['mode1']['beyond']} beyond {LIMIT_MV:g} mV; "
              f"noise off {f['quiet1']['sigma_mv']:.3f} mV")
    command = "python3 " + " ".join(shlex.quote(a) for a in ["scripts/model_spread.py"] + argv)
    write_record(out_md, spread_run, values_csv, results, command)
    write_plot(out_png, results)
    print(f"{sum(len(r['failures']) for r in results.values())} failed draws, listed in {out_md}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasError) as e:
        sys.exit(f"model_spread: error: {e}")
