import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the model package, not bench/model.py, which conftest puts on the path first
sys.path.insert(0, str(ROOT))

import numpy as np
import pytest

from model.blocks import balance, band_noise, decision_noise, rising_crossing, stage2_level, unit_current
from model.offset import (BINARY, BITS, COUNTS, OFFSET_DEVICES, THERMOMETER, ZERO, Dac, Population, dac_difference,
                          deviations, from_operating_point, offset_sigma, offsets, unit_sigma, worst)
from model.parameters import ModelError, Parameters, read_parameters, write_parameters
from model.application import advanced_counts, best_advance, opening_current, opening_offsets, summary
from model.ramp import Ramp, crossing_delays, dc_gain, group_delay, read_delays, shunt, write_ramp
from model.records import application, drift, linearity
from model.trim import centred_search, residual_tail, residuals, search, trim_yield, worst_of_groups

CASES = ROOT / "tests/cases"
STEP = 0.25e-3


@pytest.fixture
def parameters():
    return read_parameters(CASES / "model_parameters.json")


# parameter file

def test_parameter_file_reads_and_gives_the_step(parameters):
    assert parameters.i0 == pytest.approx(25e-9)
    assert parameters.gm1 == pytest.approx(200e-6)
    assert parameters.step == pytest.approx(STEP)


def test_parameter_file_round_trip(parameters, tmp_path):
    write_parameters(parameters, tmp_path / "parameters.json")
    assert read_parameters(tmp_path / "parameters.json") == parameters


@pytest.mark.parametrize("name", ["model_parameters_missing_gm1.json", "model_parameters_nan.json",
                                  "model_parameters_truncated.json", "model_parameters_text.json",
                                  "model_parameters_absent.json"])
def test_garbled_parameter_file_fails(name):
    with pytest.raises(ModelError):
        read_parameters(CASES / name)


def test_parameter_file_with_unknown_entry_fails(tmp_path):
    (tmp_path / "extra.json").write_text((CASES / "model_parameters.json").read_text().replace(
        '"temp"', '"vdd": 1.2, "temp"'))
    with pytest.raises(ModelError):
        read_parameters(tmp_path / "extra.json")


@pytest.mark.parametrize("change", [{"i0": -25e-9}, {"gm1": -200e-6}, {"noise_rms": -1e-6}, {"gm1": float("inf")},
                                    {"i0": True}])
def test_impossible_parameters_fail(parameters, change):
    with pytest.raises(ModelError):
        replace(parameters, **change)


# offset against code

def test_nominal_dac_is_linear():
    assert np.array_equal(dac_difference(), 2 * COUNTS - 64)


def test_linear_dac_gives_one_step_at_every_code(parameters):
    table = offsets(parameters)
    assert table[ZERO] == pytest.approx(0.4e-3)
    assert np.allclose(table[:-1] - table[1:], STEP, rtol=1e-12)
    # raising the code lowers Vos
    assert table[0] == pytest.approx(0.4e-3 + 32 * STEP)
    assert table[63] == pytest.approx(0.4e-3 - 31 * STEP)


def test_one_segment_error_moves_its_transitions(parameters):
    errors = np.array([0, 0, 0, 0.1, 0, 0])
    table = offsets(parameters, errors)
    steps = table[:-1] - table[1:]
    # count 7 to 8 turns the 8-unit segment on and 7 units off; 15 to 16 turns it off again
    assert steps[7] == pytest.approx(1.8 * STEP)
    assert steps[15] == pytest.approx(0.2 * STEP)
    assert steps[39] == pytest.approx(1.8 * STEP)
    untouched = [count for count in range(63) if BITS[count, 3] == BITS[count + 1, 3]]
    assert np.allclose(steps[untouched], STEP)
    # at code 0 the segment sits on foldn, 0.8 units short of balance
    assert table[ZERO] == pytest.approx(0.4e-3 + 0.8 * STEP / 2)


def test_balance_unit_error_shifts_every_code(parameters):
    shifted = offsets(parameters, np.zeros(6), 0.5) - offsets(parameters)
    assert np.allclose(shifted, 0.5 * STEP / 2)


@pytest.mark.parametrize("errors", [np.zeros(5), np.zeros((3, 7)), np.array([0, 0, np.nan, 0, 0, 0])])
def test_garbled_segment_errors_fail(parameters, errors):
    with pytest.raises(ModelError):
        offsets(parameters, errors)


def test_population_follows_the_kit_coefficients(parameters):
    # hand figures: pair 0.45 mV, folding sources 0.67 mV, load mirror 1.06 mV; unit 3.3 %
    assert offset_sigma() == pytest.approx(1.334e-3, rel=0.01)
    assert unit_sigma() == pytest.approx(0.0334, rel=0.01)
    population = Population(20000, 5)
    assert np.std(population.segment_errors[:, 0]) == pytest.approx(unit_sigma(), rel=0.03)
    assert np.std(population.segment_errors[:, 5]) == pytest.approx(unit_sigma() / np.sqrt(32), rel=0.03)
    assert np.std(population.mismatch) == pytest.approx(offset_sigma(), rel=0.03)
    again = Population(20000, 5)
    assert np.array_equal(population.offsets(parameters), again.offsets(parameters))


def test_centring_unit_raises_every_offset_by_its_own_half_step(parameters):
    assert np.allclose(offsets(parameters, centre=True) - offsets(parameters), STEP / 2)
    errors = np.zeros((2, 6))
    shifted = offsets(parameters, errors, np.zeros(2), 0.0, True, np.array([0.1, -0.2])) - offsets(parameters, errors)
    assert np.allclose(shifted[0], 1.1 * STEP / 2) and np.allclose(shifted[1], 0.8 * STEP / 2)
    # the unit's error acts only while centre is high
    assert np.allclose(offsets(parameters, centre_error=0.5), offsets(parameters))


@pytest.mark.parametrize("change", [{"centre_error": np.array([0.1, 0.2])}, {"centre_error": np.nan},
                                    {"centre": 1}])
def test_garbled_centring_unit_fails(parameters, change):
    with pytest.raises(ModelError):
        offsets(parameters, **change)


def test_population_keeps_its_draws_and_adds_the_centring_unit(parameters):
    population = Population(20000, 5)
    generator = np.random.default_rng(5)
    assert np.array_equal(population.segment_errors, generator.standard_normal((20000, 6)) * unit_sigma()
                          / np.sqrt(2 ** np.arange(6)))
    assert np.array_equal(population.balance_error, generator.standard_normal(20000) * unit_sigma())
    assert np.array_equal(population.mismatch, generator.standard_normal(20000) * offset_sigma())
    assert np.std(population.centre_error) == pytest.approx(unit_sigma(), rel=0.03)
    moved = population.offsets(parameters, centre=True) - population.offsets(parameters)
    assert np.allclose(moved, (1 + population.centre_error[:, None]) * STEP / 2)


def test_thermometer_dac_is_linear_and_carries_16_against_15(parameters):
    assert np.array_equal(dac_difference(dac=THERMOMETER), 2 * COUNTS - 64)
    errors = np.array([0, 0, 0, 0, 0, 0.1, 0])
    steps = -np.diff(offsets(parameters, errors, dac=THERMOMETER))
    # the second 16-unit segment turns on at count 32 and stays on
    assert steps[31] == pytest.approx(2.6 * STEP)
    assert np.allclose(np.delete(steps, 31), STEP)
    with pytest.raises(ModelError):
        offsets(parameters, np.zeros(6), dac=THERMOMETER)
    with pytest.raises(ModelError):
        Dac("short", np.array([1, 2, 4, 8, 16, 31]), BITS)
    assert Population(10, 1, dac=THERMOMETER).segment_errors.shape == (10, 7)
    assert BINARY.weights.sum() == 63


POINTS = {"input pair": (180e-6, -9.0e-6), "folding source": (400e-6, 22.5e-6), "load mirror": (216e-6, -13.5e-6),
          "unit": (0.5e-6, 25e-9)}


def test_operating_point_sets_the_ratios():
    devices, unit = from_operating_point(POINTS)
    assert devices["input pair"]["gm_ratio"] == pytest.approx(1.0)
    assert devices["input pair"]["current_ratio"] == pytest.approx(0.05)
    assert devices["folding source"]["gm_ratio"] == pytest.approx(400 / 180)
    assert devices["folding source"]["current_ratio"] == pytest.approx(0.125)
    assert devices["load mirror"]["gm_ratio"] == pytest.approx(1.2)
    assert devices["load mirror"]["current_ratio"] == pytest.approx(0.075)
    assert unit == pytest.approx(20.0)
    assert devices["folding source"]["area"] == OFFSET_DEVICES["folding source"]["area"]
    # a doubled load mirror gm raises its share of the offset
    doubled = from_operating_point({**POINTS, "load mirror": (432e-6, -13.5e-6)})[0]
    assert offset_sigma(doubled) > offset_sigma(devices)


@pytest.mark.parametrize("change", [{"unit": (np.nan, 25e-9)}, {"load mirror": (216e-6, np.inf)},
                                    {"input pair": (0.0, 9e-6)}, {"folding source": (-400e-6, 22.5e-6)},
                                    {"unit": (0.5e-6,)}, {"extra": (1e-6, 1e-6)}])
def test_garbled_operating_point_fails(change):
    with pytest.raises(ModelError):
        from_operating_point({**POINTS, **change})
    missing = dict(POINTS)
    del missing["unit"]
    with pytest.raises(ModelError):
        from_operating_point(missing)


def test_drift_scales_the_trim_and_keeps_the_mismatch(parameters):
    population = Population(4, 7)
    hot = replace(parameters, i0=1.5 * parameters.i0, vos_systematic=parameters.vos_systematic + 0.1e-3)
    room_table = population.offsets(parameters)
    counts = np.array([32, 40, 20, 32])
    change = drift(room_table, population.offsets(hot), counts)
    moved = dac_difference(population.segment_errors, population.balance_error)[np.arange(4), counts]
    assert np.allclose(change, 0.1e-3 - moved * 0.5 * parameters.i0 / parameters.gm1)
    # a nominal part at code 8 loses half of its 8 steps
    assert drift(offsets(parameters)[None], offsets(hot)[None], np.array([40]))[0] == pytest.approx(0.1e-3 - 4 * STEP)


def test_linearity_of_a_linear_and_a_split_dac(parameters):
    steps, dnl = linearity(offsets(parameters)[None])
    assert np.allclose(steps, STEP) and np.allclose(dnl, 0)
    steps, dnl = linearity(offsets(parameters, np.array([[0, 0, 0, 0, 0, -0.05]])))
    assert np.argmin(dnl[0]) == 31 and dnl[0, 31] < -0.5
    with pytest.raises(ModelError):
        linearity(offsets(parameters)[None, ::-1])


# model against transistors

@pytest.mark.parametrize("place, size", [(0, 0.03e-3), (0, -0.03e-3), (63, 0.03e-3), (63, -0.03e-3)])
def test_largest_model_error_found_anywhere_and_either_sign(parameters, place, size):
    model = offsets(parameters)
    transistors = model.copy()
    transistors[place] -= size
    transistors[63 - place] -= size / 3
    deviation = deviations(model, transistors)
    assert deviation[place] == pytest.approx(size)
    assert worst(deviation) == pytest.approx(abs(size))


@pytest.mark.parametrize("values", [[0.1, -0.3], [-0.3, 0.1], [0.3, -0.1], [-0.1, 0.3]])
def test_worst_in_both_orders(values):
    assert worst(values) == pytest.approx(0.3)


def test_garbled_comparison_fails(parameters):
    model = offsets(parameters)
    with pytest.raises(ModelError):
        deviations(model, model[:63])
    with pytest.raises(ModelError):
        deviations(model, np.where(COUNTS == 5, np.nan, model))
    with pytest.raises(ModelError):
        worst([])


# search and yield

@pytest.mark.parametrize("untrimmed, expected", [(1.0e-3, 36), (-1.0e-3, 27), (0.1e-3, 32), (50e-3, 63),
                                                  (-50e-3, 0)])
def test_search_without_noise_ends_at_the_last_positive_offset(parameters, untrimmed, expected):
    table = offsets(replace(parameters, vos_systematic=untrimmed))[None]
    count = search(table)[0]
    assert count == expected
    positive = np.nonzero(table[0] > 0)[0]
    assert count == (positive.max() if positive.size else 0)


def test_search_on_many_parts_matches_the_last_positive_count(parameters):
    table = Population(2000, 11).offsets(parameters)
    counts = search(table)
    last = np.array([np.nonzero(row > 0)[0].max(initial=0) for row in table])
    monotonic = np.all(np.diff(table, axis=1) < 0, axis=1)
    assert np.array_equal(counts[monotonic], last[monotonic])
    left = residuals(table, counts)[monotonic & (counts > 0) & (counts < 63)]
    assert np.all((left > 0) & (left < 2 * STEP))


def test_search_noise_needs_a_seed_and_repeats(parameters):
    table = Population(500, 3).offsets(parameters)
    with pytest.raises(ModelError):
        search(table, 50e-6)
    assert np.array_equal(search(table, 50e-6, seed=4), search(table, 50e-6, seed=4))
    # noise far above the step scatters the result, so some parts end elsewhere
    assert np.any(search(table, 2e-3, seed=4) != search(table))


@pytest.mark.parametrize("table", [np.zeros((3, 63)), np.zeros(64), np.full((2, 64), np.nan)])
def test_search_refuses_garbled_offsets(table):
    with pytest.raises(ModelError):
        search(table)


@pytest.mark.parametrize("untrimmed", [1.0e-3, -1.0e-3, 0.13e-3, -2.51e-3])
def test_centred_search_leaves_half_a_step_either_way(parameters, untrimmed):
    table = offsets(replace(parameters, vos_systematic=untrimmed))[None]
    centred = offsets(replace(parameters, vos_systematic=untrimmed), centre=True)[None]
    counts, left = centred_search(centred, table)
    assert counts[0] == search(centred)[0]
    assert -STEP / 2 < left[0] <= STEP / 2
    assert left[0] == pytest.approx(table[0, counts[0]])
    # the plain search leaves 0 to 1 step on the same part
    assert 0 < residuals(table, search(table))[0] <= STEP


def test_centred_search_refuses_mismatched_tables(parameters):
    table = offsets(parameters)[None]
    with pytest.raises(ModelError):
        centred_search(np.vstack([table, table]), table)


def test_residual_tail_known_answer_in_both_orders():
    values = np.concatenate([np.full(90, 0.1e-3), np.full(9, -0.45e-3), [0.6e-3]])
    for order in (values, values[::-1]):
        figures = residual_tail(order, group=10, confidence=50)
        assert figures["p50"] == pytest.approx(0.1e-3)
        assert figures["above_0.0004"] == pytest.approx(10.0)
        assert figures["above_0.0005"] == pytest.approx(1.0)
        assert figures["p99.99"] == pytest.approx(0.6e-3, rel=0.01)
    assert np.allclose(worst_of_groups(values, 10)[:9], 0.1e-3)
    assert worst_of_groups(values, 10)[9] == pytest.approx(0.6e-3)
    assert worst_of_groups(values[::-1], 10)[0] == pytest.approx(0.6e-3)
    assert worst_of_groups(values[:25], 10).shape == (2,)


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [[0.1, 0.2]]])
def test_residual_tail_refuses_garbled_input(values):
    with pytest.raises(ModelError):
        residual_tail(values)
    with pytest.raises(ModelError):
        worst_of_groups(values, 1)


def test_yield_counts_the_window_and_saturation():
    table = np.zeros((4, 64))
    table[0, 10] = 0.2e-3
    table[1, 10] = 0.7e-3
    table[2, 10] = -0.4e-3
    table[3, 63] = 0.1e-3
    counts = np.array([10, 10, 10, 63])
    assert trim_yield(table, counts) == pytest.approx(50.0)
    assert trim_yield(table[::-1], counts[::-1]) == pytest.approx(50.0)
    with pytest.raises(ModelError):
        trim_yield(table, np.array([10, 10, 64, 0]))


# block results

def test_balance_finds_zero_and_slope():
    differential = np.linspace(-0.5e-3, 0.5e-3, 41)
    current = 170e-6 * (differential - 0.2e-3) + 3e-3 * (differential - 0.2e-3) ** 2
    zero, slope = balance(differential, current)
    assert zero == pytest.approx(0.2e-3, abs=1e-12)
    assert slope == pytest.approx(170e-6, rel=1e-6)


def test_balance_refuses_a_falling_current_and_garbled_sweeps():
    differential = np.linspace(-1e-3, 1e-3, 21)
    with pytest.raises(ModelError):
        balance(differential, -170e-6 * differential)
    with pytest.raises(ModelError):
        balance(differential[::-1], 170e-6 * differential[::-1])
    with pytest.raises(ModelError):
        balance(differential, 170e-6 * differential[:20])


def test_unit_current_from_the_count_ends():
    counts = np.array([0.0, 63.0])
    assert unit_current(counts, 1e-6 + 2 * 27e-9 * counts) == pytest.approx(27e-9)
    assert unit_current(np.arange(64.0), 2 * 27e-9 * np.arange(64.0)) == pytest.approx(27e-9)
    with pytest.raises(ModelError):
        unit_current(counts, -2 * 27e-9 * counts)
    with pytest.raises(ModelError):
        unit_current(np.array([0.0, 62.0]), np.array([0.0, 1e-6]))


def test_stage2_level_is_the_rising_crossing():
    pre = np.linspace(0.3, 1.1, 81)
    out = 1.2 / (1 + np.exp(-(pre - 0.75) / 0.005))
    assert stage2_level(pre, out, 1.2) == pytest.approx(0.75, abs=1e-3)
    with pytest.raises(ModelError):
        stage2_level(pre, out[::-1], 1.2)
    with pytest.raises(ModelError):
        rising_crossing(pre, np.full(81, np.nan), 0.6)


def test_band_noise_of_white_and_flicker_densities():
    frequency = np.logspace(3, 9, 121)
    white = np.full(frequency.size, 20e-9)
    assert band_noise(frequency, white, 10e3, 10e6) == pytest.approx(20e-9 * np.sqrt(10e6 - 10e3), rel=1e-9)
    flicker = 1e-6 / np.sqrt(frequency)
    assert band_noise(frequency, flicker, 10e3, 10e6) == pytest.approx(1e-6 * np.sqrt(np.log(1e3)), rel=1e-9)
    with pytest.raises(ModelError):
        band_noise(frequency, white, 100.0, 10e6)


def test_decision_noise_divides_the_output_by_the_low_frequency_gain():
    frequency = np.logspace(4, 9, 101)
    pole = 1e6
    gain = 150 / np.sqrt(1 + (frequency / pole) ** 2)
    referred = np.full(frequency.size, 20e-9)
    output = referred * gain
    # one pole: the output power above low is (density x 150)^2 pole (atan(top / pole) - atan(low / pole))
    low = 20e3
    power = (20e-9 * 150) ** 2 * pole * (np.arctan(1e9 / pole) - np.arctan(low / pole))
    expected = np.sqrt(power) / (150 / np.sqrt(1 + (low / pole) ** 2))
    assert decision_noise(frequency, output, referred, low) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(ModelError):
        decision_noise(frequency, output, -referred, low)
    with pytest.raises(ModelError):
        decision_noise(frequency[::-1], output, referred, low)


# delay on an input ramp

def _pole(frequency, *taus):
    response = np.ones_like(frequency, dtype=complex)
    for tau in taus:
        response = response / (1 + 2j * np.pi * frequency * tau)
    return response


def test_group_delay_adds_the_poles():
    frequency = np.logspace(5, 7, 21)
    assert group_delay(frequency, 15 * _pole(frequency, 9e-9, 2.5e-9)) == pytest.approx(11.5e-9, rel=1e-3)
    assert group_delay(frequency, 170e-6 * _pole(frequency, 2.5e-9)) == pytest.approx(2.5e-9, rel=1e-3)
    assert dc_gain(frequency, 15 * _pole(frequency, 9e-9)) == pytest.approx(15, rel=1e-3)


@pytest.mark.parametrize("change", ["inverted", "short", "nan", "falling"])
def test_group_delay_refuses_garbled_responses(change):
    frequency = np.logspace(5, 7, 21)
    response = _pole(frequency, 9e-9)
    if change == "inverted":
        response = -response
    elif change == "short":
        response = response[:-1]
    elif change == "nan":
        response[1] = np.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(ModelError):
        group_delay(frequency, response)


def test_shunt_gives_the_node_resistor_and_capacitor():
    frequency = np.logspace(5, 7, 5)
    impedance = 88e3 * _pole(frequency, 88e3 * 106e-15)
    resistance, capacitance = shunt(frequency, impedance)
    assert resistance == pytest.approx(88e3, rel=1e-9)
    assert capacitance == pytest.approx(106e-15, rel=1e-9)
    with pytest.raises(ModelError):
        shunt(frequency, -impedance)


def test_crossing_delays_from_drive_to_output():
    time = np.linspace(0, 10e-9, 1001)
    drive = 0.4 + 0.02e9 * time
    output = np.clip((time - 6e-9) * 1.2e9, 0, 1.2)
    # the drive passes 0.5 V at 5 ns and the output 0.6 V at 6.5 ns
    assert crossing_delays(time, drive, output, 0.5, 0.6) == pytest.approx(1.5e-9, abs=1e-12)
    with pytest.raises(ModelError):
        crossing_delays(time, drive, 1.2 - output, 0.5, 0.6)
    with pytest.raises(ModelError):
        crossing_delays(time, drive[:-1], output, 0.5, 0.6)


LINEAR = {"gm1": 170e-6, "tau_core": 2e-9, "r_pre": 90e3, "tau_pre": 9e-9, "threshold": 0.5, "tau_s2o": 6e-9}


def linear_ramp(**change):
    """A chain that is linear everywhere: pre loaded by a resistor alone, s2o a resistor and capacitor."""
    values = dict(LINEAR, **change)
    load_pre = np.linspace(-1, 1, 41)
    grid_pre = np.linspace(-1, 1, 21)
    grid_s2o = np.linspace(0, 1.2, 13)
    resistance, capacitance = 300e3, values["tau_s2o"] / 300e3
    # s2o rests 0.5 V per volt of pre above its threshold
    charge = 0.5 / resistance * grid_pre[:, None] - (grid_s2o[None, :] - values["threshold"]) / resistance
    arrays = {"load_pre": load_pre, "load_current": -load_pre / 100e3, "grid_pre": grid_pre, "grid_s2o": grid_s2o,
              "charge": charge, "c2_s2o": np.array([0.5]), "c2": np.array([capacitance]),
              "slew": np.array([1e6, 100e6]), "output_delay": np.array([1e-9, 1e-9])}
    arrays.update({name: value for name, value in change.items() if name in arrays})
    return Ramp(**{**values, **arrays})


@pytest.mark.parametrize("slope", [12.5e3, 200e3])
def test_linear_chain_lags_a_ramp_by_its_time_constants(slope):
    ramp = linear_ramp()
    assert ramp.linear_delay == pytest.approx(17e-9)
    assert ramp.delay(slope) == pytest.approx(17e-9 + 1e-9, rel=2e-3)
    # a doubled s2o time constant adds its own 6 ns
    assert linear_ramp(tau_s2o=12e-9).delay(slope) == pytest.approx(24e-9, rel=2e-3)


def test_output_delay_follows_the_s2o_slope_as_a_power_law():
    ramp = linear_ramp(slew=np.array([1e6, 4e6, 16e6]), output_delay=np.array([4e-9, 2e-9, 1.5e-9]))
    assert ramp.output_time(1e6) == pytest.approx(4e-9)
    assert ramp.output_time(2e6) == pytest.approx(np.sqrt(8) * 1e-9)
    assert ramp.output_time(0.25e6) == pytest.approx(8e-9)
    assert ramp.output_time(16e6) == pytest.approx(1.5e-9)
    with pytest.raises(ModelError):
        ramp.output_time(-1e6)


@pytest.mark.parametrize("change", [{"tau_core": -2e-9}, {"gm1": float("nan")}, {"threshold": 1.5},
                                    {"charge": np.zeros((21, 12))}, {"c2": np.array([np.nan])},
                                    {"output_delay": np.array([1e-9, -1e-9])}, {"load_pre": np.linspace(1, -1, 41)},
                                    {"slew": np.array([1e6])}, {"r_pre": True}])
def test_garbled_ramp_blocks_fail(change):
    with pytest.raises(ModelError):
        linear_ramp(**change)


def test_ramp_delays_round_trip_and_garbled_files_fail(tmp_path):
    write_ramp(linear_ramp(), tmp_path / "ramp.json", 27.0, {50e3: 19e-9, 12.5e3: 21e-9})
    assert read_delays(tmp_path / "ramp.json") == (27.0, {50e3: 19e-9, 12.5e3: 21e-9})
    text = (tmp_path / "ramp.json").read_text()
    for name, garbled in (("nan", text.replace("1.9e-08", "NaN")), ("cut", text[:40]),
                          ("negative", text.replace("1.9e-08", "-1.9e-08"))):
        (tmp_path / f"{name}.json").write_text(garbled)
        with pytest.raises(ModelError):
            read_delays(tmp_path / f"{name}.json")
    with pytest.raises(ModelError):
        read_delays(tmp_path / "absent.json")


# current when the low side opens

@pytest.mark.parametrize("offset, expected", [(1e-3, -45e-3), (-2e-3, 15e-3), (0.0, -25e-3)])
def test_opening_current_of_a_known_part(offset, expected):
    # 1 A/us for the 20 ns ramp delay and the 5 ns control delay, and offset / 50 mOhm
    assert opening_current(offset, 1e6, 20e-9) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("arguments", [(np.nan, 1e6, 20e-9), ([], 1e6, 20e-9), (1e-3, 0.0, 20e-9),
                                       (1e-3, 1e6, np.inf), (1e-3, 1e6, -20e-9)])
def test_opening_current_refuses_garbled_input(arguments):
    with pytest.raises(ModelError):
        opening_current(*arguments)


def test_advance_adds_to_the_count_and_clips_at_63():
    pins, clipped = advanced_counts(np.array([10, 58, 60, 63]), 5)
    assert np.array_equal(pins, [15, 63, 63, 63])
    assert np.array_equal(clipped, [False, False, True, True])
    assert not np.any(advanced_counts(np.array([63]), 0)[1])
    for counts, advance in ((np.array([64]), 1), (np.array([10]), 16), (np.array([10.0]), 1), (np.array([10]), -1)):
        with pytest.raises(ModelError):
            advanced_counts(counts, advance)


def test_opening_offsets_read_each_part_at_its_advanced_count():
    table = np.tile(-np.arange(64.0) * 1e-4, (3, 1)) + np.array([[0.0], [1.0], [2.0]]) * 1e-3
    offset, clipped = opening_offsets(table, np.array([32, 40, 60]), 4)
    assert np.allclose(offset, [-36e-4, 1e-3 - 44e-4, 2e-3 - 63e-4])
    assert np.array_equal(clipped, [False, False, True])
    with pytest.raises(ModelError):
        opening_offsets(table[:, :63], np.array([32, 40, 60]), 4)


def test_opening_summary_in_both_orders():
    currents = np.concatenate([np.full(900, -10e-3), np.full(99, 30e-3), [-50e-3]])
    for order in (currents, currents[::-1]):
        figures = summary(order)
        assert figures["inside_pct"] == pytest.approx(90.0)
        assert figures["mean"] == pytest.approx((900 * -10e-3 + 99 * 30e-3 - 50e-3) / 1000)
        assert figures["p0.1"] == pytest.approx(-10e-3 - 40e-3 * 0.001, abs=1e-4)
        assert figures["p99.9"] == pytest.approx(30e-3)
    with pytest.raises(ModelError):
        summary([1e-3, np.nan])


def test_best_advance_takes_the_largest_worst_in_both_orders():
    shares = {0: [50.0, 90.0, 80.0], 1: [70.0, 60.0, 75.0], 2: [99.0, 40.0, 99.0]}
    assert best_advance(shares) == (1, 60.0)
    assert best_advance(dict(reversed(shares.items()))) == (1, 60.0)
    assert best_advance({3: [60.0], 2: [60.0]}) == (2, 60.0)
    with pytest.raises(ModelError):
        best_advance({})
    with pytest.raises(ModelError):
        best_advance({0: [50.0, np.nan]})


def test_application_records_of_a_small_population(parameters):
    temps = {-40.0: replace(parameters, temp=-40.0, i0=0.8 * parameters.i0), 27.0: parameters,
             125.0: replace(parameters, temp=125.0, i0=1.4 * parameters.i0)}
    delays = {temp: {12.5e3: 21e-9, 50e3: 19e-9, 200e3: 16e-9} for temp in temps}
    figures = application(temps, delays, Population(200, 1))
    assert figures["application_room_1a_us_ramp_delay_ns"] == pytest.approx(19.0)
    assert 0 <= figures["application_best_k_1a_us"] <= 15
    assert figures["application_k15_clip_pct"] >= figures["application_k0_clip_pct"]
    # advance lowers the trip, so the mean current rises with k
    assert figures["application_room_1a_us_k8_mean_ma"] > figures["application_room_1a_us_k0_mean_ma"]
    del delays[125.0][50e3]
    with pytest.raises(ModelError):
        application(temps, delays, Population(200, 1))
