"""Function bench measurement"""

from pathlib import Path

import numpy as np
import pytest

import function_measure
import waves
from conftest import PERIOD, VDD, code_columns, model_macro, write

CASES = Path(__file__).resolve().parent / "cases"

LEVELS = [(0, 1.05), (9.25 * PERIOD, 1.16), (15.25 * PERIOD, 1.05), (21.25 * PERIOD, 1.104762)]
LEVELS_B = [(0, 0.90), (6.25 * PERIOD, 1.00), (12.25 * PERIOD, 0.90), (18.25 * PERIOD, 0.952381),
            (24.25 * PERIOD, 1.00)]


@pytest.fixture
def grid():
    """Time points every 50 ns over the 28 clock periods of the bench."""
    return np.arange(0, 28 * PERIOD, 50e-9)


def stepped(levels):
    """Rail held at each (start, volts) level."""
    def rail(when):
        return [volts for start, volts in levels if start <= when][-1]
    return rail


def bench(grid, levels=LEVELS, levels_b=LEVELS_B, code=32, code_b=16, **options):
    """Columns of the function bench, both enables raised in the low half of the first cycle."""
    vin, vinb = stepped(levels), stepped(levels_b)
    macro = model_macro(grid, vin, vinb, 1.5 * PERIOD, code=code, code_b=code_b, **options)
    columns = {"time": grid, "v(vdd)": np.full_like(grid, VDD), "v(vref)": np.full_like(grid, 0.6),
               "v(clk)": macro["clk"], "v(en)": macro["en"], "v(enb)": macro["enb"],
               "vin": np.array([vin(when) for when in grid]), "vinb": np.array([vinb(when) for when in grid]),
               "pg": macro["pg"], "v(pgb)": macro["pgb"], "hys": macro["hys"], "hysb": macro["hysb"],
               "tick": macro["tick"]}
    return columns | code_columns(grid, code, "code") | code_columns(grid, code_b, "codeb")


def measured(tmp_path, columns):
    return function_measure.measure(waves.read(write(tmp_path / "function.dat", columns)))


def pulse(grid, values, start, stop):
    """Values with their level inverted from start to stop, in periods."""
    inside = (grid > start * PERIOD) & (grid < stop * PERIOD)
    return np.where(inside, VDD - values, values)


def test_thresholds_of_codes_32_and_16():
    assert function_measure.thresholds(32, 0.6) == pytest.approx((1.104762, 1.085714), abs=1e-6)
    assert function_measure.thresholds(16, 0.6) == pytest.approx((0.952381, 0.933333), abs=1e-6)


def test_decode_takes_bit_zero_first():
    assert function_measure.decode([0, 0, 0, 0, 0, 1]) == 32
    assert function_measure.decode([1, 0, 0, 0, 0, 0]) == 1


def test_good_macro_known_answer(grid, tmp_path):
    # Channel A checks 4, 2 and 2 edges at its three settled levels, channel B 1, 2, 2 and 0 at its four.
    figures = measured(tmp_path, bench(grid))
    assert figures == {"pg_errors": 0, "pg_checks": 13, "conversion_errors": 0, "pg_toggles_at_trip": 1,
                       "pg_untimed_edges": 0}


def test_main_prints_every_figure(grid, tmp_path, monkeypatch, capsys):
    path = write(tmp_path / "function.dat", bench(grid))
    monkeypatch.setattr("sys.argv", ["function_measure", str(path)])
    assert function_measure.main() == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["pg_errors = 0", "pg_checks = 13", "conversion_errors = 0", "pg_toggles_at_trip = 1",
                       "pg_untimed_edges = 0"]


def test_code_of_channel_b_is_read_from_its_pins(grid, tmp_path):
    levels_b = [(0, 0.95), (6.25 * PERIOD, 1.05), (12.25 * PERIOD, 0.95), (18.25 * PERIOD, 0.990476)]
    figures = measured(tmp_path, bench(grid, levels_b=levels_b, code_b=20))
    assert figures["pg_errors"] == 0
    assert figures["pg_toggles_at_trip"] == 1
    columns = bench(grid, levels_b=levels_b, code_b=20)
    columns |= code_columns(grid, 16, "codeb")
    assert measured(tmp_path, columns)["pg_errors"] == 5


def test_error_on_channel_a_only(grid, tmp_path):
    columns = bench(grid)
    columns["pg"] = np.zeros_like(grid)
    columns["hys"] = np.zeros_like(grid)
    figures = measured(tmp_path, columns)
    assert figures["pg_errors"] == 2
    assert figures["pg_checks"] == 13


def test_error_on_channel_b_only(grid, tmp_path):
    columns = bench(grid)
    columns["v(pgb)"] = np.full_like(grid, VDD)
    columns["hysb"] = np.full_like(grid, VDD)
    assert measured(tmp_path, columns)["pg_errors"] == 3


def test_errors_of_both_channels_add(grid, tmp_path):
    columns = bench(grid)
    columns["pg"] = np.zeros_like(grid)
    columns["hys"] = np.zeros_like(grid)
    columns["v(pgb)"] = np.full_like(grid, VDD)
    columns["hysb"] = np.full_like(grid, VDD)
    assert measured(tmp_path, columns)["pg_errors"] == 5


def test_hysteresis_differing_from_flag_is_counted(grid, tmp_path):
    columns = bench(grid)
    columns["hysb"] = VDD - columns["hysb"]
    assert measured(tmp_path, columns)["pg_errors"] == 5
    columns = bench(grid)
    columns["hys"] = VDD - columns["hys"]
    assert measured(tmp_path, columns)["pg_errors"] == 8


def test_channel_b_settles_from_the_later_enable(grid, tmp_path):
    columns = bench(grid)
    late = model_macro(grid, stepped(LEVELS), stepped(LEVELS_B), 1.5 * PERIOD, enable_b_at=4.5 * PERIOD)
    for name in ("enb", "pgb", "hysb"):
        columns[{"enb": "v(enb)", "pgb": "v(pgb)"}.get(name, name)] = late[name]
    figures = measured(tmp_path, columns)
    assert figures["pg_errors"] == 0
    assert figures["pg_checks"] == 12


@pytest.mark.parametrize("extra_a, extra_b, worse", [(1, 0, 3), (0, 1, 3), (1, 1, 3)])
def test_worse_channel_at_trip_is_reported(grid, tmp_path, extra_a, extra_b, worse):
    columns = bench(grid)
    if extra_a:
        columns["pg"] = pulse(grid, columns["pg"], 22.6, 22.7)
    if extra_b:
        columns["v(pgb)"] = pulse(grid, columns["v(pgb)"], 19.6, 19.7)
    assert measured(tmp_path, columns)["pg_toggles_at_trip"] == worse


def test_missing_and_double_ticks_are_counted(grid, tmp_path):
    columns = bench(grid)
    tick = columns["tick"]
    tick[(grid > 10.4 * PERIOD) & (grid < 11 * PERIOD)] = 0.0
    tick[(grid > 20.7 * PERIOD) & (grid < 20.75 * PERIOD)] = 0.0
    assert measured(tmp_path, columns)["conversion_errors"] == 2


def test_flag_edges_are_timed_on_both_channels(grid, tmp_path):
    columns = bench(grid)
    pg, pgb = columns["pg"], columns["v(pgb)"]
    assert len(function_measure.edges(grid, pg, VDD)) == 3
    assert len(function_measure.edges(grid, pgb, VDD)) == 3
    columns["pg"] = np.interp(grid - 100e-9, grid, pg)
    assert measured(tmp_path, columns)["pg_untimed_edges"] == 3
    columns["v(pgb)"] = np.interp(grid - 100e-9, grid, pgb)
    assert measured(tmp_path, columns)["pg_untimed_edges"] == 6
    columns["pg"] = pg
    columns["v(pgb)"] = pgb
    columns["hysb"] = np.interp(grid - 100e-9, grid, pgb)
    assert measured(tmp_path, columns)["pg_untimed_edges"] == 3
    columns["hysb"] = np.interp(grid - 40e-9, grid, pgb)
    assert measured(tmp_path, columns)["pg_untimed_edges"] == 0


def test_flag_edge_before_any_tick_is_counted(grid, tmp_path):
    columns = bench(grid)
    columns["hysb"] = pulse(grid, columns["hysb"], 2.0, 2.2)
    assert measured(tmp_path, columns)["pg_untimed_edges"] == 2


def test_flag_edges_before_the_enables_are_not_judged(grid, tmp_path):
    columns = bench(grid)
    columns["pg"] = pulse(grid, columns["pg"], 0.5, 0.7)
    columns["v(pgb)"] = pulse(grid, columns["v(pgb)"], 0.5, 0.7)
    assert measured(tmp_path, columns)["pg_untimed_edges"] == 0


@pytest.mark.parametrize("name", ["v(en)", "v(enb)"])
def test_enable_falling_fails(grid, tmp_path, name):
    columns = bench(grid)
    columns[name] = pulse(grid, columns[name], 10.0, 10.5)
    with pytest.raises(waves.WaveError):
        measured(tmp_path, columns)


def test_level_without_settled_check_fails(grid, tmp_path):
    with pytest.raises(waves.WaveError):
        measured(tmp_path, bench(grid, levels=[(0, 1.104762)]))


def test_channel_without_level_at_threshold_fails(grid, tmp_path):
    with pytest.raises(waves.WaveError):
        measured(tmp_path, bench(grid, levels_b=[(0, 0.90), (6.25 * PERIOD, 1.00)]))


@pytest.mark.parametrize("name", ["v(enb)", "vinb", "v(pgb)", "hysb", "v(codeb3)", "hys", "tick"])
def test_missing_vector_fails(grid, tmp_path, name):
    columns = bench(grid)
    del columns[name]
    with pytest.raises(waves.WaveError):
        measured(tmp_path, columns)


def test_main_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["function_measure", str(tmp_path / "none.dat")])
    assert function_measure.main() == 1


def test_main_fails_on_garbled_file(monkeypatch):
    monkeypatch.setattr("sys.argv", ["function_measure", str(CASES / "function_garbled.dat")])
    assert function_measure.main() == 1
