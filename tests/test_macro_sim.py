"""Threshold sweep helpers"""

import numpy as np
import pytest

import macro_sim


def test_staircase_climbs_then_falls_across_each_threshold():
    points, stop = macro_sim.staircase(1.1048, 1.0857, 0.002, 5, 4)
    levels = [volts for _, volts in points[::2]]
    assert levels[0] == pytest.approx(1.0357)
    assert levels[1:6] == pytest.approx([1.1008, 1.1028, 1.1048, 1.1068, 1.1088])
    assert levels[6] == pytest.approx(1.1548)
    assert levels[7:] == pytest.approx([1.0897, 1.0877, 1.0857, 1.0837, 1.0817])
    times = [moment for moment, _ in points]
    assert times == sorted(times)
    assert stop == pytest.approx((8 + 11 * 4) * macro_sim.PERIOD)


def test_found_thresholds_read_the_rail_at_each_edge():
    time = np.linspace(0, 10, 1001)
    rail = np.where(time < 5, 1.0 + 0.01 * time, 1.05 - 0.01 * (time - 5))
    pg = np.where((time > 3) & (time < 8), 1.8, 0.0)
    rises, falls = macro_sim.found_thresholds(time, rail, pg, 1.8)
    assert rises == pytest.approx([1.03], abs=1e-3)
    assert falls == pytest.approx([1.02], abs=1e-3)
