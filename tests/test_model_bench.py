"""Tests of the model fit"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

import model_bench as bench

CASES = Path(__file__).resolve().parent / "cases"
VREF = 0.6
NOMINAL = {"rail": 63.0, "offset": 82.0, "hysteresis": 2.0,
           "bit0": 1.0, "bit1": 2.0, "bit2": 4.0, "bit3": 8.0, "bit4": 16.0, "bit5": 32.0}


def case(name):
    return (CASES / name).read_text()


def conversion_list():
    """(code, HYS, rail) of the core transfer deck's 20 conversions, in its order."""
    conversions = []
    for bit in range(6):
        level = VREF * (84 + 2 ** bit / 2) / 63
        conversions += [(0, 0, level), (2 ** bit, 0, level)]
    level = VREF * 83 / 63
    conversions += [(0, 1, level), (0, 0, level)]
    for code in (0, 32, 63):
        centre = VREF * (84 + code) / 63
        conversions += [(code, 0, centre - 0.01), (code, 0, centre + 0.01)]
    return conversions


def transfer_log(cores):
    """Log lines of the core transfer deck for two cores, each (weights, C_total, static offset V)."""
    lines = ["core_transfer: supply 1.8 V, reference 0.6 V"]
    for code, hys, rail in conversion_list():
        shown = [(bench.model_transfer(weights, ctotal, VREF, rail, code, hys) + offset) * 1000
                 for weights, ctotal, offset in cores]
        lines.append(f"core_transfer: code {code}, HYS {hys}, rail {rail:.6f} V, "
                     f"TOP - REFP {shown[0]:.6f} mV, TOPB - REFPB {shown[1]:.6f} mV")
    lines.append("core_transfer: code 32 trips at 1.10502 V on core A and 1.10502 V on core B against 1.10476 V")
    return "\n".join(lines) + "\n"


def trips(weights, ctotal, offset=0.0):
    return np.array([bench.model_trip(weights, ctotal, offset, VREF, code) for code in range(64)])


# Weights

def test_fit_recovers_unequal_weights_of_both_cores():
    # Only ratios of capacitances are seen at TOP, so the fit is judged on them and on the trip points.
    core_a = dict(NOMINAL, bit3=8.4, bit4=15.5, rail=62.5, hysteresis=2.1)
    core_b = dict(NOMINAL, bit0=0.9, bit5=32.6, rail=63.4)
    conversions = bench.parse_transfers(transfer_log([(core_a, 230.0, 0.0), (core_b, 236.0, 0.0)]))
    for channel, weights, ctotal in (("a", core_a, 230.0), ("b", core_b, 236.0)):
        fitted, fitted_ctotal = bench.fit_weights(conversions[channel], VREF)
        for key, value in weights.items():
            assert fitted[key] / fitted["rail"] == pytest.approx(value / weights["rail"], rel=1e-4), (channel, key)
        assert fitted_ctotal / fitted["rail"] == pytest.approx(ctotal / weights["rail"], rel=1e-4)
        assert trips(fitted, fitted_ctotal) == pytest.approx(trips(weights, ctotal), abs=1e-6)


def test_swapped_banks_show_on_their_own_channel_with_a_static_offset():
    swapped = dict(NOMINAL, bit3=16.0, bit4=8.0)
    for order in ((swapped, NOMINAL), (NOMINAL, swapped)):
        text = transfer_log([(order[0], 220.0, 1e-3), (order[1], 220.0, -1e-3)])
        conversions = bench.parse_transfers(text)
        dnl = {}
        for channel, weights, offset in zip(bench.CHANNELS, order, (1e-3, -1e-3)):
            fitted, ctotal = bench.fit_weights(conversions[channel], VREF)
            # 1 mV more at TOP raises every trip point by 1 mV x 220 / 63
            assert trips(fitted, ctotal) == pytest.approx(trips(weights, 220.0) + offset * 220 / 63, abs=1e-6)
            dnl[channel] = np.max(np.abs(bench.linearity(trips(fitted, ctotal))[0]))
        bad = "a" if order[0] is swapped else "b"
        good = "b" if bad == "a" else "a"
        # code 15 to 16 falls from 23 units to 8
        assert dnl[bad] == pytest.approx(16.0, abs=0.05)
        assert dnl[good] < 1e-3
        assert bench.worst(dnl) == (bad, dnl[bad])


def test_transfer_log_must_be_whole():
    text = transfer_log([(NOMINAL, 220.0, 0.0), (NOMINAL, 220.0, 0.0)])
    lines = [line for line in text.splitlines() if "code 16," not in line]
    with pytest.raises(bench.BenchError):
        bench.fit_weights(bench.parse_transfers("\n".join(lines))["b"], VREF)
    with pytest.raises(bench.BenchError, match="no conversion"):
        bench.parse_transfers("core_transfer: supply 1.8 V\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_transfers(case("model_transfer_one_core.log"))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_transfers(re.sub(r"TOPB - REFPB \S+ mV", "TOPB - REFPB nan mV", text, count=1))


# Model terms

def test_offset_sign_and_round_trip():
    trip = bench.model_trip(NOMINAL, 210.0, 0.0, VREF, 21)
    assert trip == pytest.approx(VREF * 105 / 63)
    lowered = bench.model_trip(NOMINAL, 210.0, 1e-3, VREF, 21)
    assert lowered == pytest.approx(trip - 1e-3 * 210 / 63)
    assert bench.offset_from_trip(NOMINAL, 210.0, VREF, 21, lowered) == pytest.approx(1e-3)
    # the transfer is zero at the trip point without offset, and falls as the rail rises
    assert bench.model_transfer(NOMINAL, 210.0, VREF, trip, 21) == pytest.approx(0.0, abs=1e-12)
    assert bench.model_transfer(NOMINAL, 210.0, VREF, trip + 0.01, 21) == pytest.approx(-0.01 * 63 / 210)


def test_span_end_marks_a_bisection_that_never_turned():
    centre, span, steps = 1.1, 0.006, 4
    assert bench.at_span_end(centre + span * (1 - 2 ** -steps), centre, span, steps)
    assert bench.at_span_end(centre - span * (1 - 2 ** -steps), centre, span, steps)
    assert not bench.at_span_end(centre + span * (1 - 2 ** -steps) - 2 * span / 2 ** steps, centre, span, steps)
    # a point beyond the span ends 5.6 mV from the centre, a miss of the 5 mV agreement
    assert span * (1 - 2 ** -steps) > 0.005


LEVELS = np.array([1.2e-3, -0.9e-3, 0.6e-3, -0.4e-3, 0.25e-3, -0.15e-3, 0.12e-3])


def latch_times(levels, delays, tau):
    channels = ["a", "b"] * (len(levels) // 2) + ["a"] * (len(levels) % 2)
    return np.array([delays[channel] for channel in channels]) + tau * np.log(1e-3 / np.abs(levels)), channels


def test_latch_delays_known_answer_for_each_strobe():
    levels = np.concatenate([LEVELS, LEVELS[::-1], [40e-6, -20e-6]])
    for delays in ({"a": 12.0, "b": 10.0}, {"a": 10.0, "b": 12.0}):
        times, channels = latch_times(levels, delays, 0.8)
        times[-2:] += 5.0  # below the floor, so they must not count
        fitted, residual, used = bench.fit_latch(times, levels, channels, 0.8)
        assert fitted["a"] == pytest.approx(delays["a"], abs=1e-9)
        assert fitted["b"] == pytest.approx(delays["b"], abs=1e-9)
        assert residual == pytest.approx(0.0, abs=1e-9)
        assert used == 14
        # a regeneration time twice too long moves the delays and leaves a residual
        fitted, residual, used = bench.fit_latch(times, levels, channels, 1.6)
        assert fitted["a"] < delays["a"] - 0.5 and residual > 0.1


def test_latch_delays_refuse_too_few_strobes_or_no_regeneration():
    levels = np.concatenate([LEVELS, LEVELS])
    times, channels = latch_times(levels, {"a": 12.0, "b": 10.0}, 0.8)
    with pytest.raises(bench.BenchError, match="channel B"):
        bench.fit_latch(times, levels, ["a"] * len(levels), 0.8)
    with pytest.raises(bench.BenchError, match="channel A"):
        bench.fit_latch(times[:4], levels[:4], channels[:4], 0.8)
    with pytest.raises(bench.BenchError, match="positive"):
        bench.fit_latch(times, levels, channels, 0.0)


LATCH_LEVELS = np.array([0.03e-3, 0.1e-3, 0.3e-3, 1e-3, -0.03e-3, -0.1e-3, -0.3e-3, -1e-3])


def latch_deck_output(delays, tau, wrong=None):
    lines = []
    for number, level in enumerate(LATCH_LEVELS):
        time = delays[level > 0] + tau * np.log(1e-3 / abs(level))
        dec = 0.0 if level > 0 else 1.8
        if number == wrong:
            dec = 1.8 - dec
        lines.append(f"model_latch: {level * 1000:.4f} mV at TOP, DONE after {time:.4f} ns, DEC {dec:g} V")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("delays", [{True: 8.2, False: 8.0}, {True: 8.0, False: 8.4}])
def test_regeneration_known_answer_from_the_latch_deck(delays):
    levels, times = bench.parse_latch(latch_deck_output(delays, 0.24), 1.8)
    assert levels[0] == pytest.approx(0.03e-3) and levels[-1] == pytest.approx(-1e-3)
    tau, residual = bench.fit_regeneration(levels, times)
    assert tau == pytest.approx(0.24, abs=2e-3)
    assert residual < 2e-3


def test_regeneration_refuses_a_bad_deck():
    with pytest.raises(bench.BenchError, match="decided wrongly"):
        bench.parse_latch(latch_deck_output({True: 8.0, False: 8.0}, 0.24, wrong=5), 1.8)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.parse_latch("model_latch: 0.1 mV at TOP, DONE after ns, DEC 0 V\n", 1.8)
    levels, times = bench.parse_latch(latch_deck_output({True: 8.0, False: 8.0}, -0.24), 1.8)
    with pytest.raises(bench.BenchError, match="does not grow"):
        bench.fit_regeneration(levels, times)
    with pytest.raises(bench.BenchError, match="each sign"):
        bench.fit_regeneration(levels[:4], times[:4])
    with pytest.raises(bench.BenchError, match="too few"):
        bench.fit_regeneration(levels[:3], times[:3])
    narrow = [1.0e-3, 1.1e-3, -1.0e-3, -1.2e-3]
    with pytest.raises(bench.BenchError, match="factor e"):
        bench.fit_regeneration(narrow, [8.0, 8.0, 8.0, 8.0])


def test_attenuation_known_answer_and_limits():
    plates = np.array([-2e-3, -1e-3, 0.2e-3, 1e-3, 2.5e-3])
    gain, residue = bench.fit_attenuation(plates, 0.93 * plates + 30e-6)
    assert gain == pytest.approx(0.93, rel=1e-9)
    assert residue == pytest.approx(30e-6, abs=1e-12)
    with pytest.raises(bench.BenchError):
        bench.fit_attenuation(plates, 0.3 * plates)
    with pytest.raises(bench.BenchError):
        bench.fit_attenuation(np.full(5, 1e-3), plates)
    with pytest.raises(bench.BenchError):
        bench.fit_attenuation(plates, plates[:4])


# Trip deck output

def simulate_trip_deck(fits, offsets, searches, attenuation=0.93, residue=20e-6, delays=(9.0, 7.2), tau=0.5,
                       energies=(7.3, 4.1)):
    """Log of the trip deck on a comparator that decides exactly at the given offsets at the plates."""
    lines, trial = [], 0
    shifts = {"a": 0.0, "b": 0.0}
    for index, search in enumerate(searches):
        centres = {channel: search["centres"][number] + (shifts[channel] if search["shifted"] else 0.0)
                   for number, channel in enumerate(bench.CHANNELS)}
        bounds = {channel: [centres[channel] - search["span"], centres[channel] + search["span"]]
                  for channel in bench.CHANNELS}
        for _ in range(search["steps"]):
            rails, levels, shown = {}, {}, {}
            for number, channel in enumerate(bench.CHANNELS):
                rails[channel] = sum(bounds[channel]) / 2
                weights, ctotal = fits[channel]
                transfer = bench.model_transfer(weights, ctotal, VREF, rails[channel], search["codes"][number])
                levels[channel] = transfer - offsets[channel]
                shown[channel] = transfer
            inputs_b = attenuation * shown["b"] + residue
            level_b = attenuation * levels["b"]
            decisions = {channel: levels[channel] < 0 for channel in bench.CHANNELS}
            time_a = delays[0] + tau * math.log(1e-3 / abs(levels["a"]))
            time_b = delays[1] + tau * math.log(1e-3 / abs(level_b))
            lines.append(f"model_trip: trial {trial}, codes {search['codes'][0]} and {search['codes'][1]}, "
                         f"rails {rails['a']:.6g} and {rails['b']:.6g} V, "
                         f"DECA {1.8 if decisions['a'] else 4.67214e-09:g} DECB {1.8 if decisions['b'] else 4.67e-09:g} V, "
                         f"strobe A {time_a:.6g} ns at {shown['a'] * 1000:.6g} mV, "
                         f"strobe B {time_b:.6g} ns at {inputs_b * 1000:.6g} mV, "
                         f"TOPB - REFPB {shown['b'] * 1020:.6g} mV, energy {energies[0]:g} pJ")
            for channel in bench.CHANNELS:
                bounds[channel][1 if decisions[channel] else 0] = rails[channel]
            trial += 1
        found = {channel: sum(bounds[channel]) / 2 for channel in bench.CHANNELS}
        if index == 0:
            shifts = {channel: found[channel] - centres[channel] for channel in bench.CHANNELS}
        lines.append(f"model_trip: search {index}, channel A code {search['codes'][0]} trips at {found['a']:.6g} V "
                     f"about {centres['a']:.6g} V, channel B code {search['codes'][1]} trips at {found['b']:.6g} V "
                     f"about {centres['b']:.6g} V")
    lines.append(f"model_trip: channel A alone, energy {energies[1]:g} pJ")
    lines.append("unresolved_trials = 0.000000e+00")
    return "\n".join(lines) + "\n"


def model_searches(fits):
    plain = {channel: {code: bench.model_trip(*fits[channel], 0.0, VREF, code) for code in range(64)}
             for channel in bench.CHANNELS}
    first = {"codes": (bench.OFFSET_CODE, bench.OFFSET_CODE),
             "centres": (plain["a"][bench.OFFSET_CODE], plain["b"][bench.OFFSET_CODE]),
             "span": bench.OFFSET_SPAN, "steps": bench.OFFSET_STEPS, "shifted": False}
    return [first] + bench.check_searches(plain)


FITS = {"a": (dict(NOMINAL, rail=62.97, offset=81.97), 232.9), "b": (dict(NOMINAL, rail=62.95, offset=81.99), 233.4)}


@pytest.mark.parametrize("offsets", [{"a": 0.4e-3, "b": -0.7e-3}, {"a": -0.7e-3, "b": 0.4e-3}])
def test_trip_deck_output_fits_offsets_attenuation_latch_and_energy(offsets):
    searches = model_searches(FITS)
    text = simulate_trip_deck(FITS, offsets, searches)
    trials, unresolved = bench.parse_trials(text)
    assert unresolved == 0 and len(trials) == sum(search["steps"] for search in searches)
    found = bench.parse_searches(text)
    fitted = bench.fit_model(FITS, VREF, trials, found, bench.parse_alone(text), 0.5)

    # the offset search resolves 0.25 mV at the rail, about 70 uV at the plates
    assert fitted["offset_top_mv"] == pytest.approx(offsets["a"] * 1000, abs=0.08)
    assert fitted["offset_top_b_mv"] == pytest.approx(offsets["b"] * 1000, abs=0.08)
    assert fitted["attenuation_b"] == pytest.approx(0.93, abs=2e-3)
    assert fitted["attenuation_b_plates"] == pytest.approx(0.93 / 1.02, abs=2e-3)
    assert fitted["decision_delay_ns"] == pytest.approx(9.0, abs=0.3)
    assert fitted["decision_delay_b_ns"] == pytest.approx(7.2, abs=0.3)
    assert fitted["latch_tau_ns"] == 0.5
    assert fitted["energy_pj"] == pytest.approx(7.3)
    assert fitted["energy_a_pj"] == pytest.approx(4.1)
    assert fitted["energy_b_pj"] == pytest.approx(3.2)

    # every compared search ends within its span, at the model's prediction with the offset
    for search, result in zip(searches[1:], found[1:]):
        for number, channel in enumerate(bench.CHANNELS):
            code, trip, centre = result[channel]
            assert code == search["codes"][number]
            predicted = bench.model_trip(*FITS[channel], offsets[channel], VREF, code)
            assert trip == pytest.approx(predicted, abs=0.8e-3)
            assert not bench.at_span_end(trip, centre, bench.CHECK_SPAN, bench.CHECK_STEPS)


def test_offset_search_at_its_span_end_fails():
    searches = model_searches(FITS)
    text = simulate_trip_deck(FITS, {"a": 0.4e-3, "b": 5e-3}, searches)
    trials, _ = bench.parse_trials(text)
    with pytest.raises(bench.BenchError, match="channel B trips"):
        bench.fit_model(FITS, VREF, trials, bench.parse_searches(text), bench.parse_alone(text), 0.5)


def test_compared_codes_cover_both_channels_and_the_carries():
    codes = {channel: {pair[number] for pair in bench.CHECK_PAIRS} for number, channel in enumerate(bench.CHANNELS)}
    for channel in bench.CHANNELS:
        assert {0, 32, 63} <= codes[channel]
    assert {15, 16, 47, 48} <= codes["a"] | codes["b"]
    assert bench.OFFSET_CODE not in codes["a"] | codes["b"]


def test_trip_deck_output_must_be_whole():
    assert bench.parse_trials(case("model_trip_unresolved.log"))[1] == 1
    with pytest.raises(bench.BenchError, match="garbled trial"):
        bench.parse_trials(case("model_trip_garbled.log"))
    with pytest.raises(bench.BenchError, match="garbled search"):
        bench.parse_searches("model_trip: search 0, channel A code 21 trips at 1.0 V\n")
    with pytest.raises(bench.BenchError, match="out of order"):
        bench.parse_searches(case("model_trip_unresolved.log").replace("search 0,", "search 1,"))
    with pytest.raises(bench.BenchError, match="no trip point"):
        bench.parse_searches("model_trip: trial 0, DONE did not rise\n")
    with pytest.raises(bench.BenchError, match="alone"):
        bench.parse_alone(case("model_trip_garbled.log"))


def test_trip_settings_fit_the_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core A B\n.ends core\n")
    searches = model_searches(FITS)
    text = bench.compose(bench.BENCHES / "model_trip.sp", tmp_path / "header.spice", netlist,
                         bench.trip_settings(searches, True))
    assert "let search_count = 6" in text
    assert "let search_codes_b[2] = 0" in text and "let search_shifted[5] = 1" in text
    assert "let search_shifted[0] = 0" in text and "let energy_trial = 1" in text
    assert text.count("let search_steps[") == 6
    with pytest.raises(bench.BenchError):
        bench.trip_settings(searches * 2, False)


def test_figure_parser():
    with pytest.raises(bench.BenchError):
        bench.parse_figure("energy = 1\n", "energy_pj")
    assert bench.parse_figure("energy_pj = 2.5e+00\nenergy_pj = 3.0\n", "energy_pj") == 3.0


# Model sweep

def sweep_text(rising_b=None):
    rows = [f"trip code {code} rising {0.8 + code * 0.6 / 63:.9f} release {0.78 + code * 0.6 / 63:.9f}"
            for code in range(64)]
    rising_b = rising_b if rising_b is not None else [0.8 + code * 0.6 / 63 for code in range(64)]
    rows += [f"trip_b code {code} rising {value:.9f} release {value - 0.019:.9f}" for code, value in enumerate(rising_b)]
    return "model_sweep: channel A weights rail 63\n" + "\n".join(rows) + "\n"


def test_sweep_parser_reads_both_channels_and_fails_on_gaps():
    sweep = bench.parse_sweep(sweep_text())
    assert sweep["a"][0][32] == pytest.approx(0.8 + 32 * 0.6 / 63)
    assert sweep["b"][1][63] == pytest.approx(1.4 - 0.019)
    text = sweep_text()
    with pytest.raises(bench.BenchError, match="channel B"):
        bench.parse_sweep("\n".join(line for line in text.splitlines() if "trip_b code 40 " not in line))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_sweep(text.replace("trip_b code 5 rising", "trip_b code 5 rising x"))
    with pytest.raises(bench.BenchError, match="no threshold"):
        bench.parse_sweep(sweep_text([-1.0] + [0.8] * 63))
    with pytest.raises(bench.BenchError, match="channel B"):
        bench.parse_sweep(case("model_sweep_one_channel.log"))


def test_linearity_finds_the_worst_step_in_either_order():
    ideal = VREF * (84 + np.arange(64)) / 63
    lsb = VREF / 63
    for low_code, high_code in ((8, 40), (40, 8)):
        points = ideal.copy()
        points[low_code:] += 0.3 * lsb
        points[high_code:] -= 0.6 * lsb
        dnl, inl = bench.linearity(points)
        assert np.max(np.abs(dnl)) == pytest.approx(0.6, abs=0.02)
        assert np.argmax(np.abs(dnl)) == high_code - 1
    with pytest.raises(bench.BenchError):
        bench.linearity(ideal[:63])
    with pytest.raises(bench.BenchError):
        bench.linearity(ideal[::-1])


def test_worst_picks_the_larger_magnitude_in_either_order():
    assert bench.worst({"a": 0.2, "b": -0.9}) == ("b", -0.9)
    assert bench.worst({"a": -0.9, "b": 0.2}) == ("a", -0.9)
    assert bench.worst({"a": 0.5, "b": 0.5})[0] == "a"


def test_plusargs_carry_both_channels_in_the_model_units():
    parameters = {"weights_units": dict(NOMINAL), "ctotal_units": 232.9,
                  "weights_b_units": dict(NOMINAL, bit5=31.5), "ctotal_b_units": 233.4,
                  "offset_top_mv": 0.44, "offset_top_b_mv": -0.3, "noise_top_uvrms": 186.0,
                  "energy_a_pj": 4.1, "energy_b_pj": 3.2, "attenuation_b": 0.97,
                  "decision_delay_ns": 9.1, "latch_tau_ns": 0.45}
    values = dict(argument[1:].split("=") for argument in bench.plusargs(parameters))
    assert float(values["weight_bit5_b"]) == 31.5 and float(values["weight_bit5"]) == 32.0
    assert float(values["ctotal_b"]) == 233.4
    assert float(values["offset_top"]) == pytest.approx(0.44e-3)
    assert float(values["offset_top_b"]) == pytest.approx(-0.3e-3)
    assert float(values["noise_top"]) == pytest.approx(186e-6)
    assert float(values["energy_conversion"]) == pytest.approx(4.1e-12)
    assert float(values["energy_conversion_b"]) == pytest.approx(3.2e-12)
    assert float(values["attenuation_b"]) == 0.97
    assert float(values["decision_delay"]) == 9.1 and float(values["latch_tau"]) == 0.45


def test_trip_points_table_has_both_channels(tmp_path):
    rising = np.linspace(0.8, 1.4, 64)
    sweep = {"a": (rising, rising - 0.019), "b": (rising + 1e-3, rising - 0.018)}
    path = tmp_path / "trip_points.csv"
    bench.write_trip_points(path, VREF, sweep, {"a": {0: 0.8004, 15: 0.9431}, "b": {48: 1.2578}})
    lines = path.read_text().splitlines()
    assert lines[0] == "code,ideal_v,model_v,model_release_v,transistor_v,model_b_v,model_b_release_v,transistor_b_v"
    assert len(lines) == 65
    assert lines[1].split(",")[4] == "0.800400" and lines[1].split(",")[7] == ""
    assert lines[49].split(",")[7] == "1.257800" and lines[49].split(",")[4] == ""
    assert float(lines[33].split(",")[5]) == pytest.approx(rising[32] + 1e-3, abs=1e-6)


def test_model_sweep_nominal_and_swapped_on_one_channel(tmp_path):
    parameters = {"weights_units": dict(NOMINAL), "ctotal_units": 210.0,
                  "weights_b_units": dict(NOMINAL, bit3=16.0, bit4=8.0), "ctotal_b_units": 210.0}
    sweep = bench.sweep_model(parameters, tmp_path)
    rising, release = sweep["a"]
    assert rising[0] == pytest.approx(0.8, abs=1e-6)
    assert rising[63] == pytest.approx(1.4, abs=1e-6)
    assert rising[32] - release[32] == pytest.approx(2 * VREF / 63, abs=1e-6)
    assert np.max(np.abs(bench.linearity(rising)[0])) < 1e-3
    assert np.max(np.abs(bench.linearity(sweep["b"][0])[0])) == pytest.approx(16.0, abs=0.05)
    assert (tmp_path / "model.plusargs").read_text().count("+weight_bit3_b=16") == 1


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
