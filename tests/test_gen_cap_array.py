"""Capacitor array generator"""

import pytest

import gen_cap_array as generator


@pytest.fixture(scope="module")
def text():
    return generator.netlist_text(generator.floor_plan())


def units(text):
    return [line for line in text.splitlines() if line.startswith("x")]


def test_bank_counts(text):
    counts = generator.check(text)
    expected = {"BRAIL": 63, "BOFF": 82, "BHYS": 2, "B0": 1, "B1": 2, "B2": 4, "B3": 8, "B4": 16, "B5": 32}
    for net, count in expected.items():
        assert counts[("TOP", net)] == count
    assert sum(count for (top, _), count in counts.items() if top == "TOP") == 210
    assert counts[("REFP", "VSS")] == 210


def test_dummy_ring_and_names(text):
    names = [line.split()[0] for line in units(text)]
    assert len(names) == len(set(names))
    assert sum(name.startswith("xdummy_") for name in names) == 22 * 23 - 420
    assert all(" m=" not in line for line in units(text))


def test_banks_are_point_symmetric():
    plan = generator.floor_plan()
    odd = [cell for cell, bank in plan.items() if plan[generator.partner(*cell)] != bank]
    assert sorted(plan[cell] for cell in odd) == ["bit0", "rail"]


def test_plates_alternate_by_column():
    plan = generator.floor_plan()
    for (row, column), bank in plan.items():
        assert (bank == "reference") == (column % 2 == 1), (row, column, bank)


def test_bank_centroids_meet_at_the_top_plate_centre():
    plan = generator.floor_plan()
    centre = ((generator.ROWS - 1) / 2, (generator.COLUMNS - 2) / 2)
    banks = {bank for bank in plan.values() if bank != "reference"}
    groups = [[bank] for bank in banks - {"rail", "bit0"}] + [["rail", "bit0"]]
    for group in groups:
        cells = [cell for cell, bank in plan.items() if bank in group]
        assert sum(row for row, _ in cells) / len(cells) == centre[0], group
        assert sum(column for _, column in cells) / len(cells) == centre[1], group


def test_rows_fit_their_tracks():
    grid = generator.unit_grid(generator.floor_plan())
    widest = max(len(generator.row_nets(grid, row)) for row in range(generator.ROWS + 2))
    assert widest == generator.ROW_NETS
    assert generator.row_nets(grid, 0) == ["VSS"]


def test_no_wire_loads(text):
    assert not [line for line in text.splitlines() if line[:1].lower() == "c"]
    with pytest.raises(generator.ArrayError, match="not a unit"):
        generator.check(text.replace(".ends cap_array", "Cwtop TOP VSS 60f\n.ends cap_array"))


def test_missing_unit_fails(text):
    lines = text.splitlines()
    lines.remove(next(line for line in lines if line.startswith("xbit3_")))
    with pytest.raises(generator.ArrayError, match="B3"):
        generator.check("\n".join(lines))


def test_unit_on_wrong_bank_fails(text):
    with pytest.raises(generator.ArrayError):
        generator.check(text.replace("TOP B0 ", "TOP B1 ", 1))


def test_repeated_name_fails(text):
    first = units(text)[0]
    with pytest.raises(generator.ArrayError, match="twice"):
        generator.check(text.replace(".ends cap_array", first + "\n.ends cap_array"))


def test_committed_netlist_is_current(text):
    assert generator.OUTPUT.read_text() == text


def test_committed_unit_counts_are_current():
    assert generator.UNITS_OUTPUT.read_text() == generator.units_text()
    assert ".param rail_units=63" in generator.units_text()
