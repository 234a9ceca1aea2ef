# ============================================================================
# test_layout_sizes.py   drawn resistor and capacitor sizes against pt_disc
# ============================================================================

import ast
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "pt_disc.py")
SCHEMATICS = [os.path.join(ROOT, "cells", name) for name in (
    "pt_disc.spice", "pt_disc_preamp.spice", "pt_disc_latch.spice", "pt_disc_dac.spice")]

# Kit devices whose bodies LVS does not compare
PASSIVE_MODELS = ("rppd", "cap_cmim")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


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
        size = (models[0].lower(), spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6)
        found += [size] * count
    return sorted(found)


def script_passives(text, source="script"):
    """The PASSIVES list of the layout script, as (model, w um, l um)."""
    try:
        tree = ast.parse(text)
    except SyntaxError as error:
        raise SizeError(f"{source}: {error}") from error
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == "PASSIVES" for t in node.targets):
            try:
                entries = ast.literal_eval(node.value)
            except ValueError as error:
                raise SizeError(f"{source}: PASSIVES is not a literal list") from error
            break
    else:
        raise SizeError(f"{source}: no PASSIVES list")

    sizes = []
    for entry in entries:
        if len(entry) != 3 or entry[0] not in PASSIVE_MODELS:
            raise SizeError(f"{source}: bad entry {entry!r}")
        sizes.append((entry[0], float(entry[1]), float(entry[2])))
    return sorted(sizes)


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


# ============================================================================
# The drawn core against its schematic
# ============================================================================

def test_drawn_passives_equal_schematic():
    schematic = []
    for path in SCHEMATICS:
        text = read(path)
        assert "sg13_lv_" in text, f"{path} holds no transistor; wrong file?"
        schematic += schematic_passives(text, path)
    drawn = script_passives(read(SCRIPT), SCRIPT)

    extra, missing = mismatches(drawn, schematic)
    assert not extra and not missing, f"drawn only: {extra}; schematic only: {missing}"
    if not drawn:
        print("pt_disc: no rppd or cap_cmim in the schematic or the layout script")


# ============================================================================
# Known answers
# ============================================================================

SCHEMATIC_CASE = """* case
.subckt case A B VSS
xr1  A  N  VSS rppd w=0.5u l=10u          $ feedback
xr2  N  B  VSS rppd
+ w=0.5u l=5u m=2
xc1  A  B  cap_cmim w=10u l=10u
xm1  A  B  VSS VSS sg13_lv_nmos w=1u l=0.13u
* xr3 A B VSS rppd w=1u l=1u
.ends
"""

SCRIPT_CASE = """
SIZE = {"xm1": (1.0, 0.13, 1)}
PASSIVES = [("rppd", 0.5, 10.0), ("cap_cmim", 10.0, 10.0), ("rppd", 0.5, 5.0), ("rppd", 0.5, 5.0)]
"""


def test_schematic_reader_known_case():
    assert schematic_passives(SCHEMATIC_CASE) == [
        ("cap_cmim", pytest.approx(10.0), pytest.approx(10.0)),
        ("rppd", pytest.approx(0.5), pytest.approx(5.0)),
        ("rppd", pytest.approx(0.5), pytest.approx(5.0)),
        ("rppd", pytest.approx(0.5), pytest.approx(10.0)),
    ]


def test_known_case_matches():
    drawn = script_passives(SCRIPT_CASE)
    assert mismatches(drawn, schematic_passives(SCHEMATIC_CASE)) == ([], [])


@pytest.mark.parametrize("drawn,schematic", [
    ([("rppd", 0.5, 20.0)], [("rppd", 0.5, 10.0)]),              # twice the length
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

def test_missing_file_fails(tmp_path):
    with pytest.raises(SizeError):
        read(str(tmp_path / "absent.spice"))


@pytest.mark.parametrize("text", [
    'PASSIVES = [("rppd", 0.5,\n',                 # cut off
    'SIZE = {}\n',                                 # no list
    'PASSIVES = [("rppd", WIDTH, 10.0)]\n',        # not a literal
    'PASSIVES = [("rhigh", 0.5, 10.0)]\n',         # not a compared kind
    'PASSIVES = [("rppd", 0.5)]\n',                # no length
])
def test_garbled_script_fails(text):
    with pytest.raises(SizeError):
        script_passives(text)


@pytest.mark.parametrize("line", [
    'xr1 A B VSS rppd w=0.5u\n',                     # no length
    'xr1 A B VSS rppd w=0.5u l=ten\n',               # not a number
])
def test_garbled_schematic_fails(line):
    with pytest.raises(SizeError):
        schematic_passives(line)
