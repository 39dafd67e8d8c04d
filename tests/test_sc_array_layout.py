import dataclasses
import importlib.util

import klayout.db as db
import pytest

from ustab import solver

spec = importlib.util.spec_from_file_location("sc_array_layout", "layout/sc_array.py")
sc_array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sc_array)

MIM = (36, 0)


def mims(table):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = sc_array.draw(layout, table)
    shapes = db.Region(cell.begin_shapes_rec(layout.find_layer(*MIM)))
    sizes = sorted((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
                   for box in (polygon.bbox() for polygon in shapes.each()))
    return layout, cell, pins, sizes


def expected(table, dummies):
    sizes = []
    for entry in table:
        sizes += [(entry.unit_w_um, entry.unit_l_um)] * entry.units
        if entry.trim_w_um:
            sizes.append((entry.trim_w_um, entry.trim_l_um))
    unit = (table[0].unit_w_um, table[0].unit_l_um)
    return sorted(sizes + [unit] * dummies)


def test_every_port_has_an_access_shape_and_every_unit_is_drawn():
    table = solver.capacitor_table()
    layout, cell, pins, sizes = mims(table)
    assert set(pins) == set(sc_array.PORTS) | {"clear_a", "clear_a_v1"}
    assert all(layer in sc_array.PIN_LAYERS for shapes in pins.values() for _, layer in shapes)
    top = cell.dbbox().top
    for port in ("sum1", "sum2", "v1", "out", "vcm", "vdd", "vss", "clear_a", "clear_a_v1"):
        assert any(box.top == pytest.approx(top) for box, _ in pins[port])
    assert pins["sum1"][0][0].center().x < pins["sum2"][0][0].center().x
    # the clear resistor's ends come up between the groups, left of every line of the right half
    assert pins["clear_a"][0][0].center().x < pins["clear_a_v1"][0][0].center().x < pins["sum2"][0][0].center().x
    # 90 places in the two groups, of which 50 hold unit-sized dummies
    assert sizes == expected(table, 50)


def test_sizes_follow_the_table():
    table = solver.capacitor_table()
    changed = [dataclasses.replace(entry, trim_w_um=2.0, trim_l_um=2.1) if entry.name == "alpha4" else entry
               for entry in table]
    *_, before = mims(table)
    *_, after = mims(changed)
    assert before.count((2.0, 2.1)) == 0
    assert after.count((2.0, 2.1)) == 1
    assert len(after) == len(before)


def test_a_changed_unit_count_fails():
    table = [dataclasses.replace(entry, units=entry.units + 1) if entry.name == "alpha5" else entry
             for entry in solver.capacitor_table()]
    with pytest.raises(ValueError, match="alpha5"):
        mims(table)
