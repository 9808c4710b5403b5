"""Tests of the model fit"""

import numpy as np
import pytest

import model_bench as bench

VREF = 0.6
NOMINAL = {"rail": 63.0, "offset": 82.0, "hysteresis": 2.0,
           "bit0": 1.0, "bit1": 2.0, "bit2": 4.0, "bit3": 8.0, "bit4": 16.0, "bit5": 32.0}


def transfer_log(weights, ctotal, offset=0.0):
    """Log lines of the core transfer deck for a core with the given weights."""
    conversions = []
    for bit in range(6):
        level = VREF * (84 + 2 ** bit / 2) / 63
        conversions += [(0, 0, level), (2 ** bit, 0, level)]
    level = VREF * 83 / 63
    conversions += [(0, 1, level), (0, 0, level)]
    for code in (0, 32, 63):
        centre = VREF * (84 + code) / 63
        conversions += [(code, 0, centre - 0.01), (code, 0, centre + 0.01)]
    lines = ["core_transfer: supply 1.8 V, reference 0.6 V"]
    for code, hys, rail in conversions:
        reference = weights["offset"] + weights["hysteresis"] * (1 - hys)
        reference += sum(weights[f"bit{i}"] for i in range(6) if code >> i & 1)
        transfer = (reference * VREF - weights["rail"] * rail) / ctotal + offset
        lines.append(f"core_transfer: code {code}, HYS {hys}, rail {rail:.6f} V, TOP - REFP {transfer * 1000:.6f} mV")
    return "\n".join(lines) + "\n"


def trips(weights, ctotal, offset=0.0):
    return np.array([bench.model_trip(weights, ctotal, offset, VREF, code) for code in range(64)])


def test_fit_recovers_unequal_weights():
    # Only ratios of capacitances are seen at TOP, so the fit is judged on them and on the trip points.
    weights = dict(NOMINAL, bit3=8.4, bit4=15.5, rail=62.5, hysteresis=2.1)
    fitted, ctotal = bench.fit_weights(bench.parse_transfers(transfer_log(weights, 230.0)), VREF)
    for key, value in weights.items():
        assert fitted[key] / fitted["rail"] == pytest.approx(value / weights["rail"], rel=1e-4), key
    assert ctotal / fitted["rail"] == pytest.approx(230.0 / 62.5, rel=1e-4)
    assert trips(fitted, ctotal) == pytest.approx(trips(weights, 230.0), abs=1e-6)


def test_fit_sees_swapped_banks_and_a_static_offset():
    weights = dict(NOMINAL, bit3=16.0, bit4=8.0)
    fitted, ctotal = bench.fit_weights(bench.parse_transfers(transfer_log(weights, 220.0, offset=1e-3)), VREF)
    assert fitted["bit3"] / fitted["bit4"] == pytest.approx(2.0, rel=1e-4)
    # 1 mV more at TOP raises every trip point by 1 mV x 220 / 63
    assert trips(fitted, ctotal) == pytest.approx(trips(weights, 220.0) + 1e-3 * 220 / 63, abs=1e-6)
    dnl, _ = bench.linearity(trips(fitted, ctotal))
    assert dnl[7] == pytest.approx(8.0, abs=0.05)


def test_fit_needs_every_toggle():
    text = transfer_log(NOMINAL, 220.0)
    lines = [line for line in text.splitlines() if "code 16," not in line]
    with pytest.raises(bench.BenchError):
        bench.fit_weights(bench.parse_transfers("\n".join(lines)), VREF)
    with pytest.raises(bench.BenchError):
        bench.parse_transfers("core_transfer: supply 1.8 V\ngarbled line\n")


def test_offset_sign_and_round_trip():
    trip = bench.model_trip(NOMINAL, 210.0, 0.0, VREF, 21)
    assert trip == pytest.approx(VREF * 105 / 63)
    lowered = bench.model_trip(NOMINAL, 210.0, 1e-3, VREF, 21)
    assert lowered == pytest.approx(trip - 1e-3 * 210 / 63)
    assert bench.offset_from_trip(NOMINAL, 210.0, VREF, 21, lowered) == pytest.approx(1e-3)


def test_linearity_finds_the_worst_step_in_either_order():
    ideal = VREF * (84 + np.arange(64)) / 63
    lsb = VREF / 63
    for low_code, high_code in ((8, 40), (40, 8)):
        trips = ideal.copy()
        trips[low_code:] += 0.3 * lsb
        trips[high_code:] -= 0.6 * lsb
        dnl, inl = bench.linearity(trips)
        assert np.max(np.abs(dnl)) == pytest.approx(0.6, abs=0.02)
        assert np.argmax(np.abs(dnl)) == high_code - 1
    with pytest.raises(bench.BenchError):
        bench.linearity(ideal[:63])
    with pytest.raises(bench.BenchError):
        bench.linearity(ideal[::-1])


def test_parsers_fail_on_missing_output():
    with pytest.raises(bench.BenchError):
        bench.parse_figure("energy = 1\n", "energy_pj")
    assert bench.parse_figure("energy_pj = 2.5e+00\nenergy_pj = 3.0\n", "energy_pj") == 3.0
    with pytest.raises(bench.BenchError):
        bench.parse_trips("model_trip: code 0, rail 0.8 V, DONE did not rise\n")
    assert bench.parse_trips("model_trip: code 32 trips at 1.10325 V\n") == {32: 1.10325}
    rows = "".join(f"trip code {code} rising 0.8 release 0.78\n" for code in range(63))
    with pytest.raises(bench.BenchError):
        bench.parse_sweep(rows)


def test_compose_drops_listed_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core A B\n.ends core\n")
    (tmp_path / "core.sp").write_text(".subckt core A B\nR1 A B 1k\n.ends core\n")
    (tmp_path / "other.sp").write_text(".subckt other A\n.ends other\n.include core.sp\n")
    (tmp_path / "sources.sp").write_text(".param x=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include core.sp\n.include other.sp\n.include sources.sp\n.param search=1\n.end\n")
    text = bench.compose(deck, tmp_path / "header.spice", netlist, {".param search": ".param search=2"})
    assert "R1 A B" not in text
    assert ".subckt other A" in text and ".param x=1" in text and ".param search=2" in text
    assert text.splitlines()[0] == "title"
    with pytest.raises(bench.BenchError):
        bench.compose(deck, tmp_path / "header.spice", netlist, {".param absent": ""})
    deck.write_text("title\n.include missing.sp\n")
    with pytest.raises(bench.BenchError):
        bench.compose(deck, tmp_path / "header.spice", netlist)


def test_model_sweep_nominal_and_swapped(tmp_path):
    parameters = {"weights_units": dict(NOMINAL), "ctotal_units": 210.0}
    rising, release = bench.sweep_model(parameters, tmp_path)
    assert rising[0] == pytest.approx(0.8, abs=1e-6)
    assert rising[63] == pytest.approx(1.4, abs=1e-6)
    assert rising[32] - release[32] == pytest.approx(2 * VREF / 63, abs=1e-6)
    dnl, _ = bench.linearity(rising)
    assert np.max(np.abs(dnl)) < 1e-3

    parameters["weights_units"].update(bit3=16.0, bit4=8.0)
    rising, _ = bench.sweep_model(parameters, tmp_path)
    dnl, _ = bench.linearity(rising)
    assert np.max(np.abs(dnl)) > 5
