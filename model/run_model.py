#!/usr/bin/env python3
# ==========================================================================
# run_model.py   channel model fitted at a corner, and its figures
# ==========================================================================
"""Usage: python3 model/run_model.py [linearity]

Run by signoff once a corner ($SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST).
Without an argument it prints the model bench's figures; with `linearity` the
peaks of the transistors and of the model at LINEARITY_CHARGES_FC, and the
table linearity.dat.
"""

import glob
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasError, read_table, run                      # noqa: E402
from meas import model                                           # noqa: E402
from meas.enc import band_rms, enc_electrons                     # noqa: E402
from meas.pulse import load_pulse, pulse_figures                 # noqa: E402
from meas.trip import curve_figures, mid_steps, trip_file        # noqa: E402

# ---- settings ----
KIT_CELLS           = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIT_CHARGE_FC       = 1.0
CHECK_CHARGE_FC     = 3.0
LINEARITY_CHARGES_FC = [0.25, 0.5, 1.0, 2.0, 3.0, 5.0, 10.0]
NOISE_SAMPLES       = 20000
MODEL_SEED          = 1

# The decision bench is not rerun here: the model decides at the limit of
# the decision row, which the slow corner meets on the extracted latch.
T_DEC_NS = 3.0

# Detector charge of benches/pulse.sp: 0.2 uA for 5 ns, scaled by qdet (fC).
PULSE_EDITS = [("pulse(0 0.2u 1u", "pulse(0 {0.2u*qdet} 1u")]


# ==========================================================================
# Transistor runs
# ==========================================================================
class Corner:
    """The files signoff gives a command bench."""

    def __init__(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS")
        missing = [n for n in names if not os.environ.get(n)]
        if missing:
            raise MeasError(f"{', '.join(missing)} not set: run through signoff")
        self.work = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.kit_cells = os.path.expandvars(KIT_CELLS)
        for path in (self.header, self.netlist, self.kit_cells):
            if not os.path.isfile(path):
                raise MeasError(f"{path}: no such file")
        with open(self.header) as f:
            self.params = [line.rstrip() for line in f if line.lower().startswith(".param")]
        self.seconds = []

    def deck(self, name, bench, edits=(), params=()):
        """Folder NAME holding run.sp: the title of BENCH, the corner, the
        cells, BENCH's body with EDITS, PARAMS, then the corner's own
        parameters again, because the body may set its own (vdd)."""
        with open(os.path.join(ROOT, bench)) as f:
            title, body = f.read().split("\n", 1)
        for old, new in edits:
            if body.count(old) != 1:
                raise MeasError(f"{bench}: '{old}' found {body.count(old)} times, expected once")
            body = body.replace(old, new)
        lines = body.rstrip().splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            raise MeasError(f"{bench}: the deck does not end with .end")

        folder = os.path.join(self.work, name)
        os.makedirs(folder, exist_ok=True)
        deck = [title,
                f".include {self.header}",
                f".include {self.netlist}",
                f".include {self.kit_cells}"]
        deck += lines[:-1] + list(params) + self.params + [".end"]
        with open(os.path.join(folder, "run.sp"), "w") as f:
            f.write("\n".join(deck) + "\n")
        return folder

    def timed(self, label, command, cwd, log):
        """Run COMMAND in CWD, its output in LOG; a non-zero exit fails."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        with open(os.path.join(cwd, log), "w") as out:
            status = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT).returncode
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.seconds.append((label, cpu, time.monotonic() - start))
        if status != 0:
            raise MeasError(f"{label}: {command[0]} exit status {status}, see {os.path.join(cwd, log)}")

    def ngspice(self, label, folder):
        """Run run.sp in FOLDER; an error or an aborted analysis fails, even
        where ngspice exits with 0 and leaves a partial record."""
        self.timed(label, ["ngspice", "-b", "run.sp"], folder, "run.log")
        with open(os.path.join(folder, "run.log")) as f:
            for line in f:
                text = line.strip().lower()
                if text.startswith("error") or "aborted" in text or "too small" in text:
                    raise MeasError(f"{label}: ngspice: {line.strip()} ({folder}/run.log)")

    # ---- benches ----
    def pulse(self, q_fc):
        """meas.pulse figures of benches/pulse.sp at charge q_fc, and the peak (V)."""
        name = f"pulse_{q_fc:g}fc"
        folder = self.deck(name, "benches/pulse.sp", PULSE_EDITS, [f".param qdet={q_fc:g}"])
        self.ngspice(f"pulse {q_fc:g} fC", folder)
        f = pulse_figures(*load_pulse(os.path.join(folder, "pulse.dat")))
        if abs(f["charge_c"] * 1e15 - q_fc) > 0.02 * q_fc:
            raise MeasError(f"{name}: detector charge {f['charge_c'] * 1e15:g} fC, expected {q_fc:g}")
        f["peak_v"] = f["baseline_v"] + f["gain_v_c"] * f["charge_c"]
        return f

    def enc(self):
        """ENC in electrons from benches/noise.sp, as meas.enc."""
        folder = self.deck("noise", "benches/noise.sp")
        self.ngspice("noise", folder)
        spec = read_table(os.path.join(folder, "noise_spec.dat"), 2)
        gain = pulse_figures(*load_pulse(os.path.join(folder, "noise_tran.dat")))["gain_v_c"]
        return enc_electrons(band_rms(spec[:, 0], spec[:, 1]), gain)

    def trips(self):
        """Trip points (V) of codes 0 to 31 from benches/trim_curve.sp."""
        folder = self.deck("trim_curve", "benches/trim_curve.sp")
        self.ngspice("trim curve", folder)
        return [trip_file(os.path.join(folder, f"trip_code{c:02d}.dat")) for c in range(model.CODES)]


# ==========================================================================
# Model runs
# ==========================================================================
def fit(corner):
    """Transistor runs of the corner and the fitted parameter file."""
    tran = {"pulse": corner.pulse(FIT_CHARGE_FC), "enc_e": corner.enc(), "trips": corner.trips()}
    params = model.fit_parameters(tran["pulse"], tran["enc_e"], tran["trips"], T_DEC_NS)
    comments = [f"channel model parameters, corner {os.environ.get('SIGNOFF_CORNER', '?')}",
                f"gain, peaking and baseline from the {FIT_CHARGE_FC:g} fC pulse; enc_e from the noise bench",
                "trip_mv: INP - VTH at each trim code, CAL off (trim curve bench)",
                f"t_dec_ns: the decision limit ({T_DEC_NS:g} ns), not simulated here"]
    path = os.path.join(corner.work, "model_params.txt")
    with open(path, "w") as f:
        f.write(model.format_parameters(params, comments))
    return tran, params, path


def simulate_model(corner, params_path, charges, trim, noise_samples):
    """Run tb_model_figures in Icarus; returns its folder."""
    folder = os.path.join(corner.work, "model")
    os.makedirs(folder, exist_ok=True)
    for old in glob.glob(os.path.join(folder, "model_*.dat")):
        os.remove(old)
    sources = sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
    sources += [os.path.join(ROOT, "rtl", "pt_ctrl.sv"), os.path.join(ROOT, "tb", "tb_model_figures.sv")]
    corner.timed("model build", ["iverilog", "-g2012", "-s", "tb_model_figures", "-o", "model.vvp"] + sources,
                 folder, "build.log")
    args = [f"+model_params={params_path}", f"+noise_seed={MODEL_SEED}",
            "+charges=" + ",".join(f"{q:g}" for q in charges)]
    if trim:
        args.append("+trim")
    if noise_samples:
        args.append(f"+noise_samples={noise_samples}")
    corner.timed("model run", ["vvp", "-n", "model.vvp"] + args, folder, "run.log")
    with open(os.path.join(folder, "run.log")) as f:
        text = f.read()
    if "FATAL" in text.upper() or "ERROR" in text.upper():
        raise MeasError(f"model run: see {folder}/run.log")
    return folder


def model_pulses(folder, charges):
    """model.pulse_figures of each record, checked against the charge list."""
    table = read_table(os.path.join(folder, "model_charges.dat"), 3, min_rows=len(charges))
    if len(table) != len(charges):
        raise MeasError(f"model_charges.dat: {len(table)} charges, expected {len(charges)}")
    figures = []
    for (index, t_charge, q), q_wanted in zip(table, charges):
        if abs(q - q_wanted) > 1e-9 * q_wanted:
            raise MeasError(f"model_charges.dat: charge {q:g} fC, expected {q_wanted:g}")
        record = model.read_model_record(os.path.join(folder, f"model_pulse_{int(index):02d}.dat"))
        figures.append(model.pulse_figures(*record, t_charge, q))
    return figures


def report_times(corner):
    total = sum(cpu for _, cpu, _ in corner.seconds)
    for label, cpu, wall in corner.seconds:
        sys.stderr.write(f"run_model: {label:12s} {cpu:7.1f} s cpu {wall:7.1f} s wall\n")
    sys.stderr.write(f"run_model: {'total':12s} {total:7.1f} s cpu\n")


# ==========================================================================
# Benches
# ==========================================================================
def model_bench(corner):
    tran, params, params_path = fit(corner)
    check = corner.pulse(CHECK_CHARGE_FC)
    folder = simulate_model(corner, params_path, [FIT_CHARGE_FC, CHECK_CHARGE_FC], True, NOISE_SAMPLES)

    # model figures
    fit_pulse, check_pulse = model_pulses(folder, [FIT_CHARGE_FC, CHECK_CHARGE_FC])
    trim = model.trim_figures([os.path.join(folder, f"model_trip_code{c:02d}.dat") for c in range(model.CODES)])
    noise = model.read_model_record(os.path.join(folder, "model_noise.dat"), model.MIN_NOISE_SAMPLES)[1]
    enc_e = model.noise_enc(noise, fit_pulse["gain_mv_fc"])

    # Both peaks are compared as levels, so a baseline error counts too.
    error = model.peak_error_pct(check_pulse["peak_mv"], check["peak_v"] * 1e3, check["baseline_v"] * 1e3)

    # transistor references
    tran_range, tran_step, tran_dnl, _ = curve_figures(tran["trips"])
    _, tran_dnl_mid = mid_steps(tran["trips"][14:19], tran_step)
    report_times(corner)
    return [
        ("peak_error_pct",    error),
        ("peak3_mv",          check_pulse["peak_mv"] - check_pulse["baseline_mv"]),
        ("gain_mv_fc",        fit_pulse["gain_mv_fc"]),
        ("peaking_ns",        fit_pulse["peaking_ns"]),
        ("baseline_mv",       fit_pulse["baseline_mv"]),
        ("step_mv",           trim["step_mv"]),
        ("range_mv",          trim["range_mv"]),
        ("dnl_step",          trim["dnl_step"]),
        ("dnl_mid_step",      trim["dnl_mid_step"]),
        ("enc_e",             enc_e),
        ("tran_peak3_mv",     (check["peak_v"] - check["baseline_v"]) * 1e3),
        ("tran_gain_mv_fc",   params["gain_mv_fc"]),
        ("tran_peaking_ns",   params["peaking_ns"]),
        ("tran_baseline_mv",  params["baseline_mv"]),
        ("tran_step_mv",      tran_step * 1e3),
        ("tran_range_mv",     tran_range * 1e3),
        ("tran_dnl_step",     tran_dnl),
        ("tran_dnl_mid_step", tran_dnl_mid),
        ("tran_enc_e",        tran["enc_e"]),
    ]


def linearity_bench(corner):
    tran, params, params_path = fit(corner)
    peaks = {FIT_CHARGE_FC: tran["pulse"]}
    for q in LINEARITY_CHARGES_FC:
        if q not in peaks:
            peaks[q] = corner.pulse(q)
    folder = simulate_model(corner, params_path, LINEARITY_CHARGES_FC, False, 0)
    figures = model_pulses(folder, LINEARITY_CHARGES_FC)

    rows = []
    printed = []
    for q, m in zip(LINEARITY_CHARGES_FC, figures):
        t = peaks[q]
        tran_mv = (t["peak_v"] - t["baseline_v"]) * 1e3
        model_mv = m["peak_mv"] - m["baseline_mv"]
        error = model.peak_error_pct(m["peak_mv"], t["peak_v"] * 1e3, t["baseline_v"] * 1e3)
        rows.append((q, tran_mv, model_mv, error))
        tag = f"{q:g}".replace(".", "p")
        printed += [(f"tran_peak_{tag}fc_mv", tran_mv), (f"peak_{tag}fc_mv", model_mv), (f"error_{tag}fc_pct", error)]
    with open(os.path.join(corner.work, "linearity.dat"), "w") as f:
        f.write("".join(f"{q:g} {t:.6f} {m:.6f} {e:.6f}\n" for q, t, m, e in rows))
    report_times(corner)
    return printed


def main(argv):
    if argv not in ([], ["linearity"]):
        raise MeasError(f"usage: run_model.py [linearity], got {argv}")
    corner = Corner()
    return linearity_bench(corner) if argv else model_bench(corner)


if __name__ == "__main__":
    sys.exit(run("run_model", main))
