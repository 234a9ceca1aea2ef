# ----------------------------------------------------------------------------
# test_rules.py  Tie reach and wide-metal space on drawn layouts
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, assert_fails, figures

# Layer numbers are typed out from the kit's layer table, so a wrong lookup in
# the script shows up here instead of agreeing with itself.
LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "nSD":       (7, 0),
    "nSD.block": (7, 21),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}


# ============================================================================
# Drawing and running
# ============================================================================

def nmos(x, y):
    """N+ active 2 um x 1 um with its lower-left corner at (x, y)."""
    return [("Activ", (x, y, x + 2.0, y + 1.0)),
            ("GatPoly", (x + 0.9, y - 0.2, x + 1.1, y + 1.2)),
            ("nSD", (x - 0.2, y - 0.2, x + 2.2, y + 1.2))]


def ptap(x, y):
    """P+ active 1 um x 1 um with its lower-left corner at (x, y)."""
    return [("Activ", (x, y, x + 1.0, y + 1.0)),
            ("pSD", (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nwell(x1, y1, x2, y2):
    return [("NWell", (x1, y1, x2, y2))]


def pair(layer, width_a, width_b, space, length_a, length_b=None, shift=0.0, x=100.0):
    """Two vertical lines side by side, the right one raised by shift."""
    length_b = length_a if length_b is None else length_b
    right = x + width_a + space
    return [(layer, (x, 0.0, x + width_a, length_a)),
            (layer, (right, shift, right + width_b, shift + length_b))]


# A transistor beside its tie, so that every layout holds Activ
DEVICE = nmos(0.0, 0.0) + ptap(5.0, 0.0)


def draw(path, shapes, top="chip", others=()):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, cell_shapes in [(top, shapes), *others]:
        cell = layout.create_cell(name)
        for layer, box in cell_shapes:
            cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*args, env=None):
    p = subprocess.run([sys.executable, "layout/rules.py", *map(str, args)],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def measure(tmp_path, shapes):
    rc, out, err = run(draw(tmp_path / "chip.gds", shapes), "chip")
    assert rc == 0, err
    result = figures(out)
    assert sorted(result) == ["lu_b_violations", "wide_metal_violations"], out
    return result["lu_b_violations"], result["wide_metal_violations"]


# ============================================================================
# Clean layout
# ============================================================================

def test_clean_layout(tmp_path):
    shapes = (nmos(0.0, 0.0) + ptap(12.0, 0.0)
              + pair("Metal1", 0.5, 0.5, 0.22, 3.0, x=0.0)
              + pair("Metal2", 0.5, 0.5, 0.24, 3.0, x=0.0)
              + pair("Metal1", 12.0, 12.0, 0.60, 15.0, x=20.0)
              + pair("TopMetal2", 6.0, 6.0, 5.0, 60.0, x=50.0))
    assert measure(tmp_path, shapes) == (0, 0)


def test_name_picks_one_of_two_top_cells(tmp_path):
    far = nmos(0.0, 0.0) + ptap(27.0, 0.0)
    gds = draw(tmp_path / "two.gds", DEVICE, others=[("other", far)])
    rc, out, _ = run(gds, "chip")
    assert rc == 0 and figures(out)["lu_b_violations"] == 0
    rc, out, _ = run(gds, "other")
    assert rc == 0 and figures(out)["lu_b_violations"] == 1


# ============================================================================
# LU.b
# ============================================================================

@pytest.mark.parametrize("gap, expected", [(15.0, 0), (25.0, 1)])
def test_tie_reach(tmp_path, gap, expected):
    shapes = nmos(0.0, 0.0) + ptap(2.0 + gap, 0.0)
    assert measure(tmp_path, shapes)[0] == expected


def test_reach_is_euclidean(tmp_path):
    # 16 um in x and in y: 22.6 um away, though within a 20 um square
    shapes = nmos(0.0, 0.0) + ptap(18.0, 17.0)
    assert measure(tmp_path, shapes)[0] == 1


def test_far_piece_of_reached_area_counts(tmp_path):
    shapes = [("Activ", (0.0, 0.0, 30.0, 1.0))] + ptap(-16.0, 0.0)
    assert measure(tmp_path, shapes)[0] == 1


def test_each_far_area_counts(tmp_path):
    shapes = nmos(0.0, 0.0) + nmos(0.0, 10.0) + ptap(40.0, 0.0) + nmos(55.0, 0.0)
    assert measure(tmp_path, shapes)[0] == 2


def test_n_active_in_nwell_is_ntap(tmp_path):
    shapes = DEVICE + nmos(40.0, 0.0) + nwell(38.0, -2.0, 44.0, 3.0)
    assert measure(tmp_path, shapes)[0] == 0


def test_active_under_nsd_block_is_no_n_active(tmp_path):
    shapes = DEVICE + [("Activ", (40.0, 0.0, 42.0, 1.0)), ("nSD.block", (39.8, -0.2, 42.2, 1.2))]
    assert measure(tmp_path, shapes)[0] == 0


def test_p_active_in_nwell_is_no_tie(tmp_path):
    shapes = nmos(0.0, 0.0) + ptap(5.0, 0.0) + nwell(3.0, -2.0, 8.0, 3.0)
    assert measure(tmp_path, shapes)[0] == 1


# ============================================================================
# Wide-metal space, Metal1
# ============================================================================

@pytest.mark.parametrize("width_a, width_b, space, expected", [
    (0.50, 0.50, 0.20, 1),
    (0.50, 0.50, 0.22, 0),
    (0.25, 0.25, 0.20, 0),
    (0.30, 0.30, 0.20, 0),
    (0.31, 0.31, 0.20, 1),
])
def test_metal1_space(tmp_path, width_a, width_b, space, expected):
    shapes = DEVICE + pair("Metal1", width_a, width_b, space, 3.0)
    assert measure(tmp_path, shapes)[1] == expected


@pytest.mark.parametrize("width_a, width_b", [(0.50, 0.25), (0.25, 0.50)])
def test_one_wide_line_is_enough(tmp_path, width_a, width_b):
    shapes = DEVICE + pair("Metal1", width_a, width_b, 0.20, 3.0)
    assert measure(tmp_path, shapes)[1] == 1


@pytest.mark.parametrize("length_b, shift, expected", [
    (0.8, 1.0, 0),
    (3.0, 2.2, 0),
    (3.0, 1.5, 1),
])
def test_run_is_the_facing_length(tmp_path, length_b, shift, expected):
    shapes = DEVICE + pair("Metal1", 0.5, 0.5, 0.20, 3.0, length_b, shift)
    assert measure(tmp_path, shapes)[1] == expected


@pytest.mark.parametrize("space, width, run_length, expected", [
    (0.50, 12.0, 15.0, 1),
    (0.60, 12.0, 15.0, 0),
    (0.50, 9.5, 15.0, 0),
    (0.50, 12.0, 9.0, 0),
])
def test_metal1_space_beside_very_wide_line(tmp_path, space, width, run_length, expected):
    shapes = DEVICE + pair("Metal1", width, width, space, run_length)
    assert measure(tmp_path, shapes)[1] == expected


def test_place_counts_once(tmp_path):
    # Both lines wide and both limits broken, still one place
    shapes = DEVICE + pair("Metal1", 12.0, 12.0, 0.20, 15.0)
    assert measure(tmp_path, shapes)[1] == 1


def test_places_add_up(tmp_path):
    shapes = (DEVICE + pair("Metal1", 0.5, 0.5, 0.20, 3.0, x=100.0)
              + pair("Metal1", 0.5, 0.25, 0.20, 3.0, x=110.0)
              + pair("Metal2", 0.5, 0.5, 0.22, 3.0, x=100.0))
    assert measure(tmp_path, shapes)[1] == 3


# ============================================================================
# Wide-metal space, Metal2 to Metal5
# ============================================================================

@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, expected", [
    (0.50, 0.22, 1),
    (0.50, 0.24, 0),
    (0.35, 0.22, 0),
])
def test_upper_metal_space(tmp_path, layer, width, space, expected):
    shapes = DEVICE + pair(layer, width, width, space, 3.0)
    assert measure(tmp_path, shapes)[1] == expected


@pytest.mark.parametrize("width_a, width_b", [(12.0, 0.5), (0.5, 12.0)])
def test_metal3_space_beside_very_wide_line(tmp_path, width_a, width_b):
    shapes = DEVICE + pair("Metal3", width_a, width_b, 0.50, 15.0)
    assert measure(tmp_path, shapes)[1] == 1


# ============================================================================
# Wide-metal space, TopMetal2
# ============================================================================

@pytest.mark.parametrize("width_a, width_b, space, run_length, expected", [
    (6.0, 6.0, 4.5, 60.0, 1),
    (6.0, 6.0, 5.0, 60.0, 0),
    (6.0, 6.0, 4.5, 40.0, 0),
    (4.8, 4.8, 4.5, 60.0, 0),
    (6.0, 2.0, 4.5, 60.0, 1),
    (2.0, 6.0, 4.5, 60.0, 1),
])
def test_topmetal2_space(tmp_path, width_a, width_b, space, run_length, expected):
    shapes = DEVICE + pair("TopMetal2", width_a, width_b, space, run_length)
    assert measure(tmp_path, shapes)[1] == expected


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    good = draw(tmp_path / "good.gds", DEVICE).read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good[: len(good) // 2])
    assert_fails(run(garbled, "chip"))
    garbled.write_bytes(os.urandom(2000))
    assert_fails(run(garbled, "chip"))


def test_layout_without_activ_fails(tmp_path):
    shapes = pair("Metal1", 0.5, 0.5, 0.20, 3.0)
    assert_fails(run(draw(tmp_path / "metal.gds", shapes), "chip"))


def test_absent_top_cell_fails(tmp_path):
    assert_fails(run(draw(tmp_path / "chip.gds", DEVICE), "nocell"))


def test_ambiguous_top_cell_fails(tmp_path):
    gds = draw(tmp_path / "two.gds", DEVICE, others=[("other", DEVICE)])
    assert_fails(run(gds))


def test_missing_layer_table_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert_fails(run(draw(tmp_path / "chip.gds", DEVICE), "chip", env=env))
