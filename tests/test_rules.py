# ----------------------------------------------------------------------------
# test_rules.py    LU.b and wide-metal figures on drawn test GDS
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

# typed in here from the kit's layer table, apart from the script's own,
# so that a wrong layer in the script fails these tests
ACTIV       = (1, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2   = (134, 0)

# The LU.b figure comes from a 64-gon and can read up to 0.12 % high (0.03 um
# at 24 um). Spaces are exact on the 1 nm grid.
LUB_TOLERANCE   = 0.05
SPACE_TOLERANCE = 0.001

# a tie and an N+ area 2 um apart, for cases about metal only
DEVICE = [(ACTIV, (-50, -50, -49, -49)), (PSD, (-50, -50, -49, -49)),
          (ACTIV, (-47, -50, -46, -49))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def write_gds(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, rest = line.partition("=")
        fields = rest.split()
        figures[name.strip()] = None if fields[0] == "none" else float(fields[0])
    return result.returncode, figures, result.stderr


def measure(tmp_path, shapes, *options):
    return run(write_gds(tmp_path / "case.gds", shapes), *options)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def test_lub_inside(tmp_path):
    code, figures, _ = measure(tmp_path, tie(0, 0, 1, 10) + nplus(11, 0, 13, 10))
    assert code == 0
    assert figures["lub_max_distance_um"] == pytest.approx(12.0, abs=LUB_TOLERANCE)


def test_lub_outside_by_4um(tmp_path):
    code, figures, _ = measure(tmp_path, tie(0, 0, 1, 10) + nplus(20, 0, 25, 10))
    assert code == 1
    assert figures["lub_max_distance_um"] == pytest.approx(24.0, abs=LUB_TOLERANCE)


def test_lub_measures_the_far_end(tmp_path):
    code, figures, _ = measure(tmp_path, tie(0, 0, 1, 10) + nplus(6, 0, 41, 1))
    assert code == 1
    assert figures["lub_max_distance_um"] == pytest.approx(40.0, abs=LUB_TOLERANCE)


def test_lub_is_euclidean(tmp_path):
    code, figures, _ = measure(tmp_path, tie(0, 0, 1, 1) + nplus(10, 10, 11, 11))
    assert code == 0
    assert figures["lub_max_distance_um"] == pytest.approx(
        10 * math.sqrt(2), abs=LUB_TOLERANCE)


@pytest.mark.parametrize("near_first", [True, False])
def test_lub_takes_the_farthest_area(tmp_path, near_first):
    near = nplus(-8, 0, -7, 10)
    far = nplus(15, 0, 16, 10)
    areas = near + far if near_first else far + near
    code, figures, _ = measure(tmp_path, tie(0, 0, 1, 10) + areas)
    assert code == 0
    assert figures["lub_max_distance_um"] == pytest.approx(15.0, abs=LUB_TOLERANCE)


def test_lub_skips_wells(tmp_path):
    shapes = tie(0, 0, 1, 10) + nplus(11, 0, 13, 10)
    shapes += [(NWELL, (40, 0, 60, 10))] + nplus(45, 0, 50, 10)
    shapes += [(PWELL_BLOCK, (80, 0, 90, 10))] + nplus(82, 0, 88, 10)
    code, figures, _ = measure(tmp_path, shapes)
    assert code == 0
    assert figures["lub_max_distance_um"] == pytest.approx(12.0, abs=LUB_TOLERANCE)


def test_lub_without_nplus(tmp_path):
    code, figures, _ = measure(tmp_path, tie(0, 0, 1, 10))
    assert code == 0
    assert figures["lub_max_distance_um"] is None


# ----------------------------------------------------------------------------
# Inputs that cannot be measured
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    code, figures, message = run(tmp_path / "absent.gds")
    assert code == 2
    assert figures == {}
    assert "no such file" in message


def test_unreadable_file(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a stream file\n")
    code, _, message = run(path)
    assert code == 2
    assert "cannot read" in message


def test_missing_cell(tmp_path):
    code, _, message = measure(tmp_path, DEVICE, "--cell", "stage1")
    assert code == 2
    assert "no cell stage1" in message


def test_missing_activ(tmp_path):
    code, figures, message = measure(tmp_path, [(METAL1, (0, 0, 20, 0.5))])
    assert code == 2
    assert figures == {}
    assert "no Activ" in message


def test_missing_tie(tmp_path):
    code, _, message = measure(tmp_path, nplus(0, 0, 1, 1))
    assert code == 2
    assert "no substrate tie" in message


def test_tie_inside_nwell_is_no_tie(tmp_path):
    shapes = [(NWELL, (-1, -1, 2, 11))] + tie(0, 0, 1, 10) + nplus(11, 0, 13, 10)
    code, _, message = measure(tmp_path, shapes)
    assert code == 2
    assert "no substrate tie" in message


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def test_metal1_inside(tmp_path):
    shapes = DEVICE + [(METAL1, (0, 0, 20, 0.5)), (METAL1, (0, 0.8, 20, 1.0))]
    code, figures, _ = measure(tmp_path, shapes, "--cell", "top")
    assert code == 0
    assert figures["metal1_wide_space_um"] == pytest.approx(0.30, abs=SPACE_TOLERANCE)
    assert figures["metal1_wide10_space_um"] is None
    assert figures["metal4_wide_space_um"] is None


def test_metal1_outside_by_20nm(tmp_path):
    shapes = DEVICE + [(METAL1, (0, 0, 20, 0.5)), (METAL1, (0, 0.7, 20, 0.9))]
    code, figures, _ = measure(tmp_path, shapes)
    assert code == 1
    assert figures["metal1_wide_space_um"] == pytest.approx(0.20, abs=SPACE_TOLERANCE)


@pytest.mark.parametrize("near_first", [True, False])
def test_metal1_takes_the_smaller_space(tmp_path, near_first):
    near = [(METAL1, (0, -0.45, 20, -0.25))]
    far = [(METAL1, (0, 0.8, 20, 1.0))]
    lines = near + far if near_first else far + near
    code, figures, _ = measure(tmp_path, DEVICE + [(METAL1, (0, 0, 20, 0.5))] + lines)
    assert code == 0
    assert figures["metal1_wide_space_um"] == pytest.approx(0.25, abs=SPACE_TOLERANCE)


def test_metal1_wide_beside_wide(tmp_path):
    shapes = DEVICE + [(METAL1, (0, 0, 20, 0.5)), (METAL1, (0, 0.7, 20, 1.2))]
    code, figures, _ = measure(tmp_path, shapes)
    assert code == 1
    assert figures["metal1_wide_space_um"] == pytest.approx(0.20, abs=SPACE_TOLERANCE)


@pytest.mark.parametrize("run_um, space", [(1.0, None), (1.2, 0.20)])
def test_metal1_run_must_pass_1um(tmp_path, run_um, space):
    shapes = DEVICE + [(METAL1, (0, 0, 20, 0.5)), (METAL1, (20 - run_um, 0.7, 22, 0.9))]
    _, figures, _ = measure(tmp_path, shapes)
    if space is None:
        assert figures["metal1_wide_space_um"] is None
    else:
        assert figures["metal1_wide_space_um"] == pytest.approx(space, abs=SPACE_TOLERANCE)


def test_metal1_width_must_pass_limit(tmp_path):
    shapes = DEVICE + [(METAL1, (0, 0, 20, 0.3)), (METAL1, (0, 0.5, 20, 0.8))]
    code, figures, _ = measure(tmp_path, shapes)
    assert code == 0
    assert figures["metal1_wide_space_um"] is None


@pytest.mark.parametrize("width, space", [(0.39, None), (0.40, 0.23)])
def test_metal2_width_class(tmp_path, width, space):
    shapes = DEVICE + [(METAL2, (0, 0, 20, width)), (METAL2, (0, width + 0.23, 20, 1.0))]
    code, figures, _ = measure(tmp_path, shapes)
    if space is None:
        assert code == 0
        assert figures["metal2_wide_space_um"] is None
    else:
        assert code == 1
        assert figures["metal2_wide_space_um"] == pytest.approx(space, abs=SPACE_TOLERANCE)


def test_metal3_10um_class_outside_by_100nm(tmp_path):
    shapes = DEVICE + [(METAL3, (0, 0, 30, 12)), (METAL3, (0, 12.5, 30, 12.7))]
    code, figures, _ = measure(tmp_path, shapes)
    assert code == 1
    assert figures["metal3_wide10_space_um"] == pytest.approx(0.5, abs=SPACE_TOLERANCE)
    assert figures["metal3_wide_space_um"] == pytest.approx(0.5, abs=SPACE_TOLERANCE)


@pytest.mark.parametrize("gap, code", [(4.0, 1), (6.0, 0)])
def test_topmetal2(tmp_path, gap, code):
    shapes = DEVICE + [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 6 + gap, 60, 8 + gap))]
    result, figures, _ = measure(tmp_path, shapes)
    assert result == code
    assert figures["topmetal2_wide_space_um"] == pytest.approx(gap, abs=SPACE_TOLERANCE)


def test_topmetal2_inductor_excluded(tmp_path):
    shapes = DEVICE + [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12)),
                       (IND, (-1, -1, 61, 13))]
    code, figures, _ = measure(tmp_path, shapes)
    assert code == 0
    assert figures["topmetal2_wide_space_um"] is None
