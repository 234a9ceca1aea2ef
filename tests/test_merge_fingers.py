# ==========================================================================
# test_merge_fingers.py   parallel fingers merged, dummies dropped
# ==========================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")

NETLIST = """* extracted
.subckt cell A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=2u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.26u pre_layout=0
X3 Y B VDD VDD sg13_lv_pmos ad=0.5p pd=5u as=0.5p ps=5u w=3u
+ l=0.13u pre_layout=0
X4 VDD VDD VDD VDD sg13_lv_pmos ad=0.5p pd=5u as=0.5p ps=5u w=3u l=10u pre_layout=0
C0 Y VSS 1.5f
.ends cell
"""


def run(tmp_path, text):
    src = tmp_path / "in.spice"
    out = tmp_path / "out.spice"
    src.write_text(text)
    p = subprocess.run([sys.executable, SCRIPT, str(src), str(out)], capture_output=True, text=True)
    return p, out


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(f.split("=") for f in fields[6:])
            found[fields[0]] = (fields[1:6], params)
    return found


def test_parallel_fingers_merge(tmp_path):
    p, out = run(tmp_path, NETLIST)
    assert p.returncode == 0, p.stderr
    found = devices(out)
    # X0 and X1 are one device (drain and source swapped): widths and areas add
    nets, params = found["X0"]
    assert nets == ["Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(3e-6)
    assert params["ng"] == "2"
    assert float(params["ad"]) == pytest.approx(0.2e-12 + 0.4e-12)
    assert float(params["as"]) == pytest.approx(0.1e-12 + 0.3e-12)
    assert float(params["pd"]) == pytest.approx(2e-6 + 4e-6)
    assert "X1" not in found


def test_other_length_and_continuation_kept(tmp_path):
    p, out = run(tmp_path, NETLIST)
    found = devices(out)
    assert float(found["X2"][1]["w"]) == pytest.approx(1e-6)
    assert found["X3"][1]["l"] == "0.13u"
    assert "C0 Y VSS 1.5f" in out.read_text()


def test_dummy_dropped(tmp_path):
    p, out = run(tmp_path, NETLIST)
    assert "X4" not in devices(out)
    assert "1 dummies dropped" in p.stdout


@pytest.mark.parametrize("text", [
    "",
    "* no subcircuit\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n",
    ".subckt c A\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u junk\n.ends\n",
    ".subckt c A\nX0 Y A VSS VSS sg13_lv_nmos w=1x l=0.13u\n.ends\n",
    ".subckt c A\nC0 A 0 1f\n.ends\n",
])
def test_garbled_input_fails(tmp_path, text):
    p, out = run(tmp_path, text)
    assert p.returncode != 0
    assert not out.exists()


def test_missing_input_fails(tmp_path):
    out = tmp_path / "out.spice"
    p = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(out)],
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert not out.exists()
