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


def test_top_and_refp_loads_are_equal(text):
    loads = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("Cw")}
    assert loads["TOP"] == loads["REFP"]
    assert set(loads) == {"TOP", "REFP", "BRAIL", "BOFF", "BHYS", "B0", "B1", "B2", "B3", "B4", "B5"}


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
        generator.check(text + first + "\n")


def test_committed_netlist_is_current(text):
    assert generator.OUTPUT.read_text() == text


def test_committed_unit_counts_are_current():
    assert generator.UNITS_OUTPUT.read_text() == generator.units_text()
    assert ".param rail_units=63" in generator.units_text()
