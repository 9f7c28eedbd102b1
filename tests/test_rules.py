import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}


def write(folder, boxes, name="case"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def check(path, *options):
    done = subprocess.run([PYTHON, str(SCRIPT), str(path), *options], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]


# LU.b
def test_latchup_passes_within_reach(tmp_path):
    # The far end of the N+ area is 19.9 um from the tie's edge.
    path = write(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 20.9, 1))])
    code, output = check(path, "--only", "latchup")
    assert code == 0, output
    assert "0 violations" in output


def test_latchup_fails_on_the_far_part_of_an_area(tmp_path):
    # Most of the area is near the tie, but its end lies 20.2 um away.
    path = write(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 21.2, 1))])
    code, output = check(path, "--only", "latchup")
    assert code == 1, output
    assert "LU.b" in output
    assert "(21.000, 0.000; 21.200, 1.000)" in output


@pytest.mark.parametrize("offset, fails", [(14.0, False), (14.5, True)])
def test_latchup_measures_corners_as_circles(tmp_path, offset, fails):
    # The far corner of a small N+ square lies 19.8 or 20.5 um from the tie's corner, and
    # within 20 um of it along x and along y in both cases.
    path = write(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (0.8 + offset, 0.8 + offset, 1 + offset, 1 + offset))])
    code, output = check(path, "--only", "latchup")
    assert code == (1 if fails else 0), output


def test_latchup_ignores_n_plus_inside_a_well(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (40, 0, 42, 1)), (NWELL, (39, -1, 43, 2))])
    code, output = check(path, "--only", "latchup")
    assert code == 0, output


def test_latchup_fails_without_any_tie(tmp_path):
    path = write(tmp_path, [(ACTIV, (0, 0, 2, 1))])
    code, output = check(path, "--only", "latchup")
    assert code == 1, output


def test_a_tap_in_a_well_is_no_substrate_tie(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1))])
    code, output = check(path, "--only", "latchup")
    assert code == 1, output


# WIDE-LINE SPACING
def pair(layer, wide, narrow, gap, run):
    """A line `wide` um wide and a neighbour `narrow` um wide, `gap` um apart over `run` um."""
    return [(METAL[layer], (0, 0, run, wide)), (METAL[layer], (0, wide + gap, run, wide + gap + narrow))]


CASES = [
    # rule, layer, wide, narrow, run, the rule's space
    ("M1.e", "Metal1", 0.35, 0.16, 3.0, 0.22),
    ("M1.f", "Metal1", 10.5, 0.5, 12.0, 0.60),
    ("Mn.e", "Metal2", 0.40, 0.20, 2.0, 0.24),
    ("Mn.e", "Metal5", 0.40, 0.20, 2.0, 0.24),
    ("Mn.f", "Metal3", 10.5, 0.5, 11.0, 0.60),
    ("Mn.f", "Metal4", 10.5, 0.5, 11.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.5, 2.0, 55.0, 5.00),
]


@pytest.mark.parametrize("rule, layer, wide, narrow, run, space", CASES)
def test_spacing_passes_at_the_rule(tmp_path, rule, layer, wide, narrow, run, space):
    path = write(tmp_path, pair(layer, wide, narrow, space, run))
    code, output = check(path, "--only", "spacing")
    assert code == 0, output


@pytest.mark.parametrize("rule, layer, wide, narrow, run, space", CASES)
def test_spacing_fails_just_under_the_rule(tmp_path, rule, layer, wide, narrow, run, space):
    path = write(tmp_path, pair(layer, wide, narrow, space - 0.01, run))
    code, output = check(path, "--only", "spacing")
    assert code == 1, output
    assert f"{rule}: {layer} space {space - 0.01:.3f} um" in output


@pytest.mark.parametrize("rule, layer, wide, narrow, run, space", CASES)
def test_spacing_needs_a_run_above_the_limit(tmp_path, rule, layer, wide, narrow, run, space):
    limit = {"M1.e": 1.0, "M1.f": 10.0, "Mn.e": 1.0, "Mn.f": 10.0, "TM2.bR": 50.0}[rule]
    path = write(tmp_path, pair(layer, wide, narrow, space - 0.01, limit))
    code, output = check(path, "--only", "spacing")
    assert code == 0, output


@pytest.mark.parametrize("rule, layer, width", [("M1.e", "Metal1", 0.3), ("Mn.e", "Metal3", 0.39), ("TM2.bR", "TopMetal2", 5.0)])
def test_spacing_needs_a_line_wider_than_the_limit(tmp_path, rule, layer, width):
    space = {"M1.e": 0.22, "Mn.e": 0.24, "TM2.bR": 5.0}[rule]
    narrow = {"M1.e": 0.16, "Mn.e": 0.2, "TM2.bR": 2.0}[rule]
    path = write(tmp_path, pair(layer, width, narrow, space - 0.01, 60.0))
    code, output = check(path, "--only", "spacing")
    assert code == 0, output


def test_spacing_finds_a_notch_in_one_shape(tmp_path):
    # A U of Metal2 whose wide arms are 0.2 um apart.
    boxes = [(METAL["Metal2"], (0, 0, 3, 0.5)), (METAL["Metal2"], (0, 0.5, 0.5, 3)), (METAL["Metal2"], (0.7, 0.5, 1.2, 3))]
    code, output = check(write(tmp_path, boxes), "--only", "spacing")
    assert code == 1, output
    assert "Mn.e: Metal2 space 0.200 um" in output


# INPUTS THAT CANNOT BE CHECKED
def test_missing_gds_fails(tmp_path):
    code, output = check(tmp_path / "absent.gds")
    assert code == 2
    assert "no such file" in output


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    code, output = check(path)
    assert code == 2, output


def test_layout_without_the_layers_fails(tmp_path):
    path = write(tmp_path, [((63, 0), (0, 0, 1, 1))])
    code, output = check(path)
    assert code == 2, output
    assert "needs Activ" in output
    assert "need a metal layer" in output
