# ==========================================================================
# test_pt_ctrl.py   controller bench, reset test and cosim wrapper
# ==========================================================================
"""tb/run_logic.sh (tb/tb_logic.sv around the channel model, tb/tb_reset.sv)
must print both figures at 0, and the d_cosim wrapper must elaborate. A
missing Icarus fails the tests."""

import os
import shutil
import subprocess

from conftest import ROOT

RTL = [os.path.join(ROOT, "rtl", "pt_ctrl.sv")]


def icarus(tmp_path, top, sources):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is needed"
    out = tmp_path / f"{top}.vvp"
    p = subprocess.run([iverilog, "-g2012", "-Wall", "-s", top, "-o", str(out), *sources],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "warning" not in (p.stdout + p.stderr).lower(), p.stdout + p.stderr
    return vvp, out


def test_logic_bench_and_reset(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run(["sh", os.path.join(ROOT, "tb", "run_logic.sh")], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"], p.stdout + p.stderr


def test_cosim_wrapper_elaborates(tmp_path):
    icarus(tmp_path, "pt_ctrl_cosim", [os.path.join(ROOT, "rtl", "pt_ctrl_cosim.sv")] + RTL)
