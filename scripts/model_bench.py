# ==========================================================================
# model_bench.py   compile and run a channel model bench in Icarus
# ==========================================================================

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/pt_ctrl.sv", "model/pt_frontend_model.sv", "model/pt_disc_model.sv",
           "model/pt_channel_model.sv"]
TIMEOUT_S = 1800


class BenchError(Exception):
    """A bench that cannot run or did not finish: the record must fail."""


def source_lines(command, target="model-records"):
    """Lines of a record saying where its parameters and figures come from."""
    return [
        f"The parameter files come from the model bench, run as in `make {target}`",
        "(`signoff sim signoff/pace_tally.toml model --corner tt,slow,fast --out build/model_records`),",
        "and the record from the following command.",
        "",
        "```",
        command,
        "```",
        "",
    ]


def parse_corners(args):
    """CORNER=PARAMS arguments into an ordered list of (corner, path)."""
    corners = []
    for arg in args:
        corner, eq, path = arg.partition("=")
        if not eq or not corner or not path:
            raise BenchError(f"{arg!r}: expected CORNER=PARAMS_FILE")
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such parameter file")
        if corner in dict(corners):
            raise BenchError(f"corner {corner} given twice")
        corners.append((corner, path))
    if not corners:
        raise BenchError("no CORNER=PARAMS_FILE given")
    return corners


def compile_bench(top, image):
    """Compile tb/TOP.sv with the model and the RTL into IMAGE."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found")
    os.makedirs(os.path.dirname(image), exist_ok=True)
    sources = [os.path.join(ROOT, s) for s in SOURCES + [f"tb/{top}.sv"]]
    p = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *sources],
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    if p.returncode != 0 or "warning" in log.lower():
        raise BenchError(f"{top} does not compile cleanly:\n{log}")


def run_bench(image, plusargs, log_path, summary):
    """Run IMAGE; its output must hold exactly one line matching SUMMARY (a
    regular expression), which is returned as a match."""
    try:
        p = subprocess.run(["vvp", "-n", image, *plusargs], capture_output=True, text=True,
                           timeout=TIMEOUT_S, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{image} did not end within {TIMEOUT_S} s")
    log = p.stdout + p.stderr
    with open(log_path, "w") as f:
        f.write(log)
    found = [m for m in (re.fullmatch(summary, line) for line in log.splitlines()) if m]
    if p.returncode != 0 or len(found) != 1:
        raise BenchError(f"{image} ended with status {p.returncode} and {len(found)} summary lines "
                         f"(log {log_path}):\n{log[-2000:]}")
    return found[0]
