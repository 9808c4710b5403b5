"""Clock period of the benches"""

import pytest

import bench_clock


def test_period_of_the_bench_sources():
    assert bench_clock.period() == pytest.approx(1 / 32768, rel=1e-5)


def test_period_with_its_scale(tmp_path):
    sources = tmp_path / "sources.sp"
    sources.write_text("* sources\n.param vref=0.6 period=2.5n edge=3n\n")
    assert bench_clock.period(sources) == pytest.approx(2.5e-9)


def test_missing_or_doubled_period_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_clock.period(tmp_path / "none.sp")
    sources = tmp_path / "sources.sp"
    sources.write_text(".param period=1u\n.param period=2u\n")
    with pytest.raises(ValueError):
        bench_clock.period(sources)
    sources.write_text(".param vref=0.6\n")
    with pytest.raises(ValueError):
        bench_clock.period(sources)
