import numpy as np
import pytest

from rtbench.measure import (MeasureError, centred_search, centring_shift, code_of_count, count_of_code, crossing,
                             crossing_value,
                             ramp_trips, steps, successive_approximation, trim_bits, trim_range, trip_and_lag,
                             worst_magnitude)

STEP = 0.32


def linear_offsets(untrimmed, step=STEP):
    return np.array([untrimmed - step * code for code in range(-32, 32)])


def test_crossing_rising_and_falling():
    x = np.linspace(0, 1, 11)
    assert crossing(x, 2 * x - 1, 0.0) == pytest.approx(0.5)
    assert crossing(x, 1 - 4 * x, 0.0, rising=False) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        crossing(x, 1 - 4 * x, 0.0, rising=True)


def test_crossing_refuses_garbled_input():
    x = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        crossing(x, np.full(11, np.nan), 0.0)
    with pytest.raises(MeasureError):
        crossing(x, x[:5], 0.0)
    with pytest.raises(MeasureError):
        crossing([], [], 0.0)


def test_crossing_value_reads_the_second_vector_at_the_crossing():
    """pre at the trip: out crosses half supply at x = 0.3, where pre = 0.75 - 0.5 x = 0.6."""
    x = np.linspace(0, 1, 11)
    out = 4 * (x - 0.3)
    pre = 0.75 - 0.5 * x
    assert crossing_value(x, out, 0.0, pre) == pytest.approx(0.6)
    assert crossing_value(x, -out, 0.0, pre, rising=False) == pytest.approx(0.6)
    # the first crossing counts: out rises at 0.3 and again at 0.85
    twice = np.where(x < 0.6, out, 4 * (x - 0.85))
    assert crossing_value(x, twice, 0.0, x) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        crossing_value(x, -out, 0.0, pre)


def test_crossing_value_refuses_garbled_input():
    x = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        crossing_value(x, x - 0.5, 0.0, x[:4])
    with pytest.raises(MeasureError):
        crossing_value(x, x - 0.5, 0.0, np.full(11, np.inf))


def test_code_mapping():
    assert trim_bits(32) == [0, 0, 0, 0, 0, 0]
    assert trim_bits(0) == [1, 0, 0, 0, 0, 0]
    assert trim_bits(63) == [0, 1, 1, 1, 1, 1]
    assert trim_bits(33) == [0, 0, 0, 0, 0, 1]
    assert trim_bits(31) == [1, 1, 1, 1, 1, 1]
    assert code_of_count(40) == 8 and count_of_code(-5) == 27
    for bad in (-1, 64):
        with pytest.raises(MeasureError):
            trim_bits(bad)
    with pytest.raises(MeasureError):
        count_of_code(32)


@pytest.mark.parametrize("untrimmed, expected", [(1.0, 35), (-1.0, 28), (0.1, 32), (50.0, 63), (-50.0, 0)])
def test_search_ends_at_last_positive_offset(untrimmed, expected):
    offset = dict(zip(range(64), linear_offsets(untrimmed)))
    count = successive_approximation(lambda n: offset[n] > 0)
    assert count == expected
    if 0 < count < 63:
        assert 0 < offset[count] <= STEP


def test_search_takes_the_majority():
    offset = dict(zip(range(64), linear_offsets(1.0)))
    calls = []

    def first_vote_wrong(count):
        calls.append(count)
        wrong = len(calls) % 3 == 1
        return (offset[count] > 0) != wrong

    assert successive_approximation(first_vote_wrong) == 35
    assert len(calls) == 18

    calls.clear()
    assert successive_approximation(first_vote_wrong, votes=1) != 35


def test_steps_and_range_signs():
    offsets = linear_offsets(0.5)
    assert steps(offsets) == pytest.approx(np.full(63, STEP))
    assert trim_range(offsets) == pytest.approx((32 * STEP, 31 * STEP))
    assert np.all(steps(offsets[::-1]) < 0)
    with pytest.raises(MeasureError):
        steps(offsets[:63])
    with pytest.raises(MeasureError):
        trim_range(np.append(offsets[:63], np.nan))


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([0.1, -0.5, 0.3]) == 0.5
    assert worst_magnitude([0.3, -0.5, 0.1][::-1]) == 0.5
    assert worst_magnitude([0.7, -0.2]) == 0.7
    assert worst_magnitude([-0.2, 0.7]) == 0.7
    with pytest.raises(MeasureError):
        worst_magnitude([])


def test_ramp_trips_and_lag():
    time = np.linspace(0, 4e-3, 40001)
    differential = np.interp(time, [0, 2e-3, 4e-3], [-1e-3, 1e-3, -1e-3])
    trip, lag = 0.2e-3, 0.05e-3
    rising_part = time < 2e-3
    out = np.where(rising_part, differential > trip + lag, differential > trip - lag) * 1.2
    rising, falling = ramp_trips(time, differential, out, 0.6, 0.0, 4e-3)
    assert rising == pytest.approx(trip + lag, abs=2e-7)
    assert falling == pytest.approx(trip - lag, abs=2e-7)
    assert trip_and_lag(rising, falling) == pytest.approx((trip, lag), abs=2e-7)
    with pytest.raises(MeasureError):
        ramp_trips(time, differential, np.zeros_like(time), 0.6, 0.0, 4e-3)


class CentredPart:
    """Linear offsets, raised by half a step while centre is high; records centre at every decision."""

    def __init__(self, untrimmed):
        self.offset = dict(zip(range(64), linear_offsets(untrimmed)))
        self.centre = False
        self.seen = []

    def set_centre(self, on):
        self.centre = on

    def output_low(self, count):
        self.seen.append(self.centre)
        return self.offset[count] + (STEP / 2 if self.centre else 0.0) > 0


@pytest.mark.parametrize("untrimmed, expected", [(1.0, 35), (1.13, 36), (-1.0, 29), (0.1, 32), (-0.1, 32)])
def test_centred_search_decides_with_centre_high_and_ends_low(untrimmed, expected):
    part = CentredPart(untrimmed)
    count = centred_search(part.set_centre, part.output_low)
    assert count == expected
    assert part.seen and all(part.seen) and not part.centre
    assert -STEP / 2 < part.offset[count] <= STEP / 2


def test_centred_search_drops_centre_when_a_decision_fails():
    part = CentredPart(1.0)

    def broken(count):
        raise MeasureError("no operating point")

    with pytest.raises(MeasureError):
        centred_search(part.set_centre, broken)
    assert not part.centre


def test_centring_shift_and_its_share_of_the_step():
    offsets = linear_offsets(0.5)
    shift, share = centring_shift(0.66, 0.5, offsets)
    assert shift == pytest.approx(0.16) and share == pytest.approx(0.5)
    shift, share = centring_shift(0.5, 0.66, offsets)
    assert shift == pytest.approx(-0.16) and share == pytest.approx(-0.5)
    assert centring_shift(0.66, 0.5, linear_offsets(0.5, 2 * STEP))[1] == pytest.approx(0.25)


@pytest.mark.parametrize("centred, running, offsets", [(np.nan, 0.5, linear_offsets(0.5)),
                                                       (0.66, 0.5, linear_offsets(0.5)[:63]),
                                                       (0.66, 0.5, linear_offsets(0.5)[::-1])])
def test_centring_shift_refuses_garbled_input(centred, running, offsets):
    with pytest.raises(MeasureError):
        centring_shift(centred, running, offsets)
