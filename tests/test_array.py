"""Wire loads that the array generator puts outside the drawn tile."""

import pytest

from tetgate import array


def total(loads, net):
    return sum(femto for _, first, second, femto in loads if net in (first, second))


def test_column_outside_the_tile_carries_sixteen_cells_and_its_read_path():
    loads = array.bitline_loads(5)
    assert total(loads, "RBL5") == pytest.approx(16 * (0.55 + 0.74) + 1.80)
    assert total(loads, "WBL5") == pytest.approx(16 * 0.62)
    assert total(loads, "WBLB5") == pytest.approx(16 * (0.53 + 0.74))


def test_tile_columns_carry_twelve_cells_and_column_0_no_read_path():
    assert total(array.bitline_loads(0), "RBL0") == pytest.approx(12 * (0.55 + 0.74))
    assert total(array.bitline_loads(1), "RBL1") == pytest.approx(12 * (0.55 + 0.74) + 1.80)


def test_rbl_couples_to_its_own_wblb_or_to_the_named_net():
    coupling = [load for load in array.bitline_loads(3) if load[0] == "xcrblc3"]
    assert coupling == [("xcrblc3", "RBL3", "WBLB3", pytest.approx(16 * 0.74))]
    coupling = [load for load in array.bitline_loads(3, wblb="VSS") if load[0] == "xcrblc3"]
    assert coupling[0][2] == "VSS"


def test_wordlines_inside_and_outside_the_tile_rows():
    assert total(array.wordline_loads(2), "RWL2") == pytest.approx(14 * 3.10)
    assert total(array.wordline_loads(9), "WWL9") == pytest.approx(16 * 3.33)


def test_rails_count_every_cell_outside_the_tile():
    loads = dict((net, femto) for _, net, _, femto in array.rail_loads())
    assert loads["RGND"] == pytest.approx(248 * 3.33)
    assert loads["VSSL"] == pytest.approx(248 * 4.71)


def test_every_cell_outside_the_tile_is_typed_once():
    text = array.array()
    cells = [line.split()[0] for line in text.splitlines() if line.endswith("tetgate_bitcell")]
    assert len(cells) == 248 and len(set(cells)) == 248
    assert "xr0c0" not in cells and "xr4c0" in cells and "xr0c2" in cells
