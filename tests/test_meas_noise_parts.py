# ==========================================================================
# test_meas_noise_parts.py   output noise by device, group and rank
# ==========================================================================
"""meas.noise_parts: devices of noise_parts.txt, groups, ranking, ENC shares."""

import math

import pytest

from meas import MeasError
from meas.noise_parts import contributions, device_totals, group, instance, ranked, read_parts

# Three devices of 3, 4 and 12 uV, total 13 uV, with their sources, an input
# noise line and a source name with spaces as the kit's resistor gives it.
PARTS = """inoise_total = 2.2e-05
onoise_total = 1.3e-05
onoise_total_n.xcsa.xamp.xm1.nsg13_lv_pmos = 1.2e-05
onoise_total_n.xcsa.xamp.xm1.nsg13_lv_pmos_flicker = 0.0e+00
onoise_total_n.xcsa.xamp.xm1.nsg13_lv_pmos_flicker = 4.8e-06
onoise_total_n.xcsa.xamp.xm1.nsg13_lv_pmos_idid = 1.1e-05
onoise_total_n.xsh.xnet.xr1.nr1 = 4.0e-06
onoise_total_n.xsh.xnet.xr1.nr1_body thermal noise = 4.0e-06
onoise_total_r.xcsa.xfb.xcf.r1 = 3.0e-06
onoise_total_r.xcsa.xfb.xcf.r1_thermal = 3.0e-06
"""

ROLES = [("pair", r"\.xm[12]\."), ("R1", r"\.xr1\.")]


def write(tmp_path, text):
    path = tmp_path / "noise_parts.txt"
    path.write_text(text)
    return str(path)


def test_devices_and_total(tmp_path):
    total, parts = read_parts(write(tmp_path, PARTS))
    assert total == pytest.approx(13e-6)
    devices = device_totals(total, parts)
    assert devices == {"n.xcsa.xamp.xm1.nsg13_lv_pmos": pytest.approx(12e-6),
                       "n.xsh.xnet.xr1.nr1": pytest.approx(4e-6),
                       "r.xcsa.xfb.xcf.r1": pytest.approx(3e-6)}


def test_instance_names():
    assert instance("n.xcsa.xamp.xm1.nsg13_lv_pmos") == "xcsa.xamp.xm1"
    assert instance("r.xcsa.xfb.xcf.r1") == "xcsa.xfb.xcf"
    assert instance("rvth") == "rvth"


def test_groups_add_in_quadrature():
    devices = {"n.x.xm1.nsg13_lv_pmos": 3e-6, "n.x.xm2.nsg13_lv_pmos": 4e-6,
               "n.x.xr1.nr1": 2e-6, "n.x.xm9.nsg13_lv_nmos": 1e-6}
    groups = group(devices, ROLES)
    assert groups == {"pair": pytest.approx(5e-6), "R1": pytest.approx(2e-6),
                      "x.xm9": pytest.approx(1e-6)}


def test_contribution_share_and_enc():
    # 12 of 13 uV: 85.2 % of the power, 12/13 of a 130 e- ENC (120 e-)
    rows = contributions({"pair": 12e-6, "R1": 4e-6, "Cf": 3e-6}, 13e-6, 130.0, 2)
    assert [r[0] for r in rows] == ["pair", "R1"]
    assert rows[0][2] == pytest.approx(144 / 169, abs=1e-12)
    assert rows[0][3] == pytest.approx(120.0, abs=1e-9)
    assert rows[1][3] == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("groups", [{"a": 1.0, "b": 3.0, "c": 2.0}, {"c": 2.0, "b": 3.0, "a": 1.0}])
def test_ranked_largest_first_in_either_order(groups):
    assert ranked(groups, 2) == [("b", 3.0), ("c", 2.0)]


def test_devices_not_adding_up_fail(tmp_path):
    total, parts = read_parts(write(tmp_path, PARTS.replace("onoise_total = 1.3e-05", "onoise_total = 2.6e-05")))
    with pytest.raises(MeasError):
        device_totals(total, parts)


@pytest.mark.parametrize("text", [
    PARTS.replace("onoise_total = 1.3e-05\n", ""),                    # no total
    PARTS.replace("= 4.0e-06\n", "= 4.0e-O6\n", 1),                   # garbled number
    PARTS.replace("= 4.0e-06\n", "= -4.0e-06\n", 1),                  # negative noise
    PARTS + "onoise_total_n.xsh.xnet.xr1.nr1 4.0e-06\n",              # no '='
    "onoise_total = 1.3e-05\n",                                       # no device
])
def test_garbled_parts_fail(tmp_path, text):
    with pytest.raises(MeasError):
        total, parts = read_parts(write(tmp_path, text))
        device_totals(total, parts)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError):
        read_parts(str(tmp_path / "noise_parts.txt"))


def test_nonpositive_enc_fails():
    with pytest.raises(MeasError):
        contributions({"a": 1.0}, 1.0, 0.0, 1)


def test_quadrature_of_known_file(tmp_path):
    total, parts = read_parts(write(tmp_path, PARTS))
    rss = math.sqrt(sum(v * v for v in device_totals(total, parts).values()))
    assert rss == pytest.approx(total, rel=1e-9)
