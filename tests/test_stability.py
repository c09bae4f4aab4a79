import numpy as np
import pytest

from timeslotcanceller import inner, stability
from timeslotcanceller.spice import SimulationError

FREQUENCY = np.array([1e9, 28e9, 100e9])


def two_port(s11, s22, s21=2.0, s12=0.0):
    ones = np.ones(FREQUENCY.size)
    return stability.network(FREQUENCY, s11 * ones, s12 * ones, s21 * ones, s22 * ones)


def test_unilateral_mu_is_inverse_of_output_reflection():
    assert np.allclose(stability.mu(two_port(0.3, 0.5)), 1 / 0.5)


def test_bilateral_known_value():
    net = two_port(0.2, 0.4 + 0.1j, s21=3.0, s12=0.1)
    s11, s12, s21, s22 = 0.2, 0.1, 3.0, 0.4 + 0.1j
    delta = s11 * s22 - s12 * s21
    expected = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    assert np.allclose(stability.mu(net), expected)


def test_negative_resistance_port_is_below_one():
    assert np.all(stability.mu(two_port(0.3, 1.2)) < 1)


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_least_mu_in_either_order(order):
    networks = [two_port(0.1, s22) for s22 in order]
    assert stability.least_mu(networks) == pytest.approx(1 / 0.8)


def test_no_networks_fails():
    with pytest.raises(SimulationError):
        stability.least_mu([])


def test_garbled_s_parameters_fail():
    with pytest.raises(SimulationError):
        stability.network(FREQUENCY, [0.1, np.nan, 0.1], [0] * 3, [1] * 3, [0.2] * 3)
    with pytest.raises(SimulationError):
        stability.network(FREQUENCY, [0.1, 0.1], [0] * 2, [1] * 2, [0.2] * 2)


@pytest.mark.parametrize("quiet_first", [True, False])
def test_worst_inner_rms_in_either_order(quiet_first):
    time = np.linspace(0, 102e-9, 200001)
    quiet = [np.zeros_like(time) for _ in stability.INNER_NODES]
    loud = [np.zeros_like(time) for _ in stability.INNER_NODES]
    loud[1] = 1e-3 * np.sin(2 * np.pi * 30e9 * time)
    runs = [(time, quiet, (*stability.WINDOW, stability.PROJECT)), (time, loud, (*stability.EDGE_WINDOW, 102e-9))]
    runs = runs if quiet_first else runs[::-1]
    worst = stability.worst_rms(runs)
    name = list(stability.INNER_NODES)[1]
    assert worst[name] == pytest.approx(1e-3 / np.sqrt(2), rel=0.02)
    assert max(worst.values()) == worst[name]


def test_inner_run_missing_a_net_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(SimulationError):
        stability.worst_rms([(time, [np.zeros_like(time)], (*stability.WINDOW, stability.PROJECT))])


def test_slowly_growing_mode_is_carried_to_the_long_window():
    time = np.linspace(0, 31e-9, 200001)
    growing = 20e-6 * np.exp((time - 10e-9) / 20e-9) * np.sin(2 * np.pi * 28e9 * time)
    assert inner.detrended_rms(time, growing, *stability.WINDOW) < 100e-6
    assert inner.projected_rms(time, growing, *stability.WINDOW, stability.PROJECT) > 100e-6


def test_decaying_mode_keeps_its_window_rms():
    time = np.linspace(0, 31e-9, 200001)
    decaying = 10e-6 * np.exp(-(time - 10e-9) / 25e-9) * np.sin(2 * np.pi * 28e9 * time)
    assert inner.projected_rms(time, decaying, *stability.WINDOW, stability.PROJECT) == \
        pytest.approx(inner.detrended_rms(time, decaying, *stability.WINDOW))
