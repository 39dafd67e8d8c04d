import os

import klayout.db as db
import pytest

from ustab import rules

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


@pytest.fixture(autouse=True)
def no_signoff_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def write(tmp_path, shapes, name="case.gds"):
    """shapes: ((layer, datatype), (x1, y1, x2, y2) in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for numbers, box in shapes:
        cell.shapes(layout.layer(*numbers)).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, (x, y, x + 0.78, y + 0.78)), (PSD, (x - 0.03, y - 0.03, x + 0.81, y + 0.81))]


def n_plus(x1, x2):
    return [(ACTIV, (x1, 0.0, x2, 0.5))]


def figures(path):
    return rules.measure(path)[0]


@pytest.mark.parametrize("side", [1, -1])
def test_lu_b_tie_distance_either_side(tmp_path, side):
    # tie's near edge 18.5 um from the device, then 21 um
    near = write(tmp_path, n_plus(0, 1) + tie(1 + 18.5 if side > 0 else -18.5 - 0.78, 0), "near.gds")
    far = write(tmp_path, n_plus(0, 1) + tie(1 + 21 if side > 0 else -21 - 0.78, 0), "far.gds")
    assert figures(near)["lu_b_violations"] == 0
    assert figures(far)["lu_b_violations"] == 1


def test_lu_b_every_part_of_a_long_area(tmp_path):
    # a strip that touches the reach of its tie but runs 10 um past it
    path = write(tmp_path, n_plus(0, 30) + tie(-1, 0))
    assert figures(path)["lu_b_violations"] == 1
    path = write(tmp_path, n_plus(0, 30) + tie(-1, 0) + tie(31, 0), "both.gds")
    assert figures(path)["lu_b_violations"] == 0


def test_lu_b_ignores_wells_and_is_not_fed_by_them(tmp_path):
    in_well = write(tmp_path, n_plus(0, 1) + [(NWELL, (-1, -1, 2, 2))], "in_well.gds")
    assert figures(in_well)["lu_b_violations"] == 0
    tie_in_well = write(tmp_path, n_plus(0, 1) + tie(5, 0) + [(NWELL, (4, -1, 7, 2))], "tie_in_well.gds")
    assert figures(tie_in_well)["lu_b_violations"] == 1
    no_tie = write(tmp_path, n_plus(0, 1), "no_tie.gds")
    assert figures(no_tie)["lu_b_violations"] == 1


def lines(layer, wide_width, run, gap, narrow_width, side):
    """A wide line at x = 0 and a narrow one beside it, left (side -1) or right (side 1)."""
    wide = (0.0, 0.0, wide_width, 5.0 + run)
    if side > 0:
        narrow = (wide_width + gap, 2.0, wide_width + gap + narrow_width, 2.0 + run)
    else:
        narrow = (-gap - narrow_width, 2.0, -gap, 2.0 + run)
    return [(layer, wide), (layer, narrow)]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("layer, width, space, narrow", [
    ((8, 0), 0.5, 0.22, 0.16),
    ((10, 0), 0.5, 0.24, 0.2),
    ((50, 0), 0.5, 0.24, 0.2),
    ((67, 0), 0.5, 0.24, 0.2),
])
def test_wide_line_space(tmp_path, side, layer, width, space, narrow):
    close = write(tmp_path, lines(layer, width, 3.0, space - 0.02, narrow, side), "close.gds")
    clear = write(tmp_path, lines(layer, width, 3.0, space + 0.01, narrow, side), "clear.gds")
    short = write(tmp_path, lines(layer, width, 0.9, space - 0.02, narrow, side), "short.gds")
    assert figures(close)["wide_space_violations"] == 1
    assert figures(clear)["wide_space_violations"] == 0
    assert figures(short)["wide_space_violations"] == 0


@pytest.mark.parametrize("side", [1, -1])
def test_narrow_lines_have_no_wide_rule(tmp_path, side):
    # 0.3 um on Metal1 and 0.39 um on Metal2 are not wider than the rule's width
    metal1 = write(tmp_path, lines((8, 0), 0.3, 3.0, 0.2, 0.16, side), "metal1.gds")
    metal2 = write(tmp_path, lines((10, 0), 0.39, 3.0, 0.22, 0.2, side), "metal2.gds")
    assert figures(metal1)["wide_space_violations"] == 0
    assert figures(metal2)["wide_space_violations"] == 0


@pytest.mark.parametrize("side", [1, -1])
def test_very_wide_line_space(tmp_path, side):
    # 12 um wide, 0.5 um gap: legal over an 8 um run, not over 12 um
    short = write(tmp_path, lines((30, 0), 12.0, 8.0, 0.5, 0.2, side), "short.gds")
    long = write(tmp_path, lines((30, 0), 12.0, 12.0, 0.5, 0.2, side), "long.gds")
    clear = write(tmp_path, lines((30, 0), 12.0, 12.0, 0.62, 0.2, side), "clear.gds")
    assert figures(short)["wide_space_violations"] == 0
    assert figures(long)["wide_space_violations"] == 1
    assert figures(clear)["wide_space_violations"] == 0


@pytest.mark.parametrize("side", [1, -1])
def test_topmetal2_space(tmp_path, side):
    # 6 um wide, 4 um gap: legal over a 40 um run, not over 55 um
    short = write(tmp_path, lines((134, 0), 6.0, 40.0, 4.0, 2.0, side), "short.gds")
    long = write(tmp_path, lines((134, 0), 6.0, 55.0, 4.0, 2.0, side), "long.gds")
    clear = write(tmp_path, lines((134, 0), 6.0, 55.0, 5.2, 2.0, side), "clear.gds")
    assert figures(short)["wide_space_violations"] == 0
    assert figures(long)["wide_space_violations"] == 1
    assert figures(clear)["wide_space_violations"] == 0


def test_missing_or_garbled_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    assert rules.main([str(garbled)]) == 1
    path = write(tmp_path, n_plus(0, 1) + tie(2, 0))
    assert rules.main([path, "--cell", "nocell"]) == 1
    assert capsys.readouterr().out == ""


def test_prints_both_figures(tmp_path, capsys):
    path = write(tmp_path, n_plus(0, 1) + lines((8, 0), 0.5, 3.0, 0.2, 0.16, 1))
    assert rules.main([path]) == 0
    assert capsys.readouterr().out.splitlines() == ["lu_b_violations = 1", "wide_space_violations = 1"]


def test_cell_must_be_the_netlists(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(8, 25)).insert(db.Text("a", db.Trans()))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("b", db.Trans()))
    gds = tmp_path / "top.gds"
    layout.write(str(gds))
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt top a\n+ b\n.ends top\n")
    assert rules.main([str(gds), "--netlist", str(netlist)]) == 0
    netlist.write_text(".subckt top a b c\n.ends top\n")
    assert rules.main([str(gds), "--netlist", str(netlist)]) == 1
    netlist.write_text(".subckt other a b\n.ends other\n")
    assert rules.main([str(gds), "--netlist", str(netlist)]) == 1
    assert rules.main([str(gds), "--netlist", str(tmp_path / "none.spice")]) == 1


@pytest.mark.parametrize("cell, count", [("metal1", 2), ("metaln", 8), ("topMetal2", 1)])
def test_agrees_with_the_kits_quality_cells(cell, count):
    # one M1.e and one M1.f, one Mn.e and one Mn.f on each of Metal2 to Metal5, and one TM2.bR, as the
    # kit's own deck reports on the same cells
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.qa", "drc", "layers", "gds", "sg13g2_qacells.gds")
    assert rules.measure(path, cell)[0]["wide_space_violations"] == count
