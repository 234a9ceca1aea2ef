"""The controller's self-checking Icarus bench (tests/cases/tb_pt_ctrl.sv),
and the d_cosim wrapper elaborating. A missing Icarus fails the test."""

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


def test_controller_bench(tmp_path):
    vvp, image = icarus(tmp_path, "tb_pt_ctrl", RTL + [os.path.join(ROOT, "tests", "cases", "tb_pt_ctrl.sv")])
    p = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert "FAIL" not in log, log
    lines = log.splitlines()
    assert any(line.startswith("tb_pt_ctrl:") and line.endswith(" 0 failures") for line in lines), log
    assert "PASS" in lines, log


def test_cosim_wrapper_elaborates(tmp_path):
    icarus(tmp_path, "pt_ctrl_cosim", [os.path.join(ROOT, "rtl", "pt_ctrl_cosim.sv")] + RTL)
