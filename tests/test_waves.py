"""Waveform reading and edges"""

import math

import numpy as np
import pytest

import waves
from conftest import write


def test_crossings_interpolate_each_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waves.crossings(time, values, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(time, values, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_refuse_unknown_edge():
    with pytest.raises(ValueError):
        waves.crossings(np.arange(3.0), np.arange(3.0), 1.0, "up")


def test_logic_levels_and_band():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.1, 0.9, 1.7])
    assert waves.logic_at(time, values, 0.0, 1.8) == 0
    assert waves.logic_at(time, values, 1.0, 1.8) is None
    assert waves.logic_at(time, values, 2.0, 1.8) == 1


def test_value_outside_record_fails():
    with pytest.raises(waves.WaveError):
        waves.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_window_max_sees_inside_and_ends():
    time = np.arange(6.0)
    values = np.array([0.0, 0.2, 0.9, 0.1, 0.0, 0.5])
    assert waves.window_max(time, values, 0.5, 3.5) == pytest.approx(0.9)
    assert waves.window_max(time, values, 3.0, 4.5) == pytest.approx(0.25)


def test_count_and_first_after():
    times = np.array([1.0, 2.0, 3.0])
    assert waves.count_between(times, 1.0, 3.0) == 2
    assert waves.first_after(times, 1.5) == 2.0
    assert math.isnan(waves.first_after(times, 3.0))


def test_read_round_trip(tmp_path):
    path = write(tmp_path / "a.dat", {"time": np.array([0.0, 1e-6, 2e-6]), "v(pg)": np.array([0.0, 0.9, 1.8])})
    data = waves.read(path)
    assert waves.signal(data, "pg") == pytest.approx([0.0, 0.9, 1.8])
    with pytest.raises(waves.WaveError):
        waves.signal(data, "hys")


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-6 x\n",
    "time v(a)\n0 1\n1e-6\n",
    "v(a) time\n0 1\n1 2\n",
    "time v(a)\n1e-6 1\n0 2\n",
])
def test_read_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read(path)


def test_read_refuses_missing_file(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "none.dat")


def test_untimed_edges_known_answer():
    ticks = np.array([2.0, 3.0])
    assert waves.untimed_edges(np.array([2.05, 3.05]), ticks, 0.1) == 0
    assert waves.untimed_edges(np.array([1.0, 2.05, 3.5]), ticks, 0.1) == 2
    assert waves.untimed_edges(np.array([3.15]), ticks, 0.1) == 1
    assert waves.untimed_edges(np.array([]), ticks, 0.1) == 0
