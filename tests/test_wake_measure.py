"""Wake bench measurement"""

import math
from pathlib import Path

import numpy as np
import pytest

import wake_measure
import waves
from conftest import FLAG_DELAY, GATE_DELAY, PERIOD, VDD, code_columns, model_macro, write

CASES = Path(__file__).resolve().parent / "cases"
# The third decision's TICK rises this long after its clock period's middle.
TICK_DELAY = 100e-9


@pytest.fixture
def grid():
    """Time points 640 a clock period over 20 periods, offset so that no clock edge falls on one."""
    step = PERIOD / 640
    return np.arange(20 * 640) * step + step / 4


def case(grid, volts=1.2, volts_b=1.0, enable_at=3.5, enable_b_at=None, enable_b_off=None, **options):
    """Columns of one wake case, times in clock periods; the supply ramps over the first 10 us."""
    def at(periods):
        return None if periods is None else periods * PERIOD

    macro = model_macro(grid, lambda when: volts, lambda when: volts_b, enable_at * PERIOD, at(enable_b_at),
                        at(enable_b_off), **options)
    columns = {"time": grid, "v(vdd)": np.minimum(grid / 10e-6, 1.0) * VDD, "v(vref)": np.full_like(grid, 0.6),
               "v(clk)": macro["clk"], "v(en)": macro["en"], "enb": macro["enb"], "vin": np.full_like(grid, volts),
               "v(vinb)": np.full_like(grid, volts_b), "v(pg)": macro["pg"], "pgb": macro["pgb"],
               "hys": macro["hys"], "v(hysb)": macro["hysb"], "tick": macro["tick"]}
    code, code_b = options.get("code", 32), options.get("code_b", 16)
    return columns | code_columns(grid, code, "code") | code_columns(grid, code_b, "codeb")


def folder_of(tmp_path, *cases):
    """Folder holding one file a case, wake1.dat, wake2.dat and so on."""
    for number, columns in enumerate(cases, start=1):
        write(tmp_path / f"wake{number}.dat", columns)
    return tmp_path


def one(tmp_path, columns):
    return wake_measure.measure(folder_of(tmp_path, columns))[0]


def pulse(grid, values, start, stop):
    """Values with their level inverted from start to stop, in periods."""
    inside = (grid > start * PERIOD) & (grid < stop * PERIOD)
    return np.where(inside, VDD - values, values)


def test_both_rails_above_with_both_enables_together(grid, tmp_path):
    # EN in the low half: edges 4 and 5 synchronise, decisions follow edges 5, 6 and 7.
    figures = one(tmp_path, case(grid))
    expected = 7.5 + (TICK_DELAY + FLAG_DELAY) / PERIOD - 3.5
    assert figures["valid_cycles"] == pytest.approx((expected, expected), abs=0.002)
    assert figures["pgb_valid_cycles"] == pytest.approx(expected, abs=0.002)
    assert figures["pg_low_max_v"] == pytest.approx(0.0)
    assert figures["pgb_low_max_v"] == pytest.approx(0.0)
    assert figures["pg_untimed_edges"] == 0
    assert figures["pg_enb_edges"] == 0


def test_channel_b_counts_from_enb_rising_later(grid, tmp_path):
    # ENB in the high half of cycle 10: edges 11 and 12 synchronise, decisions follow edges 12, 13 and 14.
    figures = one(tmp_path, case(grid, enable_b_at=10.2))
    assert figures["valid_cycles"][0] == pytest.approx(4.0 + (TICK_DELAY + FLAG_DELAY) / PERIOD, abs=0.002)
    assert figures["pgb_valid_cycles"] == pytest.approx(14.5 + (TICK_DELAY + FLAG_DELAY) / PERIOD - 10.2, abs=0.002)
    assert figures["valid_cycles"][1] == figures["pgb_valid_cycles"]
    assert figures["pg_low_max_v"] == pytest.approx(0.0)
    assert figures["pg_untimed_edges"] == 0
    assert figures["pg_enb_edges"] == 0


def test_rails_below_are_valid_at_third_decision(grid, tmp_path):
    figures = one(tmp_path, case(grid, volts=1.0, volts_b=0.9, enable_b_at=10.2))
    assert figures["valid_cycles"] == pytest.approx((4.0 + TICK_DELAY / PERIOD, 4.3 + TICK_DELAY / PERIOD),
                                                    abs=0.002)
    assert figures["pg_low_max_v"] == pytest.approx(0.0)


def test_channel_b_counts_from_the_later_enable_when_enb_leads(grid, tmp_path):
    figures = one(tmp_path, case(grid, enable_at=3.5, enable_b_at=2.2))
    assert figures["pgb_valid_cycles"] == pytest.approx(4.0 + (TICK_DELAY + FLAG_DELAY) / PERIOD, abs=0.002)


def test_pgb_on_stale_decisions_is_caught(grid, tmp_path):
    # Two TICKs pass with ENB high before RUNB rises, and the stale DECB of 1 counts at both.
    figures = one(tmp_path, case(grid, enable_b_at=10.1, stale_b=True))
    assert math.isnan(figures["valid_cycles"][1])
    assert math.isnan(figures["pgb_valid_cycles"])
    assert figures["pgb_low_max_v"] == pytest.approx(VDD)
    assert figures["pg_low_max_v"] == pytest.approx(VDD)
    assert figures["valid_cycles"][0] == pytest.approx(4.0 + (TICK_DELAY + FLAG_DELAY) / PERIOD, abs=0.002)


def test_stale_decisions_do_not_matter_when_enb_rises_with_en(grid, tmp_path):
    figures = one(tmp_path, case(grid, stale_b=True))
    assert figures["pgb_low_max_v"] == pytest.approx(0.0)


def test_early_flag_on_channel_a_only(grid, tmp_path):
    figures = one(tmp_path, case(grid, votes=2))
    assert math.isnan(figures["valid_cycles"][0])
    assert not math.isnan(figures["valid_cycles"][1])
    assert figures["pg_low_max_v"] == pytest.approx(VDD)
    assert figures["pgb_low_max_v"] == pytest.approx(0.0)
    assert math.isnan(figures["pg_enb_edges"])


def test_early_flag_on_channel_b_only(grid, tmp_path):
    figures = one(tmp_path, case(grid, votes_b=2))
    assert not math.isnan(figures["valid_cycles"][0])
    assert math.isnan(figures["valid_cycles"][1])
    assert figures["pg_low_max_v"] == pytest.approx(VDD)
    assert figures["pgb_low_max_v"] == pytest.approx(VDD)


def test_flag_rising_on_a_low_rail_is_caught(grid, tmp_path):
    columns = case(grid, volts_b=0.9)
    columns["pgb"] = np.where(grid > 15 * PERIOD, VDD, 0.0)
    figures = one(tmp_path, columns)
    assert math.isnan(figures["pgb_valid_cycles"])
    assert figures["pgb_low_max_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("low_a, low_b", [(0.4, 0.6), (0.6, 0.4)])
def test_worse_low_level_is_reported(grid, tmp_path, low_a, low_b):
    columns = case(grid, enable_b_at=10.2)
    columns["v(pg)"] = np.where((grid > 2 * PERIOD) & (grid < 2.1 * PERIOD), low_a, columns["v(pg)"])
    columns["pgb"] = np.where((grid > 9 * PERIOD) & (grid < 9.1 * PERIOD), low_b, columns["pgb"])
    figures = one(tmp_path, columns)
    assert figures["pg_low_max_v"] == pytest.approx(0.6)
    assert figures["pgb_low_max_v"] == pytest.approx(low_b)


def test_synchroniser_takes_the_second_edge_after_the_enable():
    edges = np.array([1e-6, 2e-6, 3e-6, 4e-6])
    assert wake_measure.synchroniser_edge(edges, 1.5e-6) == 3e-6
    assert wake_measure.synchroniser_edge(edges, 2e-6 + 5e-9) == 3e-6
    assert wake_measure.synchroniser_edge(edges, 2e-6 + 20e-9) == 4e-6
    with pytest.raises(waves.WaveError):
        wake_measure.synchroniser_edge(edges, 3.5e-6)


def test_worst_is_nan_in_either_order():
    assert math.isnan(wake_measure.worst(math.nan, 0.1))
    assert math.isnan(wake_measure.worst(0.1, math.nan))
    assert wake_measure.worst(0.1, 0.2) == wake_measure.worst(0.2, 0.1) == 0.2


def test_enb_falling_clears_pgb_at_once(grid, tmp_path):
    figures = one(tmp_path, case(grid, enable_b_off=12.2))
    assert figures["pgb_low_max_v"] == pytest.approx(0.0)
    assert figures["pg_untimed_edges"] == 0
    assert figures["pg_enb_edges"] == 0


def test_pgb_high_while_enb_is_low_is_caught(grid, tmp_path):
    columns = case(grid, enable_b_off=12.2)
    columns["pgb"] = case(grid)["pgb"]
    figures = one(tmp_path, columns)
    assert figures["pgb_low_max_v"] == pytest.approx(VDD)
    assert figures["pg_low_max_v"] == pytest.approx(VDD)


def test_pgb_high_before_enb_rises_is_caught(grid, tmp_path):
    columns = case(grid, enable_b_at=10.2)
    columns["pgb"] = case(grid)["pgb"]
    figures = one(tmp_path, columns)
    assert figures["pgb_low_max_v"] == pytest.approx(VDD)
    assert math.isnan(figures["pgb_valid_cycles"])


def test_pgb_falling_late_after_enb_is_caught(grid, tmp_path):
    columns = case(grid, enable_b_off=12.2)
    late = 12.2 * PERIOD + 300e-9
    columns["pgb"] = np.where(grid >= late, 0.0, case(grid)["pgb"])
    figures = one(tmp_path, columns)
    assert figures["pgb_low_max_v"] == pytest.approx(VDD)
    assert figures["pg_untimed_edges"] == 1


def test_flag_falls_exempt_only_after_a_release(grid, tmp_path):
    columns = case(grid, enable_b_off=12.2)
    fall = 12.2 * PERIOD + GATE_DELAY
    columns["v(pg)"] = np.where(grid >= fall, 0.0, columns["v(pg)"])
    figures = one(tmp_path, columns)
    assert figures["pg_untimed_edges"] == 1
    assert figures["pg_enb_edges"] == 1


def test_enable_falling_releases_every_flag(grid, tmp_path):
    columns = case(grid)
    fall = 15.2 * PERIOD
    columns["v(en)"] = np.where(grid > fall, 0.0, columns["v(en)"])
    for name in ("v(pg)", "hys", "pgb", "v(hysb)"):
        columns[name] = np.where(grid >= fall + GATE_DELAY, 0.0, columns[name])
    figures = one(tmp_path, columns)
    assert figures["pg_untimed_edges"] == 0
    assert figures["pg_low_max_v"] == pytest.approx(0.0)
    columns["pgb"] = np.where((grid > fall) & (grid < fall + 1e-6), VDD, columns["pgb"])
    figures = one(tmp_path, columns)
    assert figures["pg_untimed_edges"] == 1
    assert figures["pgb_low_max_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("start, counted", [(9.5, 2), (8.9, 0)])
def test_pg_disturbed_by_enb_rising(grid, tmp_path, start, counted):
    columns = case(grid, enable_b_at=10.2)
    columns["v(pg)"] = pulse(grid, columns["v(pg)"], start, start + 0.05)
    assert one(tmp_path, columns)["pg_enb_edges"] == counted


def test_pg_disturbed_by_enb_falling(grid, tmp_path):
    columns = case(grid, enable_b_off=12.2)
    columns["v(pg)"] = pulse(grid, columns["v(pg)"], 12.6, 12.65)
    figures = one(tmp_path, columns)
    assert figures["pg_enb_edges"] == 2
    assert figures["pg_untimed_edges"] == 2


def test_pg_edges_without_an_enb_edge_are_not_blamed_on_enb(grid, tmp_path):
    columns = case(grid)
    columns["v(pg)"] = pulse(grid, columns["v(pg)"], 12.6, 12.65)
    figures = one(tmp_path, columns)
    assert figures["pg_enb_edges"] == 0
    assert figures["pg_untimed_edges"] == 2


@pytest.mark.parametrize("name, late", [("v(pg)", 1), ("hys", 1), ("pgb", 1), ("v(hysb)", 1)])
def test_each_flag_is_timed(grid, tmp_path, name, late):
    columns = case(grid)
    columns[name] = np.interp(grid - 100e-9, grid, columns[name])
    assert one(tmp_path, columns)["pg_untimed_edges"] == late
    columns[name] = np.interp(grid - 40e-9, grid, case(grid)[name])
    assert one(tmp_path, columns)["pg_untimed_edges"] == 0


def test_cases_keep_their_order(grid, tmp_path):
    early, late = case(grid, enable_at=3.5), case(grid, enable_at=3.9, volts_b=0.9, enable_b_at=6.5)
    results = wake_measure.measure(folder_of(tmp_path, early, late))
    assert [figures["valid_cycles"][0] for figures in results] == pytest.approx([4.0, 3.6], abs=0.02)
    assert [figures["pgb_valid_cycles"] for figures in results] == pytest.approx([4.0, 4.0], abs=0.02)
    results = wake_measure.measure(folder_of(tmp_path, late, early))
    assert [figures["valid_cycles"][0] for figures in results] == pytest.approx([3.6, 4.0], abs=0.02)


def test_main_prints_every_figure_of_every_case(grid, tmp_path, monkeypatch, capsys):
    folder_of(tmp_path, case(grid), case(grid, volts=1.0, volts_b=0.9, enable_b_at=10.2, enable_b_off=16.2))
    monkeypatch.setattr("sys.argv", ["wake_measure", str(tmp_path)])
    assert wake_measure.main() == 0
    figures = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    names = ["valid_cycles", "valid_cycles", "pgb_valid_cycles", "pg_low_max_v", "pgb_low_max_v", "pg_untimed_edges",
             "pg_enb_edges"]
    assert [name for name, _ in figures] == names + names
    rise, decided = (TICK_DELAY + FLAG_DELAY) / PERIOD, TICK_DELAY / PERIOD
    values = [4 + rise, 4 + rise, 4 + rise, 0, 0, 0, 0, 4 + decided, 4.3 + decided, 4.3 + decided, 0, 0, 0, 0]
    assert [float(value) for _, value in figures] == pytest.approx(values, abs=0.001)
    assert [value for name, value in figures if name.endswith("edges")] == ["0"] * 4


def test_main_reads_signoff_dir(grid, tmp_path, monkeypatch, capsys):
    folder_of(tmp_path, case(grid))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["wake_measure"])
    assert wake_measure.main() == 0
    assert "pgb_valid_cycles = 4.00" in capsys.readouterr().out


@pytest.mark.parametrize("names", [[], ["wake2.dat"], ["wake1.dat", "wake3.dat"], ["wake1.dat", "wake01.dat"],
                                   ["wake0.dat", "wake1.dat"]])
def test_case_files_missing_or_misnumbered_fail(grid, tmp_path, monkeypatch, names):
    columns = case(grid)
    for name in names:
        write(tmp_path / name, columns)
    with pytest.raises(waves.WaveError):
        wake_measure.measure(tmp_path)
    monkeypatch.setattr("sys.argv", ["wake_measure", str(tmp_path)])
    assert wake_measure.main() == 1


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["wake_measure", str(tmp_path / "none")])
    assert wake_measure.main() == 1


def test_other_files_are_ignored(grid, tmp_path):
    folder_of(tmp_path, case(grid))
    (tmp_path / "wake.log").write_text("ngspice output\n")
    assert len(wake_measure.measure(tmp_path)) == 1


def test_garbled_case_file_fails(grid, tmp_path, monkeypatch):
    folder_of(tmp_path, case(grid))
    (tmp_path / "wake2.dat").write_text((CASES / "wake_garbled.dat").read_text())
    with pytest.raises(waves.WaveError):
        wake_measure.measure(tmp_path)
    monkeypatch.setattr("sys.argv", ["wake_measure", str(tmp_path)])
    assert wake_measure.main() == 1


@pytest.mark.parametrize("name", ["enb", "v(vinb)", "pgb", "v(hysb)", "v(codeb5)", "tick", "v(vdd)"])
def test_missing_vector_fails(grid, tmp_path, name):
    columns = case(grid)
    del columns[name]
    with pytest.raises(waves.WaveError):
        one(tmp_path, columns)


def test_enable_rising_twice_fails(grid, tmp_path):
    columns = case(grid)
    columns["v(en)"] = pulse(grid, columns["v(en)"], 10.0, 10.5)
    with pytest.raises(waves.WaveError):
        one(tmp_path, columns)


def test_enb_rising_twice_or_never_fails(grid, tmp_path):
    columns = case(grid, enable_b_off=12.2)
    columns["enb"] = np.where(grid > 14.2 * PERIOD, VDD, columns["enb"])
    with pytest.raises(waves.WaveError):
        one(tmp_path, columns)
    columns["enb"] = np.zeros_like(grid)
    with pytest.raises(waves.WaveError):
        one(tmp_path, columns)


def test_enb_falling_before_third_decision_fails(grid, tmp_path):
    with pytest.raises(waves.WaveError):
        one(tmp_path, case(grid, enable_b_at=10.2, enable_b_off=12.2))


@pytest.mark.parametrize("volts, volts_b", [(1.1, 1.0), (1.2, 0.95), (1.2, 0.93)])
def test_rail_near_a_threshold_fails(grid, tmp_path, volts, volts_b):
    with pytest.raises(waves.WaveError):
        one(tmp_path, case(grid, volts=volts, volts_b=volts_b))


def test_flag_during_supply_ramp_is_not_judged(grid, tmp_path):
    columns = case(grid, volts_b=0.9)
    ramp = columns["v(vdd)"]
    columns["pgb"] = np.where(grid < 5e-6, 0.5 * ramp, 0.0)
    assert one(tmp_path, columns)["pgb_low_max_v"] == pytest.approx(0.0, abs=1e-6)
    columns["pgb"] = np.where((grid > 9.6e-6) & (grid < 12e-6), 0.4, 0.0)
    assert one(tmp_path, columns)["pgb_low_max_v"] == pytest.approx(0.4)


def test_supply_that_never_ramps_fails(grid, tmp_path):
    columns = case(grid)
    columns["v(vdd)"] = np.full_like(grid, VDD)
    with pytest.raises(waves.WaveError):
        one(tmp_path, columns)
    columns["v(vdd)"] = np.zeros_like(grid)
    with pytest.raises(waves.WaveError):
        one(tmp_path, columns)


def test_enable_before_supply_fails(grid, tmp_path):
    columns = case(grid)
    columns["v(vdd)"] = grid / grid[-1] * VDD
    with pytest.raises(waves.WaveError):
        one(tmp_path, columns)
