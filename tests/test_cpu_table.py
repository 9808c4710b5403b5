"""Bench run times"""

import os

import pytest

import cpu_table


def stamp(folder, bench, point, start, stop, log="run.log"):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / f"{log}.cmd").write_text("ngspice\n")
    (run / log).write_text("done\n")
    os.utime(run / f"{log}.cmd", (start, start))
    os.utime(run / log, (stop, stop))


def test_times_come_from_the_stamps(tmp_path):
    stamp(tmp_path, "trip", "tt", 1000, 1120)
    stamp(tmp_path, "trip", "ss_cold", 1000, 1060)
    stamp(tmp_path, "wake", "tt", 1000, 1600)
    times = cpu_table.run_times(tmp_path)
    assert sorted(times["trip"]) == [("ss_cold", 60), ("tt", 120)]
    text = cpu_table.table(times)
    assert "| trip | 2 | 60 to 120 | 3.0 |" in text
    assert "| wake | 1 | 600 to 600 | 10.0 |" in text
    assert "| all | 3 | | 13.0 |" in text


def test_command_benches_count_too(tmp_path):
    stamp(tmp_path, "model", "tt", 1000, 1090, log="command.log")
    stamp(tmp_path, "trip", "tt", 1000, 1030)
    times = cpu_table.run_times(tmp_path)
    assert times == {"model": [("tt", 90)], "trip": [("tt", 30)]}
    (tmp_path / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        cpu_table.run_times(tmp_path)


def test_empty_and_unfinished_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_table.run_times(tmp_path)
    stamp(tmp_path, "trip", "tt", 1000, 1120)
    (tmp_path / "spec" / "trip" / "tt" / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        cpu_table.run_times(tmp_path)
