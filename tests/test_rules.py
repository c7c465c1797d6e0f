import contextlib
import importlib.util
import io
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from murlo.figures import LINE, parse_figures

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# GDS layers, from the kit's layer table
LAYER = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "IND": (27, 0),
         "Metal3": (30, 0), "NWell": (31, 0), "TopMetal2": (134, 0)}

# the layers every file must hold, far from the shapes under test: P+ in an n-well, narrow metal
BACKGROUND = [("NWell", 300, 300, 304, 304), ("Activ", 301, 301, 303, 303), ("pSD", 300.5, 300.5, 303.5, 303.5),
              ("Metal1", 301, 301, 301.2, 301.2), ("Metal2", 302, 302, 302.2, 302.2)]

TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2), ("Cont", 0.42, 0.42, 0.58, 0.58)]
SIDES = pytest.mark.parametrize("mirror", [False, True], ids=["left", "right"])


# drawing and running

def draw(path, boxes, mirror=False, cells=("top",)):
    """Boxes (layer, x1, y1, x2, y2) in um into each cell; mirror flips x, so the shapes swap sides."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in boxes:
            if mirror:
                x1, x2 = -x2, -x1
            cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(gds, *options):
    """The script as a function and as a command; both must agree."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        status = rules.main([str(gds), *options])
    command = subprocess.run([sys.executable, str(SCRIPT), str(gds), *options], capture_output=True, text=True,
                             timeout=120)
    assert command.returncode == status
    assert command.stdout == out.getvalue()

    text = out.getvalue()
    assert all((" = " in line) == bool(LINE.match(line)) for line in text.splitlines())
    return status, parse_figures(text), text


def check(tmp_path, boxes, mirror=False):
    return run(draw(tmp_path / "cell.gds", BACKGROUND + boxes, mirror))


def location(text, title):
    x, y = re.search(re.escape(title) + r" worst at \(([-\d.]+), ([-\d.]+)\) um", text).groups()
    return float(x), float(y)


# LU.b

def nplus(x1, x2):
    """N+ beside the tie at 0 to 1 um; its far edge lies x2 - 1 from the tie."""
    return [("Activ", x1, 0, x2, 1)]


@SIDES
def test_nplus_19_um_from_tie_passes(tmp_path, mirror):
    status, figures, text = check(tmp_path, TIE + nplus(18, 20), mirror)
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.01)
    assert location(text, "LU.b") == pytest.approx((-20.0 if mirror else 20.0, 0.5), abs=0.01)


@SIDES
def test_nplus_21_um_from_tie_fails(tmp_path, mirror):
    status, figures, _ = check(tmp_path, TIE + nplus(20, 22), mirror)
    assert status == 1
    assert figures["lu_b_worst_um"] == pytest.approx(21.0, abs=0.01)


@SIDES
def test_nplus_in_nwell_not_judged(tmp_path, mirror):
    in_nwell = [("NWell", 38, -2, 46, 3), ("Activ", 40, 0, 44, 1)]
    status, figures, _ = check(tmp_path, TIE + nplus(18, 20) + in_nwell, mirror)
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.01)


def test_tie_without_contact_fails(tmp_path):
    status, figures, text = check(tmp_path, TIE[:2] + nplus(3, 5))
    assert status == 1
    assert "lu_b_worst_um" not in figures
    assert "no substrate tie" in text


# wide-metal spacing

def beside(layer, space, run=2.0, width=0.5, length=3.0, neighbour=0.2):
    """A wide line and a narrower neighbour to its right, centred on it."""
    start = (length - run) / 2
    return [(layer, 0, 0, width, length), (layer, width + space, start, width + space + neighbour, start + run)]


@SIDES
@pytest.mark.parametrize("space, margin, status", [(0.21, -0.01, 1), (0.23, 0.01, 0)])
def test_metal1_wide_line(tmp_path, mirror, space, margin, status):
    result, figures, text = check(tmp_path, beside("Metal1", space), mirror)
    assert result == status
    assert figures["metal1_wide_space_margin_um"] == pytest.approx(margin, abs=0.01)
    middle = 0.5 + space / 2
    assert location(text, "Metal1 wide space") == pytest.approx((-middle if mirror else middle, 1.5), abs=0.01)


@SIDES
def test_metal1_two_wide_lines(tmp_path, mirror):
    status, figures, _ = check(tmp_path, beside("Metal1", 0.21, neighbour=0.5), mirror)
    assert status == 1
    assert figures["metal1_wide_space_margin_um"] == pytest.approx(-0.01, abs=0.01)


@SIDES
def test_metal1_short_run_not_judged(tmp_path, mirror):
    status, figures, _ = check(tmp_path, beside("Metal1", 0.21, run=0.9), mirror)
    assert status == 0
    assert "metal1_wide_space_margin_um" not in figures


@SIDES
@pytest.mark.parametrize("space, margin, status", [(0.23, -0.01, 1), (0.25, 0.01, 0)])
def test_metal2_wide_line(tmp_path, mirror, space, margin, status):
    result, figures, _ = check(tmp_path, beside("Metal2", space), mirror)
    assert result == status
    assert figures["metal2_5_wide_space_margin_um"] == pytest.approx(margin, abs=0.01)


@SIDES
@pytest.mark.parametrize("layer, figure", [("Metal1", "metal1"), ("Metal3", "metal2_5")])
@pytest.mark.parametrize("space, margin, status", [(0.5, -0.1, 1), (0.62, 0.02, 0)])
def test_two_plates_over_long_run(tmp_path, mirror, layer, figure, space, margin, status):
    plates = [(layer, 0, 0, 11, 11), (layer, 11 + space, 0, 22 + space, 11)]
    result, figures, _ = check(tmp_path, plates, mirror)
    assert result == status
    assert figures[f"{figure}_wide_space_margin_um"] == pytest.approx(margin, abs=0.01)


@SIDES
@pytest.mark.parametrize("space, margin, status", [(4.9, -0.1, 1), (5.1, 0.1, 0)])
def test_topmetal2_wide_line(tmp_path, mirror, space, margin, status):
    lines = beside("TopMetal2", space, run=60, width=6, length=70, neighbour=2)
    result, figures, _ = check(tmp_path, lines, mirror)
    assert result == status
    assert figures["topmetal2_wide_space_margin_um"] == pytest.approx(margin, abs=0.01)


def test_topmetal2_inside_ind_not_judged(tmp_path):
    lines = beside("TopMetal2", 4.9, run=60, width=6, length=70, neighbour=2)
    status, figures, text = check(tmp_path, lines + [("IND", -5, -5, 20, 75)])
    assert status == 0
    assert "topmetal2_wide_space_margin_um" not in figures
    assert "TopMetal2: no line wider than 5 um drawn" in text


def test_absent_optional_layers_pass(tmp_path):
    status, figures, text = check(tmp_path, [])
    assert status == 0
    assert figures == {}
    assert "TopMetal2: no line wider than 5 um drawn, nothing to judge" in text
    assert "Metal2 to Metal5: no line wider than 0.39 um drawn, nothing to judge" in text


# files that cannot be checked

def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.gds")[0] == 2


@pytest.mark.parametrize("content", [b"not a layout\n" * 20, b""])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert run(path)[0] == 2


def test_truncated_file_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", BACKGROUND + TIE + nplus(18, 20))
    path.write_bytes(path.read_bytes()[:200])
    assert run(path)[0] == 2


def test_absent_cell_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", BACKGROUND + TIE + nplus(18, 20))
    assert run(path, "--cell", "nothing")[0] == 2


def test_two_top_cells_need_a_name(tmp_path):
    path = draw(tmp_path / "cell.gds", BACKGROUND + TIE + nplus(18, 20), cells=("one", "two"))
    assert run(path)[0] == 2
    status, figures, _ = run(path, "--cell", "two")
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.01)


@pytest.mark.parametrize("layer", ["Activ", "NWell", "pSD", "Metal1", "Metal2"])
def test_absent_required_layer_fails(tmp_path, layer):
    boxes = [box for box in BACKGROUND + TIE + nplus(18, 20) if box[0] != layer]
    status, figures, _ = run(draw(tmp_path / "cell.gds", boxes))
    assert status == 2
    assert figures == {}
