import numpy as np
import pytest

from timeslotcanceller import tone
from timeslotcanceller.spice import SimulationError

F0 = 28e9


def sine(time, amplitude, phase):
    return amplitude * np.cos(2 * np.pi * F0 * time + phase)


def test_gain_and_phase_of_a_known_tone():
    time = np.linspace(0, 2e-9, 4001)
    centers, gain = tone.gains(time, sine(time, 0.05, 0.3), sine(time, 0.02, 0.3 - 1.0), F0)
    assert centers.size == 56
    assert np.allclose(np.abs(gain), 0.4, rtol=1e-3)
    assert np.allclose(np.angle(gain), -1.0, atol=1e-3)


def test_amplitude_is_peak_not_twice_or_half():
    time = np.linspace(0, 1e-9, 3001)
    _, amplitude = tone.phasors(time, sine(time, 0.1, 0.0), F0)
    assert np.allclose(np.abs(amplitude), 0.1, rtol=1e-3)


def test_uneven_time_steps():
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate([[0, 1e-9], rng.uniform(0, 1e-9, 5000)]))
    _, gain = tone.gains(time, sine(time, 1.0, 0.0), sine(time, 2.0, 0.5), F0)
    assert np.allclose(np.abs(gain), 2.0, rtol=2e-3)
    assert np.allclose(np.angle(gain), 0.5, atol=2e-3)


def test_gain_that_changes_per_period_is_followed():
    time = np.linspace(0, 2e-9, 8001)
    envelope = np.where(time < 1e-9, 1.0, 0.5)
    _, gain = tone.gains(time, sine(time, 1.0, 0.0), envelope * sine(time, 1.0, 0.0), F0)
    assert abs(gain[5]) == pytest.approx(1.0, rel=1e-3)
    assert abs(gain[-5]) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("time, wave", [
    ([0.0], [1.0]),
    ([0.0, 1e-12, 1e-12], [0.0, 1.0, 2.0]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.0]),
    ([0.0, 1e-9], [0.0, 1.0, 2.0]),
])
def test_malformed_waveforms_fail(time, wave):
    with pytest.raises(SimulationError):
        tone.phasors(time, wave, F0)


def test_window_shorter_than_a_period_fails():
    time = np.linspace(0, 2e-11, 100)
    with pytest.raises(SimulationError):
        tone.phasors(time, np.sin(time), F0)


def test_missing_input_tone_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(SimulationError):
        tone.gains(time, np.zeros_like(time), sine(time, 1.0, 0.0), F0)
