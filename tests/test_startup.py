"""The start-up bench's search over run lengths, with the simulations replaced by stand-ins."""
import numpy as np
import pytest

from talvik import channel


class Corner:
    vdd = 1.8


def ramp_of(settle):
    """A stand-in ramp run: 40 MHz until settle, then 80 MHz, sampled to the run's end."""
    def ramp(corner, folder, vin, code, stop):
        ramp.stops.append(stop)
        time = np.arange(0.0, stop, 20e-12)
        phase = np.where(time < settle, time * 40e6, settle * 40e6 + (time - settle) * 80e6)
        return time, np.where(phase % 1.0 < 0.5, 1.8, 0.0)
    ramp.stops = []
    return ramp


@pytest.fixture
def steady(monkeypatch):
    monkeypatch.setattr(channel, "oscillator_frequency", lambda corner, folder, vin, code: 80e6)


def test_a_quick_start_needs_the_first_run_alone(monkeypatch, steady):
    ramp = ramp_of(0.6e-6)
    monkeypatch.setattr(channel, "_ramp", ramp)
    time, frequency, settled = channel.startup(Corner(), "unused", 0.5, 13)
    assert time == pytest.approx(0.6e-6, abs=13e-9)
    assert (frequency, settled) == (80e6, True)
    assert ramp.stops == [channel.STARTUP_STOPS[0]]


def test_a_slow_start_is_run_again_longer(monkeypatch, steady):
    ramp = ramp_of(2.3e-6)
    monkeypatch.setattr(channel, "_ramp", ramp)
    time, _, settled = channel.startup(Corner(), "unused", 0.5, 13)
    assert time == pytest.approx(2.3e-6, abs=13e-9)
    assert settled
    assert ramp.stops == list(channel.STARTUP_STOPS)


def test_a_ring_never_steady_counts_as_the_longest_run(monkeypatch, steady):
    ramp = ramp_of(10e-6)
    monkeypatch.setattr(channel, "_ramp", ramp)
    time, _, settled = channel.startup(Corner(), "unused", 0.1, 31)
    assert time == channel.STARTUP_STOPS[-1]
    assert not settled


def test_a_failed_ramp_simulation_is_not_a_figure(monkeypatch, steady):
    def broken(corner, folder, vin, code, stop):
        raise channel.SimulationError("ramp failed")
    monkeypatch.setattr(channel, "_ramp", broken)
    with pytest.raises(channel.SimulationError):
        channel.startup(Corner(), "unused", 0.5, 0)
