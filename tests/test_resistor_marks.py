# =============================================================================
# test_resistor_marks.py  Known answers for the resistor marks
# =============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from blovey import resistor_marks
from blovey.resistor_marks import MarkError

ROOT = Path(__file__).resolve().parent.parent

# layer numbers typed from the kit's layer table
GATPOLY  = (5, 0)
NSD      = (7, 0)
METAL1   = (8, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)


def write_gds(folder, cells):
    """GDS with a top cell that places each {name: [(layer, box)]} cell once."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for offset, (name, shapes) in enumerate(cells.items()):
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, 10 * offset))))
    path = Path(folder) / "top.gds"
    layout.write(str(path))
    return path


def resistor(length):
    """Body on PolyRes with 0.43 um GatPoly heads, as Magic writes it."""
    return [(GATPOLY, (0, -0.43, 0.5, 0)), (POLYRES, (0, 0, 0.5, length)),
            (GATPOLY, (0, length, 0.5, length + 0.43)), (METAL1, (0.17, -0.35, 0.33, -0.1))]


def boxes(path, name, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return []
    cell = layout.cell(name)
    return [shape.dbbox() for shape in cell.shapes(index).each()]


def test_rhigh_gets_both_marks_around_its_poly(tmp_path):
    path = write_gds(tmp_path, {"rhigh_ABC123": resistor(5)})
    assert resistor_marks.add_marks(path) == ["rhigh_ABC123"]
    expected = db.DBox(-0.18, -0.61, 0.68, 5.61)
    assert boxes(path, "rhigh_ABC123", EXTBLOCK) == [expected]
    assert boxes(path, "rhigh_ABC123", NSD) == [expected]


def test_rppd_gets_extblock_and_no_nsd(tmp_path):
    path = write_gds(tmp_path, {"rppd_X1": resistor(2)})
    resistor_marks.add_marks(path)
    assert boxes(path, "rppd_X1", EXTBLOCK) == [db.DBox(-0.18, -0.61, 0.68, 2.61)]
    assert boxes(path, "rppd_X1", NSD) == []


def test_array_bodies_share_one_mark(tmp_path):
    second = [(layer, (x1 + 0.98, y1, x2 + 0.98, y2)) for layer, (x1, y1, x2, y2) in resistor(3)]
    path = write_gds(tmp_path, {"rppd_N3": resistor(3) + second})
    resistor_marks.add_marks(path)
    assert boxes(path, "rppd_N3", EXTBLOCK) == [db.DBox(-0.18, -0.61, 1.66, 3.61)]


def test_distant_bodies_keep_their_own_marks(tmp_path):
    second = [(layer, (x1 + 2.0, y1, x2 + 2.0, y2)) for layer, (x1, y1, x2, y2) in resistor(3)]
    path = write_gds(tmp_path, {"rppd_N2": resistor(3) + second})
    resistor_marks.add_marks(path)
    assert len(boxes(path, "rppd_N2", EXTBLOCK)) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_each_resistor_is_marked_alone(tmp_path, order):
    cells = list({"rppd_A": resistor(2), "rhigh_B": resistor(7), "sg13_lv_nmos_C": resistor(3)}.items())[::order]
    path = write_gds(tmp_path, dict(cells))
    assert sorted(resistor_marks.add_marks(path)) == ["rhigh_B", "rppd_A"]
    assert boxes(path, "rhigh_B", NSD)[0].top == pytest.approx(7.61)
    assert boxes(path, "rppd_A", EXTBLOCK)[0].top == pytest.approx(2.61)
    assert boxes(path, "sg13_lv_nmos_C", EXTBLOCK) == []


def test_marking_twice_changes_nothing(tmp_path):
    path = write_gds(tmp_path, {"rhigh_A": resistor(4)})
    resistor_marks.add_marks(path)
    resistor_marks.add_marks(path)
    assert len(boxes(path, "rhigh_A", EXTBLOCK)) == 1


def test_layout_without_resistors_is_left_alone(tmp_path):
    path = write_gds(tmp_path, {"cap_cmim_A": [(METAL1, (0, 0, 1, 1))]})
    before = path.read_bytes()
    assert resistor_marks.add_marks(path) == []
    assert path.read_bytes() == before


def test_resistor_without_body_fails(tmp_path):
    path = write_gds(tmp_path, {"rhigh_A": [(METAL1, (0, 0, 1, 1))]})
    with pytest.raises(MarkError):
        resistor_marks.add_marks(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MarkError):
        resistor_marks.add_marks(tmp_path / "absent.gds")


def test_garbled_file_fails_on_the_command_line(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    result = subprocess.run([sys.executable, "-m", "blovey.resistor_marks", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "error" in result.stderr
