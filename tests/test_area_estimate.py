# ==========================================================================
# test_area_estimate.py   device area of a hand-written netlist
# ==========================================================================
"""scripts/area_estimate.py: device area of subcircuits and their instances."""

import os
import sys

import pytest

from conftest import ROOT
from meas import MeasError

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import area_estimate as ae  # noqa: E402

# unit: 2 x (10 x 0.5) MOS + 5 x 4 cmim = 30 um2
# rppd: 1 x (20 + 0.86) = 20.86 um2
# top: two units, one rppd, a wire load = 80.86 um2
NETLIST = """* small block
.subckt unit a b vss
xm1  a b vss vss sg13_lv_nmos w=10u l=0.5u ng=2   $ comment w=99u
xm2  a b vss vss sg13_lv_pmos
+ w=10u l=0.5u
xc1  a b cap_cmim w=5u l=4u
.ends unit

.subckt top a b vss
xu1 a b vss unit
xu2 a b vss unit
xr1 a b vss rppd w=1u l=20u b=0
cw_a a vss 10f
.ends top
"""


def test_known_area():
    sub = ae.read_subcircuits(NETLIST)
    assert ae.block_area(sub, "unit") * 1e12 == pytest.approx(30.0, abs=1e-9)
    assert ae.block_area(sub, "top") * 1e12 == pytest.approx(80.86, abs=1e-9)


def test_spice_numbers():
    assert ae.spice_number("0.13u") == pytest.approx(0.13e-6)
    assert ae.spice_number("2meg") == pytest.approx(2e6)
    assert ae.spice_number("5.5e-6") == pytest.approx(5.5e-6)


@pytest.mark.parametrize("old,new", [
    ("w=5u l=4u", "w=5uu4 l=4u"),          # garbled w=
    ("w=5u l=4u", "w= l=4u"),              # empty w=
    ("w=5u l=4u", "l=4u"),                 # no w=
    ("xu2 a b vss unit", "xu2 a b vss unit m=2"),          # m= on an own subcircuit
    ("cw_a a vss 10f", "r_a a vss 10k"),   # an ideal element
    ("xu2 a b vss unit", "xu2 a b vss nokit_cell"),         # unknown model
])
def test_bad_netlists_fail(old, new):
    with pytest.raises(MeasError):
        ae.block_area(ae.read_subcircuits(NETLIST.replace(old, new)), "top")


def test_missing_block_fails():
    with pytest.raises(MeasError):
        ae.block_area(ae.read_subcircuits(NETLIST), "pt_csa")
