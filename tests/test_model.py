# ==============================================================================
# test_model.py   Error model, SNDR code and record files
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import blocks, corner, netlist, sar, spectrum  # noqa: E402
from model.spice import SimulationError, measures, run  # noqa: E402

UNITS = np.array([256, 128, 64, 32, 16, 8, 4, 2, 1, 1], dtype=float)
SAMPLES = 4096
CYCLES = spectrum.coherent_cycles(SAMPLES, 100e3, 23e3)
FULL_SCALE = 1.5
AMPLITUDE = FULL_SCALE * 10 ** (-1 / 20)
LSB = 2 * FULL_SCALE / 1024


def ideal_parameters(**changes):
    values = dict(vref=1.5, vcm=1.0, temp_c=27.0, group_farads=UNITS * 10e-15,
                  group_sigma=np.zeros(10), parasitic_farads=350e-15,
                  offset_volts=0.0, noise_volts=0.0, settle_residue=0.0)
    values.update(changes)
    return sar.Parameters(**values)


def quantize(volts):
    """Ideal mid-rise 10-bit quantizer of the converter's transfer."""
    return np.clip(np.floor(512 * volts / FULL_SCALE + 512), 0, 1023)


# ------------------------------------------------------------------------------
# SNDR on synthesized sines
# ------------------------------------------------------------------------------

def test_cycles_are_odd_and_near_23_khz():
    assert CYCLES == 943
    assert CYCLES * 100e3 / SAMPLES == pytest.approx(23022.46, abs=0.01)
    assert spectrum.coherent_cycles(8192, 100e3, 23e3) % 2 == 1


def test_ideal_quantizer_gives_the_textbook_figure():
    codes = quantize(spectrum.sine(SAMPLES, CYCLES, AMPLITUDE))
    # 6.02 N + 1.76 dB less the 1 dB back-off
    assert spectrum.sndr_db(codes, CYCLES) == pytest.approx(60.96, abs=0.15)


@pytest.mark.parametrize("noise_lsb", [0.5, 1.0])
def test_known_added_noise(noise_lsb):
    generator = np.random.default_rng(7)
    volts = spectrum.sine(SAMPLES, CYCLES, AMPLITUDE) + noise_lsb * LSB * generator.standard_normal(SAMPLES)
    codes = quantize(volts)
    expected = 10 * math.log10((AMPLITUDE ** 2 / 2) / (LSB ** 2 / 12 + (noise_lsb * LSB) ** 2))
    assert spectrum.sndr_db(codes, CYCLES) == pytest.approx(expected, abs=0.3)


def test_doubled_noise_power_costs_three_db():
    generator = np.random.default_rng(11)
    noise = generator.standard_normal(SAMPLES) * 1e-3
    signal = spectrum.sine(SAMPLES, CYCLES, 1.0)
    once = spectrum.sndr_db(signal + noise, CYCLES)
    twice = spectrum.sndr_db(signal + math.sqrt(2) * noise, CYCLES)
    assert once - twice == pytest.approx(3.01, abs=0.02)
    # signal power, not amplitude: 1 V and 1 mV rms white noise is 57 dB
    assert once == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.3)


def test_leaked_harmonic_counts_as_distortion():
    signal = spectrum.sine(SAMPLES, CYCLES, 1.0)
    third = spectrum.sine(SAMPLES, (3 * CYCLES) % SAMPLES, 10 ** (-50 / 20))
    fine = np.round((signal + third) * 2 ** 20) / 2 ** 20
    assert spectrum.sndr_db(fine, CYCLES) == pytest.approx(50.0, abs=0.05)


def test_wrong_bin_fails():
    codes = quantize(spectrum.sine(SAMPLES, CYCLES, AMPLITUDE))
    with pytest.raises(spectrum.RecordError, match="largest bin"):
        spectrum.sndr_db(codes, CYCLES + 2)


@pytest.mark.parametrize("cycles", [942, 0, 2049])
def test_incoherent_cycle_count_fails(cycles):
    codes = quantize(spectrum.sine(SAMPLES, CYCLES, AMPLITUDE))
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr_db(codes, cycles)


@pytest.mark.parametrize("codes", [np.zeros(4000), np.zeros(32), np.full(4096, np.nan), np.zeros((64, 64))])
def test_garbled_codes_fail(codes):
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr_db(codes, 15)


def test_record_round_trip(tmp_path):
    codes = quantize(spectrum.sine(SAMPLES, CYCLES, AMPLITUDE)).astype(int)
    path = tmp_path / "record.txt"
    spectrum.write_record(path, codes, CYCLES)
    read, cycles = spectrum.read_record(path)
    assert cycles == CYCLES
    assert np.array_equal(read, codes)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError, match="no record"):
        spectrum.read_record(tmp_path / "record.txt")


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_short.txt", "record_no_cycles.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(CASES / name)


# ------------------------------------------------------------------------------
# Converter equations
# ------------------------------------------------------------------------------

def test_nominal_model_is_the_ideal_transfer():
    # a grid that steps past the transitions, never onto one
    volts = np.linspace(-1.55, 1.55, 20001) + LSB / 7
    codes = sar.Converter(ideal_parameters()).convert(volts)
    assert np.array_equal(codes, quantize(volts))


def test_offset_moves_every_transition_by_its_input_referred_value():
    offset = 2 * LSB
    params = ideal_parameters(offset_volts=offset)
    volts = np.linspace(-1.0, 1.0, 4001)
    codes = sar.Converter(params).convert(volts)
    # threshold at the pins over the attenuation, at the input
    assert np.array_equal(codes, quantize(volts - offset / params.attenuation))


def test_group_error_opens_a_gap_at_its_own_transition():
    units = UNITS.copy()
    units[2] = 65                                     # one unit too many on B7
    params = ideal_parameters(group_farads=units * 10e-15)
    volts = np.linspace(-1.5, 1.5, 200001)
    codes = sar.Converter(params).convert(volts)
    widths = np.bincount(codes, minlength=1024)[1:-1]
    nominal = np.bincount(sar.Converter(ideal_parameters()).convert(volts), minlength=1024)[1:-1]
    assert nominal.min() > 0
    assert widths.min() == 0                          # missing codes


def test_settling_residue_moves_codes_only_when_large():
    volts = np.linspace(-1.4, 1.4, 2001) + LSB / 7
    settled = sar.Converter(ideal_parameters(settle_residue=1e-6)).convert(volts)
    slow = sar.Converter(ideal_parameters(settle_residue=0.02)).convert(volts)
    assert np.array_equal(settled, quantize(volts))
    assert np.count_nonzero(slow != settled) > 0


def test_noise_and_mismatch_are_seeded():
    params = ideal_parameters(noise_volts=300e-6, group_sigma=np.full(10, 0.002))
    volts = spectrum.sine(SAMPLES, CYCLES, AMPLITUDE)
    first = sar.Converter(params, *[np.random.default_rng(3)] * 2).convert(volts)
    again = sar.Converter(params, *[np.random.default_rng(3)] * 2).convert(volts)
    other = sar.Converter(params, *[np.random.default_rng(4)] * 2).convert(volts)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_comparator_noise_costs_no_more_than_the_same_noise_at_the_input():
    # A wrong decision leaves at most the residue it was made on, so noise at
    # the comparator costs less than the same noise added to the input.
    volts = spectrum.sine(SAMPLES, CYCLES, AMPLITUDE)
    figures = []
    for noise in (1.0 * LSB, 2.0 * LSB):
        params = ideal_parameters(noise_volts=noise)
        codes = sar.Converter(params, noise=np.random.default_rng(5)).convert(volts)
        referred = noise / params.attenuation
        at_input = 10 * math.log10((AMPLITUDE ** 2 / 2) / (LSB ** 2 / 12 + referred ** 2))
        figures.append(spectrum.sndr_db(codes, CYCLES))
        assert at_input < figures[-1] < at_input + 3.5
    assert figures[1] < figures[0] - 3


def test_ktc_of_a_5_pf_plate():
    params = ideal_parameters(temp_c=85.0)
    kelvin = 358.15
    assert params.ktc_volts == pytest.approx(math.sqrt(1.380649e-23 * kelvin / (5.12e-12 + 350e-15)))


def test_ideal_code_clips():
    assert sar.ideal_code(1.6, 1.5) == 1023
    assert sar.ideal_code(-1.6, 1.5) == 0
    assert sar.ideal_code(0.0, 1.5) == 512


# ------------------------------------------------------------------------------
# Netlist and block figures
# ------------------------------------------------------------------------------

def test_groups_from_a_netlist():
    groups = netlist.dac_groups(CASES / "cdac_b8_127.spice")
    assert [group.units for group in groups] == [256, 127, 64, 32, 16, 8, 4, 2, 1, 1]
    assert groups[0].width_um == pytest.approx(2.086)


@pytest.mark.parametrize("name", ["cdac_no_subckt.spice", "cdac_garbled_value.spice"])
def test_unreadable_netlist_fails(name):
    with pytest.raises(netlist.NetlistError):
        netlist.dac_groups(CASES / name)


def test_missing_group_fails(tmp_path):
    text = (CASES / "cdac_b8_127.spice").read_text()
    path = tmp_path / "cdac.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XCB5")))
    with pytest.raises(netlist.NetlistError, match="B5"):
        netlist.dac_groups(path)


def test_group_sigma_follows_area_and_mult():
    groups = netlist.dac_groups(CASES / "cdac_b8_127.spice")
    sigma = blocks.group_sigma(groups)
    assert sigma[-1] == pytest.approx(0.0047 / 2.086)
    assert sigma[0] == pytest.approx(0.0047 / 2.086 / 16)


def test_counts_against_simulated_values():
    groups = netlist.dac_groups(CASES / "cdac_b8_127.spice")
    units = np.array([group.units for group in groups], dtype=float)
    assert corner.check_counts(groups, units * 10e-15) == pytest.approx(10e-15)
    wrong = units * 10e-15
    wrong[1] = 10e-15                                 # one unit, as mult alone would give
    with pytest.raises(SimulationError):
        corner.check_counts(groups, wrong)


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_is_the_midpoint_of_the_flip(order):
    # pins given rising and falling, as the sweep may run either way
    pins = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])[::order] * 1e-3
    decided = pins > 0.4e-3
    assert blocks.threshold(pins, decided) == pytest.approx(0.5e-3)
    decided = pins > -1.6e-3
    assert blocks.threshold(pins, decided) == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_of_a_mixed_band_fails(order):
    # the sign-off's trapezoidal run at code 25 decided like this
    pins = np.array([-2.52, -2.08, -1.63, -1.31, -0.89, -0.44, 0.01, 0.48, 1.07, 1.51, 1.96, 2.26])[::order] * 1e-3
    decided = np.array([0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1], dtype=bool)[::order]
    with pytest.raises(SimulationError, match="not monotonic"):
        blocks.threshold(pins, decided)


def test_threshold_of_a_single_stray_decision_fails():
    pins = np.array([-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0]) * 1e-3
    decided = np.array([0, 0, 1, 0, 1, 1, 1], dtype=bool)
    with pytest.raises(SimulationError, match="not monotonic"):
        blocks.threshold(pins, decided)


def test_threshold_of_a_reversed_flip_fails():
    # high below the flip and low above it is a swapped sign, never a threshold
    pins = np.array([-2.0, -1.0, 0.0, 1.0, 2.0]) * 1e-3
    with pytest.raises(SimulationError, match="not monotonic"):
        blocks.threshold(pins, pins < 0.4e-3)


@pytest.mark.parametrize("high", [True, False])
def test_threshold_without_a_flip_fails(high):
    with pytest.raises(SimulationError, match="never moved"):
        blocks.threshold([1e-3, 2e-3, 3e-3], [high] * 3)


@pytest.mark.parametrize("pins, decided", [([1e-3, 2e-3], [False]), ([], []), ([float("nan"), 1e-3], [False, True])])
def test_threshold_of_garbled_sweeps_fails(pins, decided):
    with pytest.raises(SimulationError):
        blocks.threshold(pins, decided)


def test_dac_offset_widens_only_a_sweep_that_never_moves(monkeypatch):
    calls = []

    def sweep(folder, header, netlist, code, farads, window, decisions):
        calls.append((window, decisions))
        pins = np.linspace(-window, window, decisions)
        return pins, list(pins > 5e-3)
    monkeypatch.setattr(blocks, "offset_sweep", sweep)
    assert blocks.dac_offset("f", "h", "n", 512, UNITS) == pytest.approx(5e-3, abs=1.2e-3)
    assert calls == [(4e-3, 8), (12e-3, 12)]
    calls.clear()
    assert blocks.dac_offset("f", "h", "n", 512, UNITS) == pytest.approx(5e-3, abs=1.2e-3)
    with pytest.raises(SimulationError, match="never moved"):
        blocks.dac_offset("f", "h", "n", 512, UNITS, sweeps=((2e-3, 8), (4e-3, 8)))


def test_dac_offset_fails_a_mixed_first_sweep(monkeypatch):
    calls = []

    def sweep(folder, header, netlist, code, farads, window, decisions):
        calls.append(window)
        return [-2e-3, -1e-3, 0.0, 1e-3, 2e-3], [False, True, False, True, True]
    monkeypatch.setattr(blocks, "offset_sweep", sweep)
    with pytest.raises(SimulationError, match="not monotonic"):
        blocks.dac_offset("f", "h", "n", 512, UNITS)
    assert calls == [4e-3]


def test_first_sweep_steps_past_the_comparators_repeatability():
    # coarser than the 0.45 mV band the comparator leaves, finer than a third of an LSB
    window, decisions = blocks.SWEEPS[0]
    assert 0.6e-3 < 2 * window / (decisions + 0.5) < 1e-3
    assert [window for window, _ in blocks.SWEEPS] == sorted(window for window, _ in blocks.SWEEPS)


def test_threshold_decks_integrate_with_gear():
    offset = blocks.offset_deck("h.spice", "n.spice", 25, UNITS * 10e-15, 3e-3)
    settling = blocks.settling_deck("h.spice", "n.spice")
    for deck in (offset, settling):
        assert ".options method=gear" in deck
        assert deck.index(".options method=gear") < deck.index(".tran")
    # the sweep's tighter truncation error, which the 20 ps reference asked for
    assert ".options trtol=1" in offset


def test_threshold_deck_measures_each_decision_inside_its_cycle():
    deck = blocks.offset_deck("h.spice", "n.spice", 25, UNITS * 10e-15, 3e-3, decisions=12)
    edges = blocks.sweep_edges(12)
    assert len(edges) == 24
    stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
    for index in range(12):
        primed, edge = edges[2 * index], edges[2 * index + 1]
        forced = float(re.search(rf"qp_{index} find v\(cmp\) at=(\S+)", deck)[1])
        pin = float(re.search(rf"vn_{index} find v\(xadc.topn\) at=(\S+)", deck)[1])
        decision = float(re.search(rf"q_{index} find v\(cmp\) at=(\S+)", deck)[1])
        assert primed < forced < primed + blocks.SWEEP_CYCLE / 2 < edge - 5e-9 < pin < edge < decision
        assert decision < edge + blocks.SWEEP_CYCLE / 2 <= stop
    assert f"q_12 " not in deck
    # only what the measures read is saved
    assert ".save v(xadc.topn) v(xadc.topp) v(cmp) v(vdd)" in deck


def test_priming_follows_the_ninth_decision():
    # code 998 kept B1 (high), code 25 cleared it (low)
    assert blocks.priming_high(998) is True
    assert blocks.priming_high(25) is False
    high = blocks.offset_deck("h.spice", "n.spice", 998, UNITS * 10e-15, 3e-3, decisions=4)
    low = blocks.offset_deck("h.spice", "n.spice", 25, UNITS * 10e-15, 3e-3, decisions=4)
    # a higher P reference lowers V(INP) - V(INN), so a high priming decision lowers it
    assert f"prime={-blocks.PRIME_VOLTS}" in high and f"prime={blocks.PRIME_VOLTS}" in low
    for deck in (high, low):
        pulse = re.search(r"vprimep vrefps vrefpa pulse\(0 \{prime\} (\S+) 2n 2n (\S+) \{2\*tcyc\}\)", deck)
        assert pulse and float(pulse[1]) == pytest.approx(blocks.sweep_edges(4)[0] - blocks.PRIME_LEAD)
        assert float(pulse[2]) == pytest.approx(blocks.PRIME_LEAD + blocks.PRIME_HOLD)
        assert "vprimen vrefns vrefna pulse(0 {-prime} " in deck


def sweep_log(forced, decisions, supply=1.8):
    lines = [f"v_supply = {supply}"]
    for index, (primed, high) in enumerate(zip(forced, decisions)):
        lines += [f"qp_{index} = {supply if primed else 0.0}", f"q_{index} = {supply if high else 0.0}",
                  f"vn_{index} = {1.0 + index * 1e-3}", f"vp_{index} = 1.0"]
    return "\n".join(lines) + "\n"


def test_sweep_fails_when_a_priming_decision_goes_the_other_way(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", lambda folder, name, deck: sweep_log([False, True, False], [False, True, True]))
    with pytest.raises(SimulationError, match="priming decision 1"):
        blocks.offset_sweep(tmp_path, "h.spice", "n.spice", 25, UNITS * 10e-15, 3e-3, decisions=3)
    monkeypatch.setattr(blocks, "run", lambda folder, name, deck: sweep_log([True] * 3, [False, True, True]))
    with pytest.raises(SimulationError, match="priming decision 0"):
        blocks.offset_sweep(tmp_path, "h.spice", "n.spice", 25, UNITS * 10e-15, 3e-3, decisions=3)
    monkeypatch.setattr(blocks, "run", lambda folder, name, deck: sweep_log([False] * 3, [False, True, True]))
    pins, decided = blocks.offset_sweep(tmp_path, "h.spice", "n.spice", 25, UNITS * 10e-15, 3e-3, decisions=3)
    assert decided == [False, True, True] and pins == pytest.approx([0.0, 1e-3, 2e-3])


def test_state_words_of_the_tenth_decision():
    word_p, word_n = blocks.state_words(998)
    assert word_p == 0b1111100111
    assert word_n == 0b0000011001


def test_level_of_the_tenth_decision():
    word_p, word_n = blocks.state_words(998)
    nominal = blocks.level_ratio(UNITS * 10e-15, word_p, word_n)
    assert nominal == pytest.approx((2 * 499 - 511) / 512)
    heavy = UNITS.copy()
    heavy[2] = 65
    # B7 is high in the P word and low in the N word, so a heavier B7 raises the level
    assert blocks.level_ratio(heavy * 10e-15, word_p, word_n) > nominal


def test_split_analog_moves_only_the_n_drivers():
    text = blocks.split_analog()
    drivers_n = [line for line in text.splitlines() if line.startswith("XDN")]
    drivers_p = [line for line in text.splitlines() if line.startswith("XDP")]
    assert drivers_n and all(line.split()[3] == "VREFN" for line in drivers_n)
    assert drivers_p and all(line.split()[3] == "VREF" for line in drivers_p)


def test_measures_refuses_failed_and_repeated_lines():
    assert measures("c_top = 5.4e-12\n") == {"c_top": 5.4e-12}
    with pytest.raises(SimulationError):
        measures("c_top = 1\nc_top = 2\n")
    with pytest.raises(SimulationError):
        measures(".meas tran vd_0 find v(x) at=1u failed!\n")


def test_run_without_the_signoff_start_up_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SimulationError, match="SPICE_USERINIT_DIR"):
        run(tmp_path, "deck", "title\n.end\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="SPICE_USERINIT_DIR"):
        run(tmp_path, "deck", "title\n.end\n")
    assert not (tmp_path / ".spiceinit").exists()
