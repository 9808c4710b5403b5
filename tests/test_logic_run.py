"""Logic bench runner"""

import shutil
from pathlib import Path

import pytest

import logic_run
from logic_run import RunError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def case(name):
    return (CASES / name).read_text()


def project_copy(folder, bench_text):
    """Model and controller beside one bench of the test's own."""
    for source in logic_run.SOURCES:
        (folder / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, folder / source)
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "benches" / "tiny.sv").write_text(bench_text)
    return "benches/tiny.sv"


def test_known_outputs_give_their_figures():
    assert logic_run.figure(case("logic_bench_failing.log"), "failures") == 2
    assert logic_run.figure(case("logic_reset_clean.log"), "unknown_outputs") == 0


def test_a_missing_figure_fails():
    with pytest.raises(RunError, match="no 'failures = N'"):
        logic_run.figure(case("logic_bench_stopped.log"), "failures")
    with pytest.raises(RunError, match="no 'unknown_outputs = N'"):
        logic_run.figure(case("logic_bench_failing.log"), "unknown_outputs")


def test_a_doubled_figure_fails():
    with pytest.raises(RunError, match="printed 2 times"):
        logic_run.figure(case("logic_bench_doubled.log"), "failures")


def test_a_run_without_finish_fails():
    with pytest.raises(RunError, match="did not reach"):
        logic_run.figure(case("logic_bench_unfinished.log"), "failures")


def test_a_garbled_figure_fails():
    text = case("logic_reset_clean.log").replace("unknown_outputs = 0", "unknown_outputs = x")
    with pytest.raises(RunError, match="unreadable"):
        logic_run.figure(text, "unknown_outputs")


def test_a_small_bench_runs_through(tmp_path):
    bench = project_copy(tmp_path, "module tiny;\n"
                                   "  initial begin\n"
                                   "    $display(\"failures = 3\");\n"
                                   "    $finish;\n"
                                   "  end\n"
                                   "endmodule\n")
    image = logic_run.compile_bench(bench, tmp_path, root=tmp_path)
    assert logic_run.figure(logic_run.simulate(image, tmp_path), "failures") == 3


def test_a_failing_compile_fails(tmp_path):
    bench = project_copy(tmp_path, "module tiny;\n  initial begin\n    undeclared = 1;\nendmodule\n")
    with pytest.raises(RunError, match="iverilog failed"):
        logic_run.compile_bench(bench, tmp_path, root=tmp_path)


def test_a_fatal_simulation_fails(tmp_path):
    bench = project_copy(tmp_path, "module tiny;\n  initial $fatal(1, \"stop\");\nendmodule\n")
    image = logic_run.compile_bench(bench, tmp_path, root=tmp_path)
    with pytest.raises(RunError, match="vvp failed"):
        logic_run.simulate(image, tmp_path)


def test_missing_sources_and_tools_fail(tmp_path, monkeypatch):
    with pytest.raises(RunError, match="missing source"):
        logic_run.compile_bench("benches/logic_bench.sv", tmp_path, root=tmp_path)
    project_copy(tmp_path, "module tiny;\nendmodule\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="iverilog is not on the PATH"):
        logic_run.compile_bench("benches/tiny.sv", tmp_path, root=tmp_path)


def test_a_failing_bench_makes_the_run_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_run, "BENCHES", {"bench": ("benches/tiny.sv", "failures")})
    project_copy(tmp_path, "module tiny;\n  initial $display(\"failures = 0\");\nendmodule\n")
    figures, errors = logic_run.run("bench", tmp_path, root=tmp_path)
    assert figures == {} and len(errors) == 1 and "did not reach" in errors[0]


def test_the_project_benches_compile_with_the_model(tmp_path):
    for bench, _ in logic_run.BENCHES.values():
        image = logic_run.compile_bench(bench, tmp_path)
        assert image.is_file()
