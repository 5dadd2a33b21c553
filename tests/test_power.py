import numpy as np
import pytest

from rtbench.measure import MeasureError
from rtbench.power import crossings, early, last_crossing, last_opening, ramp_delay, value_at

NS = 1e-9
SLOPE = 1e6
PERIOD = 2000 * NS
TURN_ON = 600 * NS


def two_cycles(opening):
    """Low-side gate and inductor current for two cycles, the low side on from TURN_ON to opening in each.

    The current falls at 1 A/us through zero at 1600 ns into each cycle, so an opening before that is early.
    """
    time = np.arange(0, 2 * PERIOD, 0.5 * NS)
    phase = time % PERIOD
    gate = np.clip(np.minimum(phase - TURN_ON, opening - phase) / NS + 0.5, 0, 1)
    current = np.where((phase >= TURN_ON) & (phase <= opening), SLOPE * (1600 * NS - phase), 0.0)
    return time, gate, current


@pytest.mark.parametrize("opening, expected_ma", [(1620 * NS, -20.0), (1585 * NS, 15.0)])
def test_current_at_a_known_opening(opening, expected_ma):
    time, gate, current = two_cycles(opening)
    turn_on, found = last_opening(time, gate, cycles=2)
    assert turn_on == pytest.approx(PERIOD + TURN_ON, abs=1e-12)
    assert found == pytest.approx(PERIOD + opening, abs=1e-12)
    assert value_at(time, current, found) * 1e3 == pytest.approx(expected_ma, abs=1e-6)


def test_early_keeps_only_positive_current():
    assert early(15.0) == 15.0
    assert early(-20.0) == 0.0
    assert early(0.0) == 0.0
    with pytest.raises(MeasureError):
        early(float("nan"))


@pytest.mark.parametrize("cycles", [1, 3])
def test_opening_count_must_match_the_cycles(cycles):
    time, gate, _ = two_cycles(1620 * NS)
    with pytest.raises(MeasureError):
        last_opening(time, gate, cycles)


def test_a_gate_that_never_opens_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        last_opening(time, np.ones_like(time), cycles=2)


def test_crossings_in_both_directions():
    time = np.linspace(0, 5, 501)
    signal = np.sin(np.pi * time / 2)
    assert crossings(time, signal, 0.5) == pytest.approx([1 / 3, 13 / 3], abs=1e-4)
    assert crossings(time, signal, 0.5, rising=False) == pytest.approx([5 / 3], abs=1e-4)


def test_last_crossing_keeps_the_later_of_two_and_respects_the_window():
    time = np.linspace(0, 10, 1001)
    signal = np.where(time < 5, time - 2, time - 8)
    assert last_crossing(time, signal, 0.0, 0, 10) == pytest.approx(8.0)
    assert last_crossing(time, signal, 0.0, 0, 6) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        last_crossing(time, signal, 0.0, 2.5, 7.5)


def ramp(trip_time, edge_time, rise=True):
    """inp - inn rising at 50 mV/us through 0 at trip_time, out stepping at edge_time with a 1 ns edge."""
    time = np.arange(0, 2000 * NS, 0.5 * NS)
    differential = 0.05e6 * (time - trip_time)
    out = np.clip((time - edge_time) / NS + 0.5, 0, 1) * 1.2
    return time, differential, out if rise else 1.2 - out


def test_delay_from_the_trip_to_out():
    time, differential, out = ramp(1000 * NS, 1042 * NS)
    edge, delay = ramp_delay(time, differential, out, 0.0, 0.6, 500 * NS, 1100 * NS)
    assert edge == pytest.approx(1042 * NS, abs=1e-12)
    assert delay == pytest.approx(42 * NS, abs=1e-12)

    # a trip 1 mV lower is crossed 20 ns sooner
    _, lower = ramp_delay(time, differential, out, -1e-3, 0.6, 500 * NS, 1100 * NS)
    assert lower == pytest.approx(62 * NS, abs=1e-12)


def test_delay_takes_the_edge_that_the_opening_followed():
    time, differential, out = ramp(1000 * NS, 1042 * NS)
    glitch = (time > 700 * NS) & (time < 710 * NS)
    out = np.where(glitch, 1.2, out)
    with pytest.raises(MeasureError):
        # the glitch's edge comes before the input reaches the trip
        ramp_delay(time, differential, out, 0.0, 0.6, 500 * NS, 800 * NS)
    _, delay = ramp_delay(time, differential, out, 0.0, 0.6, 500 * NS, 1100 * NS)
    assert delay == pytest.approx(42 * NS, abs=1e-12)


def test_delay_refuses_a_falling_out_and_an_early_edge():
    time, differential, out = ramp(1000 * NS, 1042 * NS, rise=False)
    with pytest.raises(MeasureError):
        ramp_delay(time, differential, out, 0.0, 0.6, 500 * NS, 1100 * NS)
    time, differential, out = ramp(1000 * NS, 958 * NS)
    with pytest.raises(MeasureError):
        ramp_delay(time, differential, out, 0.0, 0.6, 500 * NS, 1100 * NS)


@pytest.mark.parametrize("time, signal", [
    (np.linspace(0, 1, 11), np.full(11, np.nan)),
    (np.linspace(0, 1, 11), np.linspace(0, 1, 5)),
    ([], []),
    (np.array([0.0, 0.2, 0.2, 0.6]), np.array([0.0, 1.0, 2.0, 3.0])),
    (np.linspace(0, 1, 11)[::-1], np.linspace(-1, 1, 11)),
])
def test_garbled_waveforms_fail(time, signal):
    with pytest.raises(MeasureError):
        crossings(time, signal, 0.0)
    with pytest.raises(MeasureError):
        value_at(time, signal, 0.5)


def test_value_outside_the_waveform_fails():
    time = np.linspace(0, 1, 11)
    assert value_at(time, 3 * time, 0.25) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        value_at(time, 3 * time, 1.5)
