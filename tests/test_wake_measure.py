"""Wake bench measurement"""

import math

import numpy as np
import pytest

import wake_measure
import waves
from conftest import FLAG_DELAY, PERIOD, VDD, model_macro, write


def bench(grid, cases, code=32, **options):
    """Columns of the wake bench, one (EN time, rail volts) a case."""
    columns = {"time": grid, "v(vdd)": np.full_like(grid, VDD), "v(vref)": np.full_like(grid, 0.6)}
    for bit in range(6):
        columns[f"v(code{bit})"] = np.full_like(grid, VDD * ((code >> bit) & 1))
    for case, (enable_at, volts) in enumerate(cases, start=1):
        clock, tick, pg = model_macro(grid, lambda when, volts=volts: volts, enable_at, code=code, **options)
        columns["v(clk)"] = clock
        columns[f"v(en{case})"] = np.where(grid > enable_at, VDD, 0.0)
        columns[f"vin{case}"] = np.full_like(grid, volts)
        columns[f"tick{case}"] = tick
        columns[f"pg{case}"] = pg
        columns[f"hys{case}"] = pg.copy()
    return columns


def test_rail_above_is_valid_after_three_decisions(grid, tmp_path):
    results = wake_measure.measure(waves.read(write(tmp_path / "w.dat", bench(grid, [(3.5 * PERIOD, 1.2)]))))
    valid, pg_low, untimed = results[0]
    # EN in the low half: edges 4 and 5 synchronise, decisions follow edges 5, 6 and 7.
    assert valid == pytest.approx(7.5 + (100e-9 + FLAG_DELAY) / PERIOD - 3.5, abs=0.002)
    assert pg_low == pytest.approx(0.0)
    assert untimed == 0


def test_rail_below_is_valid_at_third_decision(grid, tmp_path):
    results = wake_measure.measure(waves.read(write(tmp_path / "w.dat", bench(grid, [(3.5 * PERIOD, 1.0)]))))
    valid, pg_low, untimed = results[0]
    assert valid == pytest.approx(4.0 + 100e-9 / PERIOD, abs=0.002)
    assert pg_low == pytest.approx(0.0)


def test_cases_keep_their_order(grid, tmp_path):
    early, late = (3.5 * PERIOD, 1.2), (3.9 * PERIOD, 1.2)
    results = wake_measure.measure(waves.read(write(tmp_path / "w.dat", bench(grid, [early, late]))))
    assert results[0][0] == pytest.approx(4.0, abs=0.02)
    assert results[1][0] == pytest.approx(3.6, abs=0.02)
    results = wake_measure.measure(waves.read(write(tmp_path / "w.dat", bench(grid, [late, early]))))
    assert results[0][0] == pytest.approx(3.6, abs=0.02)
    assert results[1][0] == pytest.approx(4.0, abs=0.02)


def test_early_flag_is_no_valid_wake(grid, tmp_path):
    columns = bench(grid, [(3.5 * PERIOD, 1.2)], bad_vote=True)
    valid, pg_low, _ = wake_measure.measure(waves.read(write(tmp_path / "w.dat", columns)))[0]
    assert math.isnan(valid)
    assert pg_low == pytest.approx(VDD)


def test_flag_rising_on_a_low_rail_is_caught(grid, tmp_path):
    columns = bench(grid, [(3.5 * PERIOD, 1.0)])
    columns["pg1"] = np.where(grid > 20 * PERIOD, VDD, 0.0)
    valid, pg_low, _ = wake_measure.measure(waves.read(write(tmp_path / "w.dat", columns)))[0]
    assert math.isnan(valid)
    assert pg_low == pytest.approx(VDD)


def test_rail_at_threshold_fails(grid, tmp_path):
    with pytest.raises(waves.WaveError):
        wake_measure.measure(waves.read(write(tmp_path / "w.dat", bench(grid, [(3.5 * PERIOD, 1.1)]))))


def test_bench_without_cases_fails(grid, tmp_path):
    columns = bench(grid, [(3.5 * PERIOD, 1.2)])
    for name in ("v(en1)", "vin1", "tick1", "pg1", "hys1"):
        del columns[name]
    with pytest.raises(waves.WaveError):
        wake_measure.measure(waves.read(write(tmp_path / "w.dat", columns)))


def test_flag_during_supply_ramp_is_not_judged(grid, tmp_path):
    columns = bench(grid, [(3.5 * PERIOD, 1.0)])
    ramp = np.minimum(grid / 10e-6, 1.0) * VDD
    columns["v(vdd)"] = ramp
    columns["pg1"] = np.where(grid < 5e-6, 0.5 * ramp, 0.0)
    valid, pg_low, _ = wake_measure.measure(waves.read(write(tmp_path / "w.dat", columns)))[0]
    assert pg_low == pytest.approx(0.0, abs=1e-6)
    columns["pg1"] = np.where((grid > 9.6e-6) & (grid < 12e-6), 0.4, 0.0)
    valid, pg_low, _ = wake_measure.measure(waves.read(write(tmp_path / "w.dat", columns)))[0]
    assert pg_low == pytest.approx(0.4)


def test_enable_before_supply_fails(grid, tmp_path):
    columns = bench(grid, [(3.5 * PERIOD, 1.0)])
    columns["v(vdd)"] = grid / grid[-1] * VDD
    with pytest.raises(waves.WaveError):
        wake_measure.measure(waves.read(write(tmp_path / "w.dat", columns)))


def test_late_flag_edges_are_counted_per_case(grid, tmp_path):
    columns = bench(grid, [(3.5 * PERIOD, 1.2), (3.5 * PERIOD, 1.2)])
    rise = waves.crossings(grid, columns["pg2"], VDD / 2, "rise")[0]
    columns["pg2"] = np.where(grid > rise + 100e-9, VDD, 0.0)
    results = wake_measure.measure(waves.read(write(tmp_path / "w.dat", columns)))
    assert [untimed for _, _, untimed in results] == [0, 1]
    columns["hys1"] = np.where(grid > 5 * PERIOD, VDD, 0.0)
    results = wake_measure.measure(waves.read(write(tmp_path / "w.dat", columns)))
    assert [untimed for _, _, untimed in results] == [1, 1]


def test_missing_hysteresis_vector_fails(grid, tmp_path):
    columns = bench(grid, [(3.5 * PERIOD, 1.2)])
    del columns["hys1"]
    with pytest.raises(waves.WaveError):
        wake_measure.measure(waves.read(write(tmp_path / "w.dat", columns)))
