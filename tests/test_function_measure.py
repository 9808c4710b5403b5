"""Function bench measurement"""

import numpy as np
import pytest

import function_measure
import waves
from conftest import PERIOD, VDD, model_macro, write


def bench(grid, levels, code=32, **options):
    """Columns of the function bench for a rail held at each (start, volts) level."""
    def vin(when):
        return [volts for start, volts in levels if start <= when][-1]

    rail = np.array([vin(when) for when in grid])
    clock, tick, pg = model_macro(grid, vin, 1.5 * PERIOD, code=code, **options)
    columns = {"time": grid, "v(vdd)": np.full_like(grid, VDD), "v(vref)": np.full_like(grid, 0.6),
               "v(clk)": clock, "v(en)": np.where(grid > 1.5 * PERIOD, VDD, 0.0), "vin": rail,
               "tick": tick, "pg": pg, "hys": pg.copy()}
    for bit in range(6):
        columns[f"v(code{bit})"] = np.full_like(grid, VDD * ((code >> bit) & 1))
    return columns


LEVELS = [(0, 1.05), (9.25 * PERIOD, 1.16), (15.25 * PERIOD, 1.05), (21.25 * PERIOD, 1.104762)]


def test_thresholds_of_code_32():
    rising, release = function_measure.thresholds(32, 0.6)
    assert rising == pytest.approx(1.104762, abs=1e-6)
    assert release == pytest.approx(1.085714, abs=1e-6)


def test_decode_takes_bit_zero_first():
    assert function_measure.decode([0, 0, 0, 0, 0, 1]) == 32
    assert function_measure.decode([1, 0, 0, 0, 0, 0]) == 1


def test_good_macro_has_no_errors(grid, tmp_path):
    figures = function_measure.measure(waves.read(write(tmp_path / "f.dat", bench(grid, LEVELS))))
    assert figures["pg_errors"] == 0
    assert figures["pg_checks"] >= 6
    assert figures["conversion_errors"] == 0
    assert figures["pg_toggles_at_trip"] <= 1


def test_flag_stuck_low_is_counted(grid, tmp_path):
    columns = bench(grid, LEVELS)
    columns["pg"] = np.zeros_like(grid)
    columns["hys"] = np.zeros_like(grid)
    figures = function_measure.measure(waves.read(write(tmp_path / "f.dat", columns)))
    high = [edge for edge in np.arange(1, 30) * PERIOD if (9.25 + 4.5) * PERIOD <= edge < 15.25 * PERIOD]
    assert figures["pg_errors"] == len(high)


def test_hysteresis_differing_from_flag_is_counted(grid, tmp_path):
    columns = bench(grid, LEVELS)
    columns["hys"] = VDD - columns["hys"]
    figures = function_measure.measure(waves.read(write(tmp_path / "f.dat", columns)))
    assert figures["pg_errors"] == figures["pg_checks"]


def test_missing_and_double_ticks_are_counted(grid, tmp_path):
    columns = bench(grid, LEVELS)
    tick = columns["tick"]
    missing = (grid > 10.4 * PERIOD) & (grid < 11 * PERIOD)
    tick[missing] = 0.0
    double = (grid > 20.7 * PERIOD) & (grid < 20.75 * PERIOD)
    tick[double] = 0.0
    figures = function_measure.measure(waves.read(write(tmp_path / "f.dat", columns)))
    assert figures["conversion_errors"] == 2


def test_level_without_settled_check_fails(grid, tmp_path):
    columns = bench(grid, [(0, 1.104762)])
    with pytest.raises(waves.WaveError):
        function_measure.measure(waves.read(write(tmp_path / "f.dat", columns)))


def test_missing_vector_fails(grid, tmp_path):
    columns = bench(grid, LEVELS)
    del columns["hys"]
    with pytest.raises(waves.WaveError):
        function_measure.measure(waves.read(write(tmp_path / "f.dat", columns)))


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["function_measure", str(tmp_path / "none.dat")])
    assert function_measure.main() == 1


def test_flag_edges_follow_tick(grid, tmp_path):
    figures = function_measure.measure(waves.read(write(tmp_path / "f.dat", bench(grid, LEVELS))))
    assert figures["pg_untimed_edges"] == 0


def test_flag_edge_150_ns_after_tick_is_counted(grid, tmp_path):
    columns = bench(grid, LEVELS)
    pg = columns["pg"]
    edges = len(function_measure.edges(grid, pg, VDD))
    assert edges == 3
    columns["pg"] = np.interp(grid - 100e-9, grid, pg)
    figures = function_measure.measure(waves.read(write(tmp_path / "f.dat", columns)))
    assert figures["pg_untimed_edges"] == edges
    columns["pg"] = pg
    columns["hys"] = np.interp(grid - 100e-9, grid, pg)
    figures = function_measure.measure(waves.read(write(tmp_path / "f.dat", columns)))
    assert figures["pg_untimed_edges"] == edges
    columns["hys"] = np.interp(grid - 40e-9, grid, pg)
    figures = function_measure.measure(waves.read(write(tmp_path / "f.dat", columns)))
    assert figures["pg_untimed_edges"] == 0


def test_flag_edge_before_any_tick_is_counted(grid, tmp_path):
    columns = bench(grid, LEVELS)
    early = (grid > 2.0 * PERIOD) & (grid < 2.2 * PERIOD)
    columns["hys"] = np.where(early, VDD, columns["hys"])
    figures = function_measure.measure(waves.read(write(tmp_path / "f.dat", columns)))
    assert figures["pg_untimed_edges"] == 2


def test_flag_edges_before_enable_are_not_judged(grid, tmp_path):
    columns = bench(grid, LEVELS)
    glitch = (grid > 0.5 * PERIOD) & (grid < 0.7 * PERIOD)
    columns["pg"] = np.where(glitch, VDD, columns["pg"])
    figures = function_measure.measure(waves.read(write(tmp_path / "f.dat", columns)))
    assert figures["pg_untimed_edges"] == 0


def test_main_fails_on_garbled_file(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(pg) v(en)\n0 0 0\n1e-6 1.8 oops\n2e-6 1.8 1.8\n")
    monkeypatch.setattr("sys.argv", ["function_measure", str(garbled)])
    assert function_measure.main() == 1
