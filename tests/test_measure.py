import numpy as np
import pytest

from talvik import measure
from talvik.measure import MeasurementError


def square(frequency, stop, duty=0.5, step=20e-12, delay=0.0, amplitude=1.8):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((phase < duty) & (time >= delay), amplitude, 0.0)


def sine(frequency, stop, step=10e-12, amplitude=0.9, offset=0.9):
    time = np.arange(0.0, stop, step)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


# FREQUENCY FROM CROSSINGS

def test_frequency_of_known_sine():
    time, value = sine(80e6, 0.6e-6)
    assert measure.frequency(time, value, 0.9) == pytest.approx(80e6, rel=1e-4)


def test_frequency_ignores_duty_cycle():
    time, value = square(65e6, 0.7e-6, duty=0.2)
    assert measure.frequency(time, value, 0.9) == pytest.approx(65e6, rel=2e-3)


def test_rising_and_falling_crossings_are_told_apart():
    time, value = square(50e6, 0.2e-6, duty=0.25, step=1e-12)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert rises[1] - rises[0] == pytest.approx(20e-9, rel=1e-3)
    assert falls[falls > rises[0]][0] - rises[0] == pytest.approx(5e-9, rel=1e-2)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 2.0])
    assert measure.crossings(time, value, 0.5) == pytest.approx([1.25])


def test_too_few_periods_fail():
    time, value = sine(80e6, 0.4e-6)
    with pytest.raises(MeasurementError, match="whole periods"):
        measure.frequency(time, value, 0.9)


def test_no_crossings_fail():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasurementError, match="0 whole periods"):
        measure.frequency(time, np.full_like(time, 0.2), 0.9)


def test_garbled_waveform_fails():
    time, value = sine(80e6, 0.6e-6)
    value[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.frequency(time, value, 0.9)
    with pytest.raises(MeasurementError, match="matching"):
        measure.frequency(time[:-1], value, 0.9)
    with pytest.raises(MeasurementError, match="matching"):
        measure.frequency(np.array([]), np.array([]), 0.9)


# SUPPLY CURRENT OVER WHOLE PERIODS

def test_supply_current_over_whole_periods():
    time, clock = square(80e6, 0.6e-6, step=10e-12)
    # 100 uA of bias plus a 60 uA pulse in the first quarter of each period
    phase = (time * 80e6) % 1.0
    current = 100e-6 + np.where(phase < 0.25, 60e-6, 0.0)
    value = measure.mean_supply_current(time, current, clock, 0.9)
    assert value == pytest.approx(115e-6, rel=5e-3)


# COUNTS PER SAMPLE

def test_counts_read_lsb_first():
    time = np.array([0.0, 1.0])
    high = np.array([1.8, 1.8])
    low = np.array([0.0, 0.0])
    words, flags = measure.counts_at(time, [high, low, high, low, low, high], high, [0.5], 0.9)
    assert words.tolist() == [1 + 4 + 32]
    assert flags.tolist() == [True]


def test_mean_count_over_first_32_valid_samples():
    words = np.array([0, 0, 0, 0] + [39, 40] * 16 + [63, 63])
    flags = np.array([False] * 4 + [True] * 34)
    assert measure.mean_count(words, flags) == pytest.approx(39.5)


def test_mean_count_needs_32_valid_samples():
    words = np.full(36, 39)
    flags = np.array([False] * 5 + [True] * 31)
    with pytest.raises(MeasurementError, match="31 valid samples, 32 needed"):
        measure.mean_count(words, flags)


# TUNING LINE

def test_nonlinearity_of_a_straight_line_is_zero():
    x = np.linspace(0.1, 0.5, 9)
    assert measure.nonlinearity_pct(x, 55e6 + 125e6 * (x - 0.1)) == pytest.approx(0.0, abs=1e-9)


def test_nonlinearity_of_known_bow():
    # y = x^2 on [0, 1]: least-squares line x - 1/6, worst residual 1/6 at the ends, span 1
    x = np.linspace(0.0, 1.0, 2001)
    assert measure.nonlinearity_pct(x, x ** 2) == pytest.approx(100.0 / 6, rel=1e-3)


def test_nonlinearity_picks_the_worst_of_either_sign():
    x = np.linspace(0.1, 0.5, 9)
    line = 80e6 + 125e6 * (x - 0.3)
    up = line.copy()
    up[2] += 0.5e6
    up[6] -= 0.2e6
    down = line.copy()
    down[2] += 0.2e6
    down[6] -= 0.5e6
    assert measure.nonlinearity_pct(x, up) == pytest.approx(measure.nonlinearity_pct(x, down), rel=1e-9)
    assert measure.nonlinearity_pct(x, up) > 0.8


def test_nonlinearity_of_a_falling_curve_is_positive():
    x = np.linspace(0.1, 0.5, 9)
    y = 80e6 - 125e6 * (x - 0.3) + 0.1e6 * np.sin(10 * x)
    assert measure.nonlinearity_pct(x, y) > 0


def test_fit_needs_points():
    with pytest.raises(MeasurementError):
        measure.nonlinearity_pct([0.1, 0.2], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        measure.nonlinearity_pct([0.1, 0.2, 0.3], [1.0, np.nan, 2.0])


def test_deviation_takes_the_smaller_side_in_either_order():
    assert measure.deviation(55e6, 80e6, 104e6) == pytest.approx(24e6)
    assert measure.deviation(56e6, 80e6, 105e6) == pytest.approx(24e6)


def test_deviation_of_a_falling_curve_is_negative():
    assert measure.deviation(105e6, 80e6, 55e6) < 0


# START-UP

def test_startup_time_of_a_delayed_oscillation():
    time, value = square(80e6, 1.0e-6, delay=0.3e-6)
    assert measure.startup_time(time, value, 0.9) == pytest.approx(0.3e-6, abs=0.5e-9)


def test_startup_waits_for_steady_periods():
    # slow periods first (40 MHz for 0.2 us), then 80 MHz
    first_time, first = square(40e6, 0.2e-6)
    later_time, later = square(80e6, 0.6e-6)
    time = np.concatenate((first_time, 0.2e-6 + later_time))
    value = np.concatenate((first, later))
    assert measure.startup_time(time, value, 0.9) == pytest.approx(0.2e-6, abs=13e-9)


def chirp(frequency, stop, step=20e-12, amplitude=1.8):
    """Square wave whose frequency follows a function of time."""
    time = np.arange(0.0, stop, step)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency(time[1:]) + frequency(time[:-1])) * step)))
    return time, np.where(phase % 1.0 < 0.5, amplitude, 0.0)


def test_startup_held_to_a_given_steady_period():
    # 80 MHz short of 20 % that decays with 0.3 us: the period is within 5 % of 12.5 ns once the
    # shortfall is under 1 - 1 / 1.05, from 0.3 us x ln(0.2 x 21)
    time, value = chirp(lambda t: 80e6 * (1 - 0.2 * np.exp(-t / 0.3e-6)), 2.0e-6)
    found = measure.startup_time(time, value, 0.9, period=1 / 80e6)
    assert found == pytest.approx(0.3e-6 * np.log(4.2), abs=15e-9)


def test_startup_of_a_creeping_frequency_fails_against_its_steady_period():
    # Still 10 % low at the end of the run: the run's own last periods would read it as steady
    time, value = chirp(lambda t: 80e6 * (0.86 + 0.04 * t / 1.6e-6), 1.6e-6)
    assert measure.startup_time(time, value, 0.9) < 0.1e-6
    with pytest.raises(MeasurementError, match="not steady"):
        measure.startup_time(time, value, 0.9, period=1 / 80e6)


def test_startup_refuses_a_steady_period_that_is_no_time():
    time, value = square(80e6, 1.0e-6)
    for period in (0.0, -12.5e-9, float("nan")):
        with pytest.raises(MeasurementError, match="positive time"):
            measure.startup_time(time, value, 0.9, period=period)


def test_slowest_condition_in_either_order():
    assert measure.slowest({0: 0.64e-6, 13: 2.31e-6, 31: 1.2e-6}) == (13, 2.31e-6)
    assert measure.slowest({31: 1.2e-6, 13: 2.31e-6, 0: 0.64e-6}) == (13, 2.31e-6)


def test_slowest_refuses_no_figures_or_a_missing_one():
    with pytest.raises(MeasurementError):
        measure.slowest({})
    with pytest.raises(MeasurementError, match="code"):
        measure.slowest({"code 0": 0.6e-6, "code 31": float("nan")})


def test_startup_without_oscillation_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasurementError, match="no steady oscillation"):
        measure.startup_time(time, np.full_like(time, 1.8), 0.9)


def test_longer_stop_reruns_a_slow_case_for_thirty_four_periods():
    time, value = square(40e6, 0.8e-6)
    assert measure.longer_stop(time, value, 0.9) == pytest.approx(0.1e-6 + 34 / 40e6, rel=1e-3)


def test_longer_stop_leaves_a_case_with_enough_periods_or_too_few_edges():
    time, value = square(80e6, 0.8e-6)
    assert measure.longer_stop(time, value, 0.9) is None
    time, value = square(2.5e6, 0.8e-6)
    assert measure.longer_stop(time, value, 0.9) is None
