import math

import pytest

from talvik.measure import MeasurementError
from talvik.trim import error_pct, trim_search


def linear(base, step):
    def measure_codes(codes):
        return [base + step * code for code in codes]
    return measure_codes


def recording(function):
    calls = []

    def measure_codes(codes):
        calls.append(list(codes))
        return function(codes)
    return measure_codes, calls


def test_linear_dac_lands_on_nearest_code():
    # 50 MHz at code 0, 2 MHz a code: 80 MHz at code 15
    code, measured = trim_search(linear(50e6, 2e6))
    assert code == 15
    assert measured[15] == pytest.approx(80e6)


def test_runs_codes_0_and_31_first_then_the_predicted_pair():
    measure_codes, calls = recording(linear(50e6, 2e6))
    trim_search(measure_codes)
    assert calls[0] == [0, 31]
    assert calls[1] == [15, 16]
    assert len(calls) == 2


def test_neighbour_is_on_the_side_of_the_prediction_in_either_order():
    # predictions of 15.3 and 14.7 both round to 15, and each takes the neighbour on its own side
    for offset, pair in ((-0.6e6, [15, 16]), (0.6e6, [14, 15])):
        measure_codes, calls = recording(linear(50e6 + offset, 2e6))
        code, _ = trim_search(measure_codes)
        assert calls[1] == pair
        assert code == 15


def test_window_widens_past_a_bend():
    # straight between 0 and 31 would predict code 15, but the curve bows so 80 MHz lies at code 11
    def bowed(codes):
        return [50e6 + 2e6 * code + 0.9e6 * code * (31 - code) / 31 * 2 for code in codes]
    code, measured = trim_search(bowed)
    best = min(range(32), key=lambda c: abs(bowed([c])[0] - 80e6))
    assert code == best
    assert code < 14


def test_best_is_picked_by_distance_in_either_order():
    # 80 MHz falls between codes 15 and 16: the nearer one wins whichever side it is
    above = {code: 50e6 + 2e6 * code - 0.6e6 for code in range(32)}
    below = {code: 50e6 + 2e6 * code - 1.4e6 for code in range(32)}
    assert trim_search(lambda codes: [above[c] for c in codes])[0] == 15
    assert trim_search(lambda codes: [below[c] for c in codes])[0] == 16


def test_falling_dac_still_trims():
    code, _ = trim_search(linear(110e6, -2e6))
    assert code == 15


def test_window_grows_down_and_up_on_a_falling_dac():
    # a bow that a straight line between the ends misses by several codes, either way
    for sign in (1, -1):
        def bowed(codes):
            return [110e6 - 2e6 * code + sign * 1.8e6 * code * (31 - code) / 31 for code in codes]
        code, _ = trim_search(bowed)
        assert code == min(range(32), key=lambda c: abs(bowed([c])[0] - 80e6))


def test_target_outside_range_stops_at_the_end():
    code, measured = trim_search(linear(90e6, 2e6))
    assert code == 0
    assert error_pct(measured[0]) == pytest.approx(12.5)
    code, measured = trim_search(linear(40e6, 1e6))
    assert code == 31
    assert sorted(measured) == [0, 30, 31]


def test_error_is_unsigned_percent():
    assert error_pct(81.6e6) == pytest.approx(2.0)
    assert error_pct(78.4e6) == pytest.approx(2.0)


def test_failed_or_garbled_measurement_fails():
    with pytest.raises(MeasurementError, match="frequency"):
        trim_search(lambda codes: [math.nan for _ in codes])
    with pytest.raises(MeasurementError, match="2 codes"):
        trim_search(lambda codes: [80e6])
    with pytest.raises(MeasurementError, match="same frequency"):
        trim_search(lambda codes: [80e6 for _ in codes])
