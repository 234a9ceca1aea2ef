# ============================================================================
# test_layout_sizes.py   drawn resistor and capacitor sizes against pt_disc
# ============================================================================

import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "pt_disc.py")
SCHEMATICS = [os.path.join(ROOT, "cells", name) for name in (
    "pt_disc.spice", "pt_disc_preamp.spice", "pt_disc_latch.spice", "pt_disc_dac.spice")]

# Kit devices whose bodies LVS does not compare
PASSIVE_MODELS = ("rppd", "cap_cmim")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# Layers typed out from the kit's layer table
POLYRES = (128, 0)       # rppd body, exactly
MIM     = (36, 0)        # cap_cmim plate, exactly
GATPOLY = (5, 0)         # rppd heads, on the current's axis
NOT_COMPARED = {"RES (rsil)": (24, 0), "ThinFilmRes": (146, 0)}


class SizeError(Exception):
    pass


# ============================================================================
# Readers
# ============================================================================

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise SizeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def normal(model, w, l):
    """A capacitor's plate turns freely; a resistor's w and l stay apart."""
    return (model, *sorted((w, l))) if model == "cap_cmim" else (model, w, l)


def schematic_passives(text, source="schematic"):
    """(model, w um, l um) of every rppd and cap_cmim instance, one per m."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line)

    found = []
    for line in lines:
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        models = [t for t in tokens[1:] if "=" not in t and t.lower() in PASSIVE_MODELS]
        if not models:
            continue
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                params[key.lower()] = value
        if "w" not in params or "l" not in params:
            raise SizeError(f"{source}: {tokens[0]} has no w or l")
        count = int(spice_number(params.get("m", "1")))
        size = normal(models[0].lower(), spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6)
        found += [size] * count
    return sorted(found)


def drawn_passives(gds):
    """(model, w um, l um) of every rppd and cap_cmim body in a GDS's top cell."""
    if not os.path.isfile(gds):
        raise SizeError(f"no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise SizeError(f"{gds}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SizeError(f"{gds}: {len(tops)} top cells")
    dbu = layout.dbu

    def region(layer):
        return db.Region(tops[0].begin_shapes_rec(layout.layer(*layer))).merged()

    def rectangle(polygon, what):
        if not polygon.is_box():
            raise SizeError(f"{gds}: {what} at {polygon.bbox()} is not a rectangle")
        return polygon.bbox()

    for name, layer in NOT_COMPARED.items():
        if not region(layer).is_empty():
            raise SizeError(f"{gds}: shapes on {name}, a resistor this test does not compare")

    found = []
    heads = region(GATPOLY)
    for polygon in region(POLYRES).each():
        box = rectangle(polygon, "rppd body")
        body = db.Region(box)
        # sized(dx, dy, mode): with two numbers KLayout takes the second as the mode
        along_y = not (heads & body.sized(0, 5, 2)).is_empty()
        along_x = not (heads & body.sized(5, 0, 2)).is_empty()
        if along_x == along_y:
            raise SizeError(f"{gds}: rppd body at {box} has its heads on {'both axes' if along_x else 'neither axis'}")
        w, l = (box.height(), box.width()) if along_x else (box.width(), box.height())
        found.append(normal("rppd", round(w * dbu, 4), round(l * dbu, 4)))
    for polygon in region(MIM).each():
        box = rectangle(polygon, "MIM plate")
        found.append(normal("cap_cmim", round(box.width() * dbu, 4), round(box.height() * dbu, 4)))
    return sorted(found)


def mismatches(drawn, schematic):
    """Sizes drawn but not in the schematic, and the reverse."""
    def key(size):
        return (size[0], round(size[1], 4), round(size[2], 4))
    left, right = [key(s) for s in drawn], [key(s) for s in schematic]
    extra = [s for s in left if left.count(s) > right.count(s)]
    missing = [s for s in right if right.count(s) > left.count(s)]
    return sorted(set(extra)), sorted(set(missing))


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SizeError(f"cannot read {path}: {error}") from error


def run_klayout(script, env):
    """Run a KLayout script with the kit's PCells; a missing tool or kit fails."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
    assert os.path.isdir(kit), f"no kit KLayout folder {kit}"
    result = subprocess.run([klayout, "-zz", "-r", script], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, KLAYOUT_PATH=kit, **env), timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]


# ============================================================================
# The drawn core against its schematic
# ============================================================================

def test_drawn_passives_equal_schematic(tmp_path):
    gds = str(tmp_path / "pt_disc.gds")
    run_klayout(SCRIPT, {"PT_DISC_GDS": gds})
    schematic = []
    for path in SCHEMATICS:
        text = read(path)
        assert "sg13_lv_" in text, f"{path} holds no transistor; wrong file?"
        schematic += schematic_passives(text, path)
    drawn = drawn_passives(gds)

    extra, missing = mismatches(drawn, schematic)
    assert not extra and not missing, f"drawn only: {extra}; schematic only: {missing}"
    if not drawn:
        print("pt_disc: no rppd or cap_cmim in the schematic or the drawn core")


# ============================================================================
# Known answers
# ============================================================================

SCHEMATIC_CASE = """* case
.subckt case A B VSS
xr1  A  N  VSS rppd w=0.5u l=10u          $ feedback
xr2  N  B  VSS rppd
+ w=0.5u l=5u m=2
xc1  A  B  cap_cmim w=10u l=7u
xm1  A  B  VSS VSS sg13_lv_nmos w=1u l=0.13u
* xr3 A B VSS rppd w=1u l=1u
.ends
"""

# kit PCells: an rppd upright and one turned, a cmim wider than high
KIT_CASE = """
import pya, os
lib = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for name, params, trans in [
        ("rppd", {"w": "1u", "l": "13.3u"}, pya.Trans(0, 0)),
        ("rppd", {"w": "0.5u", "l": "4u"}, pya.Trans(pya.Trans.R90, 40000, 0)),
        ("cmim", {"w": "7u", "l": "5u"}, pya.Trans(60000, 0))]:
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
layout.write(os.environ["CASE_GDS"])
"""


def test_schematic_reader_known_case():
    assert schematic_passives(SCHEMATIC_CASE) == [
        ("cap_cmim", pytest.approx(7.0), pytest.approx(10.0)),
        ("rppd", pytest.approx(0.5), pytest.approx(5.0)),
        ("rppd", pytest.approx(0.5), pytest.approx(5.0)),
        ("rppd", pytest.approx(0.5), pytest.approx(10.0)),
    ]


def test_kit_pcells_measure_as_placed(tmp_path):
    script = tmp_path / "case.py"
    script.write_text(KIT_CASE)
    gds = str(tmp_path / "case.gds")
    run_klayout(str(script), {"CASE_GDS": gds})
    assert drawn_passives(gds) == [("cap_cmim", 5.0, 7.0), ("rppd", 0.5, 4.0), ("rppd", 1.0, 13.3)]


@pytest.mark.parametrize("drawn,schematic", [
    ([("rppd", 0.5, 20.0)], [("rppd", 0.5, 10.0)]),              # twice the length
    ([("rppd", 10.0, 0.5)], [("rppd", 0.5, 10.0)]),              # w and l swapped
    ([("cap_cmim", 10.0, 10.0)], [("cap_cmim", 5.0, 10.0)]),     # twice the width
    ([("rppd", 0.5, 10.0)], [("rppd", 0.5, 10.0)] * 2),          # one missing
    ([("rppd", 0.5, 10.0)] * 2, [("rppd", 0.5, 10.0)]),          # one extra
    ([("rppd", 10.0, 10.0)], [("cap_cmim", 10.0, 10.0)]),        # wrong kind
])
def test_different_lists_fail(drawn, schematic):
    extra, missing = mismatches(drawn, schematic)
    assert extra or missing
    extra, missing = mismatches(schematic, drawn)
    assert extra or missing


# ============================================================================
# Unreadable inputs
# ============================================================================

def write_shapes(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, points in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    layout.write(str(path))
    return str(path)


def box(x1, y1, x2, y2):
    return [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SizeError):
        drawn_passives(str(tmp_path / "absent.gds"))


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(SizeError):
        drawn_passives(str(path))


@pytest.mark.parametrize("shapes", [
    [(POLYRES, [(0, 0), (2, 0), (2, 1), (1, 1), (1, 3), (0, 3)])],           # not a rectangle
    [(POLYRES, box(0, 0, 1, 10))],                                              # no heads
    [(POLYRES, box(0, 0, 1, 10)), (GATPOLY, box(0, -0.4, 1, 0)),
     (GATPOLY, box(1, 0, 1.4, 1))],                                             # heads on both axes
    [(NOT_COMPARED["RES (rsil)"], box(0, 0, 1, 10))],                          # a kind not compared
])
def test_unmeasurable_layout_fails(tmp_path, shapes):
    with pytest.raises(SizeError):
        drawn_passives(write_shapes(tmp_path / "case.gds", shapes))


@pytest.mark.parametrize("line", [
    'xr1 A B VSS rppd w=0.5u\n',                     # no length
    'xr1 A B VSS rppd w=0.5u l=ten\n',               # not a number
])
def test_garbled_schematic_fails(line):
    with pytest.raises(SizeError):
        schematic_passives(line)
