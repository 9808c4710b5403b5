"""Datasheet generator"""

import json
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

import datasheet

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet_case_config.toml"
README = CASES / "datasheet_case_readme.md"
ROOT = CASES.parents[1]
WAKE = "spec/wake/tt"


@pytest.fixture
def inputs(tmp_path):
    """Copies of the case sign-off run and model, and an output folder with a layout picture."""
    signoff = shutil.copytree(CASES / "datasheet_case_signoff", tmp_path / "signoff")
    model = shutil.copytree(CASES / "datasheet_case_model", tmp_path / "model")
    out = tmp_path / "doc"
    (out / "figures").mkdir(parents=True)
    (out / "figures" / "core_layout.png").write_bytes(b"")
    shutil.copy(README, tmp_path / "readme.md")
    return signoff, model, out


def run(inputs):
    signoff, model, out = inputs
    datasheet.generate(signoff, model, out, root=ROOT, config_path=CONFIG, readme=out.parent / "readme.md")
    return (out / "datasheet.md").read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def edit_json(path, change):
    parameters = json.loads(path.read_text())
    change(parameters)
    path.write_text(json.dumps(parameters, indent=2) + "\n")


def png_width(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">I", header[16:20])[0]


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith("| ")]


# Worst value and limits

@pytest.mark.parametrize("least, greatest, values, expected", [
    (None, 25.0, [("a", 1.0), ("b", 9.0)], ("b", 9.0)),
    (14.0, None, [("a", 15.0), ("b", 23.0)], ("a", 15.0)),
    (14.29, 23.81, [("a", 16.0), ("b", 23.0)], ("b", 23.0)),
    (14.29, 23.81, [("a", 15.0), ("b", 23.0)], ("a", 15.0)),
    (None, None, [("a", 1.0), ("b", 23.0)], ("b", 23.0)),
])
def test_worst_is_picked_in_both_orders(least, greatest, values, expected):
    values = [(where, value, "mV") for where, value in values]
    assert datasheet.pick_worst(values, least, greatest) == expected
    assert datasheet.pick_worst(values[::-1], least, greatest) == expected


def test_limits_are_read():
    assert datasheet.parse_limit("at most 25") == (None, 25.0)
    assert datasheet.parse_limit("at least 0") == (0.0, None)
    assert datasheet.parse_limit("at least 14.29, at most 23.81") == (14.29, 23.81)
    assert datasheet.parse_limit("no limit") == (None, None)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_limit("below 25")


# Known case

def test_rows_land_in_their_cells(inputs):
    text = run(inputs)
    rows = table_rows(text)
    assert ("| Trip-point error at codes 0, 32 and 63 | tt, ss_cold, ff_hot | 4.25 mV (1.50 to 4.25) | ss_cold "
            "| at most 25 mV | met | extracted core |") in rows
    assert ("| Release threshold below the rising one, at codes 0 and 32 (project row) | tt, ss_cold, ff_hot "
            "| 23 mV (16 to 23) | ff_hot | at least 14.29, at most 23.81 mV | met | extracted core |") in rows
    assert ("| Trip-point error at codes 0, 32 and 63, mismatch samples | tt, 3 mismatch samples "
            "| 30.5 mV (0.500 to 30.5) | tt sample 2 | at most 25 mV | not met | extracted core |") in rows
    assert ("| Trip-point DNL over all 64 codes, on the model | tt, ss_cold, ff_hot | not measured |  "
            "| at most 0.5 LSB | not met (not measured) | model |") in rows
    assert "| Comparator input offset at the top plate, sigma | tt, 30 mismatch samples, sigma | 1.20 mV" in text
    assert "| 1.20 mV | tt, sigma of 30 samples | at most 2 mV | met | schematic |" in text
    assert "| Average VREF current, reported apart (stretch) | tt | 44 nA | tt | none | reported, stretch |" in text
    assert "- dnl: no model bench yet" in text


def test_two_channel_rows_land_in_their_cells(inputs):
    rows = table_rows(run(inputs))
    assert ("| Largest shift of either channel's trip point as the other channel moves (project row) "
            "| tt, ss_cold, ff_hot | 0.450 mV (0.200 to 0.450) | ss_cold | at most 1.0 mV | met "
            "| extracted core |") in rows
    assert ("| Clock cycles from the later of EN and ENB rising to PGB valid (project row) | tt, ss_cold, ff_hot "
            "| 4.02 cycles (3.52 to 4.02) | ss_cold | at most 8 cycles | met | extracted core |") in rows
    assert ("| Average VDD current with ENB low (project row) | tt | 44.1 nA | tt | at most 47.5 nA | met "
            "| extracted core |") in rows
    assert ("| Average VDD current with ENB low, fast and hot (project row) | ff_hot | 57 nA | ff_hot "
            "| at most 61.8 nA | met | extracted core |") in rows
    assert ("| Average VINB current, every corner (project row, stretch) | tt, ss_cold, ff_hot "
            "| 43.5 nA (38.5 to 43.5) | ff_hot | none | reported, stretch | extracted core |") in rows


def test_missed_row_is_not_met(inputs):
    signoff, _, _ = inputs
    edit(signoff / "spec" / "table.md", "| not met on the schematic |", "| missed on the schematic |")
    text = run(inputs)
    assert ("| Trip-point error at codes 0, 32 and 63, mismatch samples | tt, 3 mismatch samples "
            "| 30.5 mV (0.500 to 30.5) | tt sample 2 | at most 25 mV | not met | extracted core |") in table_rows(text)
    assert "- trip_error_mismatch: " in text


def test_header_line_and_design(inputs):
    text = run(inputs)
    lines = text.splitlines()
    assert lines[0] == "# seventh-rail datasheet"
    assert "generated by `make datasheet`" in lines[2] and "Do not edit them by hand" in lines[2]
    assert "| Supply VDD | 1.62 | 1.80 | 1.98 | V |" in lines
    assert "| VIN and VINB, monitored range of the rising trip point | 0.80 |  | 1.40 | V |" in lines
    assert "| CODEB0 to CODEB5 | input | channel B's code |" in lines
    assert "| PGB | output | channel B's power-good |" in lines
    assert "while input_select and preamp are simulated from their netlists" in text
    assert "Hold EN and ENB low while VDD ramps" in text
    assert "3.5 to 4.5 cycles by EN's phase" in text
    assert "driven through at most 1 kohm with 20 pF to VSS at the pin" in text
    assert "carry no junction areas and no internal wiring" in text


def test_model_table_has_a_row_for_each_corner_and_channel(inputs):
    rows = table_rows(run(inputs))
    assert ("| tt | A | 63.100 | 82.000 | 2.000 | 1.000, 2.000, 4.000, 8.000, 16.000, 32.000 | 219.00 | 0.80 "
            "| 1 (fixed in the model) | 0.488 | 0.244 | 1.00 | 0, 15, 16, 32 and 63 |") in rows
    assert ("| tt | B | 62.900 | 81.900 | 2.010 | 1.000, 2.000, 4.000, 8.000, 16.000, 32.100 | 221.50 | -0.60 "
            "| 0.931 | 0.245 | 0.186 | 2.00 | 0, 32, 47, 48 and 63 |") in rows
    assert any(row.startswith("| ss_cold | B | 62.950 |") and "| 218.00 | -0.40 | 0.928 |" in row
               and "| 0.50 |" in row for row in rows)
    assert any(row.startswith("| ff_hot | A | 63.150 |") and "| 222.00 | 1.10 |" in row and "| 3.00 |" in row
               for row in rows)
    assert "| Noise at the preamplifier inputs, an estimate from .noise (uVrms) | 240 | 180 | 290 |" in rows
    assert "| Decision delay with 1 mV at the preamplifier (ns) | 29.50 | 41.00 | 22.00 |" in rows
    assert "| Energy added by channel B's slot (pJ) | 0.900 | 0.700 | 1.200 |" in rows
    assert "| Netlist of the measured parameters | extracted core | extracted core | extracted core |" in rows
    assert any(row.startswith("| Fit | `make model CORNER=tt`, ") and "| `make model CORNER=ff_hot`, " in row
               for row in rows)
    assert datasheet.NOT_IN_FIT not in "\n".join(rows)


def test_absent_figure_is_not_invented(inputs):
    model = inputs[1]
    edit_json(model / "ss_cold" / "parameters.json", lambda parameters: parameters.pop("latch_tau_ns"))
    edit_json(model / "ff_hot" / "parameters.json", lambda parameters: parameters.pop("attenuation_b"))
    text = run(inputs)
    rows = table_rows(text)
    assert "| Latch regeneration time for each factor of e less input (ns) | 3.200 | not in the fit | 2.400 |" in rows
    assert any(row.startswith("| ff_hot | B |") and "| -0.90 | not in the fit | 0.245 |" in row for row in rows)
    assert "latch_tau_ns (ss_cold) and attenuation_b (ff_hot)" in text


def test_one_channel_fit_is_shown_as_such(inputs):
    def channel_a(parameters):
        for key in list(parameters):
            if "_b_" in key or key.endswith("_b") or key in datasheet.WORST_KEYS or key == "transistor_codes":
                parameters.pop(key)

    model = inputs[1]
    for corner in datasheet.MODEL_CORNERS:
        path = model / corner / "trip_points.csv"
        lines = [",".join(line.split(",")[:5]) for line in path.read_text().splitlines()]
        path.write_text("\n".join(lines) + "\n")
        edit_json(model / corner / "parameters.json", channel_a)
    text = run(inputs)
    assert "holds channel A only" in text
    assert not any(row.startswith("| tt | B |") for row in table_rows(text))
    assert "(channel A at codes 0, 15, 16, 32 and 63)" in text
    assert datasheet.NOT_IN_FIT not in text


def test_worst_does_not_follow_the_file_order(inputs):
    values = inputs[0] / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0], *lines[:0:-1]]) + "\n")
    text = run(inputs)
    assert "| 4.25 mV (1.50 to 4.25) | ss_cold |" in text
    assert "| 23 mV (16 to 23) | ff_hot |" in text
    assert "| 0.450 mV (0.200 to 0.450) | ss_cold |" in text
    assert "| 4.02 cycles (3.52 to 4.02) | ss_cold |" in text


def test_plots_are_written(inputs):
    run(inputs)
    figures = inputs[2] / "figures"
    for name in ("trip_points", "dnl", "trip_mismatch", "supply_current", "wake"):
        path = figures / f"{name}.png"
        print(f"{path.name}: {path.stat().st_size} bytes, {png_width(path)} px")
        assert 600 <= png_width(path) <= 900
        assert path.stat().st_size < 100_000


def test_dnl_of_each_channel(inputs):
    points = datasheet.read_points(inputs[1] / "tt" / "trip_points.csv")
    assert list(points) == ["A", "B"]

    # A half step at code 32 on channel A, a quarter step at 48 on channel B, each also
    # stretching the end-point line by its size over 63 steps.
    for channel, code, size in (("A", 32, 0.5), ("B", 48, 0.25)):
        steps = datasheet.dnl(points[channel])
        stretch = 1 + size / 63
        print(f"channel {channel}: step {code} is {steps[code - 1]:.4f} LSB")
        assert len(steps) == 63
        assert steps[code - 1] == pytest.approx((1 + size) / stretch - 1, abs=1e-3)
        others = np.delete(steps, code - 1)
        assert others == pytest.approx(1 / stretch - 1, abs=1e-3)
    assert np.max(np.abs(datasheet.inl(points["A"]))) == pytest.approx(0.244, abs=1e-3)


def test_current_is_in_nanoamps():
    specs = [{"name": "idd_avg", "figure": "current.idd_avg_ua"}, {"name": "iref_avg", "figure": "current.iref_avg_na"},
             {"name": "irail_avg_corners", "figure": "current.irail_avg_na"},
             {"name": "irail_b_avg_corners", "figure": "current.irail_b_avg_na"},
             {"name": "idd_enb_low_tt", "figure": "current.idd_enb_low_na"},
             {"name": "trip_error", "figure": "trip.trip_error_mv"}]
    values = {"idd_avg": [("tt", 0.043, "uA")], "iref_avg": [("tt", 44.0, "nA")],
              "irail_avg_corners": [("ss_cold", 40.0, "nA")], "irail_b_avg_corners": [("ss_cold", 38.0, "nA")],
              "idd_enb_low_tt": [("tt", 45.0, "nA")], "trip_error": [("tt", 3.0, "mV")]}
    assert datasheet.currents(values, specs) == {
        "tt": {"VDD": pytest.approx(43.0), "VREF": 44.0, "VDD, ENB low": 45.0},
        "ss_cold": {"VIN": 40.0, "VINB": 38.0}}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.currents({"idd_avg": [("tt", 0.043, "V")]}, specs)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.currents({"trip_error": [("tt", 3.0, "mV")]}, specs)


# Wake record

def test_wake_plot_takes_the_case_with_enb_later(inputs):
    text = run(inputs)
    assert ("Case 4 of the wake bench, in which ENB rises 1.75 clock periods after EN. EN rises at 30.5 us with "
            "VIN at 1.00 V, below its rising threshold at code 32. ENB rises at 83.9 us with VINB at 1.00 V, "
            "above its rising threshold at code 16.") in text


def test_wake_plot_falls_back_to_the_first_case(inputs):
    (inputs[0] / WAKE / "wake4.dat").unlink()
    text = run(inputs)
    assert ("Case 1 of the wake bench, in which EN and ENB rise together. EN rises at 30.5 us with VIN at "
            "1.20 V, above its rising threshold at code 32. ENB rises at 30.5 us with VINB at 1.00 V") in text


def test_wake_events_of_a_late_enb_that_falls():
    period = 30.5176e-6
    time = np.linspace(0, 6 * period, 601)
    high = 1.8
    data = {"time": time, "vdd": np.full_like(time, high), "vref": np.full_like(time, 0.6),
            "en": np.where(time > period, high, 0.0), "enb": np.where((time > 3 * period) & (time < 5 * period),
                                                                        high, 0.0),
            "vin": np.full_like(time, 1.0), "vinb": np.full_like(time, 1.2)}
    data |= {f"code{bit}": np.full_like(time, high * ((32 >> bit) & 1)) for bit in range(6)}
    data |= {f"codeb{bit}": np.full_like(time, high * ((16 >> bit) & 1)) for bit in range(6)}
    events = datasheet.wake_events(data)
    assert events["A"]["rise"] == pytest.approx(period, abs=period / 50)
    assert events["B"]["rise"] == pytest.approx(3 * period, abs=period / 50)
    assert events["B"]["fall"] == pytest.approx(5 * period, abs=period / 50)
    assert (events["A"]["side"], events["B"]["side"]) == ("below", "above")
    assert (events["A"]["code"], events["B"]["code"]) == (32, 16)
    assert np.isnan(events["A"]["fall"])

    # an enable that never rises leaves no case to describe
    data["en"] = np.zeros_like(time)
    with pytest.raises(datasheet.DatasheetError, match="EN never rises"):
        datasheet.wake_events(data)


# Ports

def test_macro_ports_follow_the_netlist():
    ports = datasheet.macro_ports(ROOT / "netlist" / "seventh_rail.sp")
    assert ports == (["VIN", "VREF", "CLK", "EN"] + [f"CODE{bit}" for bit in range(6)] + ["PG", "VINB", "ENB"]
                     + [f"CODEB{bit}" for bit in range(6)] + ["PGB", "VDD", "VSS"])


def test_port_names_are_expanded():
    assert datasheet.port_names("VDD, VSS") == ["VDD", "VSS"]
    assert datasheet.port_names("CODEB0 to CODEB5") == [f"CODEB{bit}" for bit in range(6)]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.port_names("CODE0 to CODEB5")


@pytest.mark.parametrize("old, new, complaint", [
    ("| PGB | output | | channel B's power-good |\n", "", "lacks PGB"),
    ("CODEB0 to CODEB5", "CODEB0 to CODEB4", "lacks CODEB5"),
    ("| ENB | input |", "| ENB, ENC | input |", "names ENC"),
    ("| VINB | analog input |", "| VIN | analog input |", "lists VIN twice"),
])
def test_port_table_must_match_the_macro(inputs, old, new, complaint):
    edit(inputs[2].parent / "readme.md", old, new)
    with pytest.raises(datasheet.DatasheetError, match=complaint):
        run(inputs)
    assert not (inputs[2] / "datasheet.md").exists()


# Missing and garbled inputs

@pytest.mark.parametrize("folder, name, complaint", [
    (0, "report.json", "no such file"), (0, "spec/table.md", "no such file"),
    (0, "spec/values.csv", "no such file"), (0, f"{WAKE}/wake2.dat", "wake2.dat is missing"),
    (1, "ss_cold/parameters.json", "no such file"), (1, "ff_hot/trip_points.csv", "no such file"),
    (2, "figures/core_layout.png", "no such file"),
])
def test_missing_file_fails(inputs, folder, name, complaint):
    (inputs[folder] / name).unlink()
    with pytest.raises(datasheet.DatasheetError, match=complaint):
        run(inputs)
    assert not (inputs[2] / "datasheet.md").exists()


def test_missing_wake_folder_fails(inputs):
    shutil.rmtree(inputs[0] / WAKE)
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        run(inputs)


def test_missing_run_says_what_to_do(inputs, capsys, monkeypatch):
    shutil.rmtree(inputs[0])
    monkeypatch.setattr("sys.argv", ["datasheet.py", str(inputs[0]), str(inputs[1]), "--out", str(inputs[2])])
    assert datasheet.main() == 1
    assert "make signoff" in capsys.readouterr().err


@pytest.mark.parametrize("path, old, new", [
    ("signoff/spec/values.csv", "ss_cold,4.25,mV", "ss_cold,4.2x,mV"),
    ("signoff/spec/values.csv", "trip_error,ff_hot,2.5,mV,schematic", "trip_error,ff_hot,2.5"),
    ("signoff/spec/values.csv", "hysteresis,tt,19.0,mV", "hysteresis_rows,tt,19.0,mV"),
    ("signoff/spec/values.csv", "pgb_wake_cycles,ss_cold,4.02", "pgb_wake_cycles,ss_cold,4.0.2"),
    ("signoff/spec/table.md", "| 4.25 | mV | ss_cold |", "| 4.25 | ss_cold |"),
    ("signoff/spec/table.md", "at most 0.5 |", "under 0.5 |"),
    ("signoff/spec/table.md", "| met on the schematic |", "| passed |"),
    ("signoff/report.json", '"verdict"', '"verdict'),
    ("model/tt/parameters.json", '"energy_pj": 2.4', '"energy_pj": "high"'),
    ("model/ss_cold/parameters.json", '"offset_top_b_mv": -0.4', '"offset_top_b_mv": null'),
    ("model/ff_hot/parameters.json", '"bit5": 32.1', '"bit6": 32.1'),
    ("model/tt/parameters.json", '"corner": "tt"', '"corner": "ss_cold"'),
    ("model/tt/trip_points.csv", "\n5,", "\n6,"),
    ("model/tt/trip_points.csv", "\n5,0.847619,0.847619,0.828571,,", "\n5,0.847619,0.847619,0.828571,0.85,"),
    ("model/tt/trip_points.csv", "\n5,0.847619,0.847619,0.828571,,0.847619,0.828571,",
     "\n5,0.847619,0.847619,0.828571,,0.8476x9,0.828571,"),
    ("model/tt/trip_points.csv", "\n5,0.847619,0.847619,0.828571,,0.847619,0.828571,",
     "\n5,0.847619,0.847619,0.828571,,0.847619,0.828571,0.85"),
    ("model/tt/trip_points.csv", "transistor_b_v", "transistor_c_v"),
    (f"signoff/{WAKE}/wake4.dat", " 1.8000000000e+00", " 1.80000000x0e+00"),
    (f"signoff/{WAKE}/wake2.dat", "v(pgb)", "v(pgc)"),
])
def test_garbled_line_fails(inputs, path, old, new):
    edit(inputs[0].parent / path, old, new)
    with pytest.raises(datasheet.DatasheetError):
        run(inputs)
    assert not (inputs[2] / "datasheet.md").exists()


@pytest.mark.parametrize("corner, key, value, complaint", [
    ("tt", "dnl_b_lsb", 0.1, "not of one fit"),
    ("ss_cold", "trip_model_error_a_mv", 1.2, "not of one fit"),
    ("ff_hot", "trip_model_error_mv", 2.5, "not the worse"),
    ("tt", "transistor_codes", {"a": [0, 15, 16, 32, 63], "b": [0, 32, 47, 63]}, "transistor_codes of channel B"),
    ("tt", "weights_units", None, "no weights_units"),
])
def test_fit_that_disagrees_with_itself_fails(inputs, corner, key, value, complaint):
    def change(parameters):
        if value is None:
            parameters.pop(key)
        else:
            parameters[key] = value
    edit_json(inputs[1] / corner / "parameters.json", change)
    with pytest.raises(datasheet.DatasheetError, match=complaint):
        run(inputs)


def test_corners_with_different_channels_fail(inputs):
    path = inputs[1] / "ss_cold" / "trip_points.csv"
    lines = [",".join(line.split(",")[:5]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="disagree on the channels"):
        run(inputs)


def test_unknown_bench_has_no_tag():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.netlist_tag("sweep", core_drawn=True)
    assert datasheet.netlist_tag("trip", core_drawn=False) == "schematic"
    assert datasheet.netlist_tag("crosstalk", core_drawn=True) == "extracted core"


def test_equal_values_have_no_single_worst():
    config = {"specs": [{"name": "polarity", "figure": "comparator.dec_errors", "about": "wrong decisions",
                         "origin": "project", "bench": "comparator"}],
              "corners": [{"name": "tt"}, {"name": "ff_hot"}], "core_drawn": True}
    table = {"wrong decisions": {"Limit": "at most 0", "Unit": "errors", "Status": "met on the schematic"}}
    values = {"polarity": [("tt", 0.0, "errors"), ("ff_hot", 0.0, "errors")]}
    row, = datasheet.characteristics(config, table, values)
    assert (row["result"], row["where"], row["netlist"]) == ("0 errors", "all", "schematic")
