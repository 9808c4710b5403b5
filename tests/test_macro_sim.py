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


def test_unset_kit_root_fails_plainly():
    with pytest.raises(macro_sim.KitError, match="PDK_ROOT is not set"):
        macro_sim.kit_folder({})


def test_kit_root_without_the_kit_fails(tmp_path):
    with pytest.raises(macro_sim.KitError, match="no such file"):
        macro_sim.kit_folder({"PDK_ROOT": str(tmp_path)})


def test_kit_root_with_the_kit_is_taken(tmp_path):
    kit = tmp_path / "sky130A"
    for part in ("libs.tech/combined/sky130.lib.spice", "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"):
        (kit / part).parent.mkdir(parents=True, exist_ok=True)
        (kit / part).write_text("* stand-in\n")
    assert macro_sim.kit_folder({"PDK_ROOT": str(tmp_path)}) == kit
    text = macro_sim.deck(kit, "ss", 1.62, -40, 32, [(0.0, 1.0), (1e-5, 1.0)], 1e-5)
    assert f".lib {kit}/libs.tech/combined/sky130.lib.spice ss" in text
    assert ".temp -40" in text


def test_main_without_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr("sys.argv", ["macro_sim", "--record", "unused.md"])
    assert macro_sim.main() == 1
