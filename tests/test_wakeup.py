import numpy as np
import pytest

from timeslotcanceller import wakeup
from timeslotcanceller.spice import SimulationError

PERIOD = 1 / 28e9


def waveform(tau_first, tau_second, settled=1.0 + 0.5j):
    """Per-period gain: off, two exponential wake-ups and a power-down between them."""
    centers = np.arange(0, wakeup.END, PERIOD) + PERIOD / 2
    gain = np.zeros(centers.size, dtype=complex)
    for edge, stop, tau in ((wakeup.RISE_1, wakeup.FALL, tau_first), (wakeup.RISE_2, wakeup.END, tau_second)):
        inside = (centers > edge) & (centers < stop)
        gain[inside] = settled * (1 - np.exp(-(centers[inside] - edge) / tau))
    return centers, gain


def test_settling_of_a_known_exponential():
    centers, gain = waveform(10e-9, 10e-9)
    figures = wakeup.judge(centers, gain, 1.0 + 0.5j)
    assert figures["settle_first_ns"] == pytest.approx(10 * np.log(10), abs=0.1)
    assert figures["settle_second_ns"] == pytest.approx(10 * np.log(10), abs=0.1)


@pytest.mark.parametrize("first, second", [(8e-9, 20e-9), (20e-9, 8e-9)])
def test_slower_edge_is_reported_in_either_order(first, second):
    centers, gain = waveform(first, second)
    figures = wakeup.judge(centers, gain, 1.0 + 0.5j)
    assert figures["settle_ns"] == pytest.approx(20 * np.log(10), abs=0.1)


def test_tail_that_repeats_after_each_edge_is_caught():
    centers = np.arange(0, wakeup.END, PERIOD) + PERIOD / 2
    gain = np.zeros(centers.size, dtype=complex)
    for edge, stop in ((wakeup.RISE_1, wakeup.FALL), (wakeup.RISE_2, wakeup.END)):
        inside = (centers > edge) & (centers < stop)
        gain[inside] = 1 - 0.3 * np.exp(-(centers[inside] - edge) / 300e-9)
    figures = wakeup.judge(centers, gain, 1.0)
    assert figures["settle_ns"] > 100
    assert figures["tail_error_pct"] > 10


def test_phase_error_alone_counts():
    centers = np.arange(0, wakeup.END, PERIOD) + PERIOD / 2
    gain = np.exp(1j * np.where(centers > wakeup.RISE_1 + 50e-9, 0.0, 0.3))
    assert wakeup.settle_time(centers, gain, wakeup.RISE_1, wakeup.FALL, 1.0) == pytest.approx(50e-9, abs=0.1e-9)


def test_never_settling_gives_the_whole_window():
    centers, gain = waveform(10e-9, 10e-9)
    assert wakeup.settle_time(centers, gain, wakeup.RISE_1, wakeup.FALL, 2.0) == pytest.approx(120e-9)


def test_reference_of_zero_fails():
    centers, gain = waveform(10e-9, 10e-9)
    with pytest.raises(SimulationError):
        wakeup.settle_time(centers, gain, wakeup.RISE_1, wakeup.FALL, 0.0)


def test_mismatched_data_fails():
    with pytest.raises(SimulationError):
        wakeup.settle_time([1e-9, 2e-9], [1.0], 0.0, 3e-9, 1.0)
    with pytest.raises(SimulationError):
        wakeup.settle_time([1e-9, 2e-9], [1.0, np.nan], 0.0, 3e-9, 1.0)
