# =============================================================================
# test_kit_rules.py       Known answers for the kit-rule measurements
# =============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from blovey import kit_rules
from blovey.kit_rules import KitRuleError

ROOT = Path(__file__).resolve().parent.parent

# layer numbers typed from the kit's layer table, so that a misread table shows
ACTIV     = (1, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL4    = (50, 0)
TOPMETAL2 = (134, 0)


@pytest.fixture(scope="module")
def kit():
    return kit_rules.Kit()


def write_cell(folder, shapes, name="cell"):
    """GDS with one cell of (layer, box in um) shapes; returns its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    """Contacted substrate tie."""
    centre_x, centre_y = (x1 + x2) / 2, (y1 + y2) / 2
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2)),
            (CONT, (centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def distance(folder, shapes, kit):
    cell = kit_rules.Cell(write_cell(folder, shapes), "cell", kit)
    passed, figure, text = kit_rules.check_ties(cell)
    return figure


def wide_space(folder, shapes, kit, rule):
    cell = kit_rules.Cell(write_cell(folder, tie(0, -20, 1, -19) + nplus(2, -20, 3, -19) + shapes), "cell", kit)
    for name, layer, width, run, space in kit.wide_rules:
        if name == rule:
            return kit_rules.check_wide_rule(cell, layer, width, run, space)
    raise AssertionError(f"no rule {rule}")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "blovey.kit_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Kit tables
# -----------------------------------------------------------------------------

def test_layers_and_values_come_from_the_kit(kit):
    assert kit.layers["activ_drw"] == ACTIV
    assert kit.layers["psd_drw"] == PSD
    assert kit.layers["cont_drw"] == CONT
    assert kit.layers["nwell_drw"] == NWELL
    assert kit.layers["metal3_drw"] == METAL3
    assert kit.layers["topmetal2_drw"] == TOPMETAL2
    assert kit.tie_limit == 20.0
    rules = {name: (width, run, space) for name, layer, width, run, space in kit.wide_rules}
    assert rules["M1.e"] == (0.3, 1.0, 0.22)
    assert rules["M3.e"] == (0.39, 1.0, 0.24)
    assert rules["M5.f"] == (10.0, 10.0, 0.6)
    assert rules["TM2.bR"] == (5.0, 50.0, 5.0)


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(KitRuleError):
        kit_rules.Kit(tmp_path)


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def test_tie_distance_along_an_axis(tmp_path, kit):
    assert distance(tmp_path, tie(0, 0, 1, 2) + nplus(5, 0, 8, 2), kit) == pytest.approx(7.0, abs=0.002)


def test_tie_distance_is_euclidean_at_a_corner(tmp_path, kit):
    # farthest corner (13, 10) lies 12 um and 9 um from the tie's corner (1, 1)
    assert distance(tmp_path, tie(0, 0, 1, 1) + nplus(4, 4, 13, 10), kit) == pytest.approx(15.0, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_nplus_area_is_picked(tmp_path, kit, order):
    # the second order mirrors the areas about the tie and lists them the other way
    def place(x1, x2):
        return nplus(x1, 0, x2, 1) if order == 1 else nplus(1 - x2, 0, 1 - x1, 1)
    areas = [place(3, 5), place(-12, -10)][::order]
    assert distance(tmp_path, tie(0, 0, 1, 1) + areas[0] + areas[1], kit) == pytest.approx(12.0, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_tie_is_picked(tmp_path, kit, order):
    ties = [tie(-4, 0, -3, 1), tie(12, 0, 13, 1)][::order]
    assert distance(tmp_path, ties[0] + ties[1] + nplus(0, 0, 2, 1), kit) == pytest.approx(5.0, abs=0.002)


def test_nplus_inside_nwell_is_not_counted(tmp_path, kit):
    shapes = tie(0, 0, 1, 1) + nplus(3, 0, 4, 1) + nplus(30, 0, 31, 1) + [(NWELL, (29, -1, 32, 2))]
    assert distance(tmp_path, shapes, kit) == pytest.approx(3.0, abs=0.002)


def test_tie_without_contact_is_no_tie(tmp_path, kit):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))] + nplus(3, 0, 4, 1)
    cell = kit_rules.Cell(write_cell(tmp_path, shapes), "cell", kit)
    passed, figure, text = kit_rules.check_ties(cell)
    assert not passed and figure is None


def test_tie_distance_just_inside_the_limit_passes(tmp_path):
    path = write_cell(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 20.9, 1))
    result = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "cell.lu_b_distance_um = 19.900" in result.stdout


def test_tie_distance_just_past_the_limit_fails(tmp_path):
    path = write_cell(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 21.1, 1))
    result = run(path)
    assert result.returncode == 1
    assert "cell.lu_b_distance_um = 20.100" in result.stdout
    assert "LU.b    fail" in result.stdout


# -----------------------------------------------------------------------------
# Space beside a wide line
# -----------------------------------------------------------------------------

def test_metal1_wide_beside_narrow(tmp_path, kit):
    shapes = [(METAL1, (0, 0, 3, 0.5)), (METAL1, (0, 0.73, 3, 0.89))]
    passed, figure, text = wide_space(tmp_path, shapes, kit, "M1.e")
    assert passed and figure == pytest.approx(0.23, abs=0.0015)


def test_metal1_too_close_beside_a_wide_line_fails(tmp_path, kit):
    shapes = [(METAL1, (0, 0, 3, 0.5)), (METAL1, (0, 0.70, 3, 0.86))]
    passed, figure, text = wide_space(tmp_path, shapes, kit, "M1.e")
    assert not passed and figure == pytest.approx(0.20, abs=0.0015)


def test_line_of_exactly_the_width_is_not_wide(tmp_path, kit):
    shapes = [(METAL1, (0, 0, 3, 0.3)), (METAL1, (0, 0.5, 3, 0.8))]
    passed, figure, text = wide_space(tmp_path, shapes, kit, "M1.e")
    assert passed and figure is None


def test_short_parallel_run_is_not_counted(tmp_path, kit):
    shapes = [(METAL2, (0, 0, 3, 0.6)), (METAL2, (1, 0.81, 1.9, 1.0))]
    passed, figure, text = wide_space(tmp_path, shapes, kit, "M2.e")
    assert passed and figure is None


@pytest.mark.parametrize("gap, passes", [(0.25, True), (0.23, False)])
def test_two_wide_lines(tmp_path, kit, gap, passes):
    shapes = [(METAL3, (0, 0, 4, 0.66)), (METAL3, (0, 0.66 + gap, 4, 1.32 + gap))]
    passed, figure, text = wide_space(tmp_path, shapes, kit, "M3.e")
    assert passed is passes and figure == pytest.approx(gap, abs=0.0015)


@pytest.mark.parametrize("order", [1, -1])
def test_least_space_is_picked(tmp_path, kit, order):
    gaps = [0.30, 0.26][::order]
    shapes = [(METAL3, (0, 0, 4, 0.6)),
              (METAL3, (0, 0.6 + gaps[0], 4, 0.8 + gaps[0])),
              (METAL3, (0, -0.2 - gaps[1], 4, -gaps[1]))]
    passed, figure, text = wide_space(tmp_path, shapes, kit, "M3.e")
    assert passed and figure == pytest.approx(0.26, abs=0.0015)


@pytest.mark.parametrize("gap, passes", [(0.65, True), (0.5, False)])
def test_very_wide_metal4(tmp_path, kit, gap, passes):
    shapes = [(METAL4, (0, 0, 12, 12)), (METAL4, (12 + gap, 0, 13 + gap, 12))]
    passed, figure, text = wide_space(tmp_path, shapes, kit, "M4.f")
    assert passed is passes and figure == pytest.approx(gap, abs=0.0015)
    assert wide_space(tmp_path, shapes, kit, "M4.e")[0]


@pytest.mark.parametrize("gap, passes", [(5.2, True), (4.8, False)])
def test_topmetal2(tmp_path, kit, gap, passes):
    shapes = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 6 + gap, 60, 12 + gap))]
    passed, figure, text = wide_space(tmp_path, shapes, kit, "TM2.bR")
    assert passed is passes and figure == pytest.approx(gap, abs=0.0015)


def test_wide_space_failure_sets_the_exit_status(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 3, 1) + [(METAL3, (0, 3, 4, 3.66)), (METAL3, (0, 3.89, 4, 4.55))]
    result = run(write_cell(tmp_path, shapes))
    assert result.returncode == 1
    assert "cell.m3_e_space_um = 0.230" in result.stdout
    assert "M3.e    fail" in result.stdout


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_clean_cell_passes(tmp_path):
    result = run(write_cell(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 3, 1)))
    assert result.returncode == 0, result.stdout + result.stderr


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "cell.gds")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"not a layout\n" * 20)
    result = run(path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr


def test_truncated_gds_fails(tmp_path):
    path = write_cell(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 3, 1))
    path.write_bytes(path.read_bytes()[:200])
    result = run(path)
    assert result.returncode != 0


def test_gds_without_the_cell_fails(tmp_path):
    path = write_cell(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 3, 1), name="other")
    result = run(path, "--cell", "cell")
    assert result.returncode != 0
    assert "holds no cell cell" in result.stderr


def test_cell_without_nplus_fails(tmp_path):
    result = run(write_cell(tmp_path, tie(0, 0, 1, 1)))
    assert result.returncode != 0
    assert "no N+ area" in result.stderr


def test_one_bad_cell_fails_the_list(tmp_path):
    good = write_cell(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 3, 1))
    result = run(good, tmp_path / "ccii.gds")
    assert result.returncode != 0
    assert "cell.lu_b_distance_um = 2.000" in result.stdout
