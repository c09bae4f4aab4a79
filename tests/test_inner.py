import numpy as np
import pytest

from timeslotcanceller.inner import detrended_rms
from timeslotcanceller.spice import SimulationError

START, STOP = 60e-9, 100e-9


def test_ramp_and_offset_leave_nothing():
    time = np.linspace(0, STOP, 10001)
    assert detrended_rms(time, 0.8 + 1e3 * time, START, STOP) == pytest.approx(0, abs=1e-12)


def test_oscillation_on_a_ramp_gives_its_rms():
    time = np.linspace(0, STOP, 400001)
    wave = 0.8 + 1e3 * time + 2e-3 * np.sin(2 * np.pi * 40e9 * time)
    assert detrended_rms(time, wave, START, STOP) == pytest.approx(2e-3 / np.sqrt(2), rel=0.02)


def test_growing_oscillation_is_large():
    time = np.linspace(0, STOP, 400001)
    wave = 1e-9 * np.exp(time / 3e-9) * np.sin(2 * np.pi * 40e9 * time)
    assert detrended_rms(time, wave, START, STOP) > 100e-6


def test_settled_node_is_quiet():
    time = np.linspace(0, STOP, 10001)
    wave = 1.2 + 1e-3 * np.exp(-time / 5e-9)
    assert detrended_rms(time, wave, START, STOP) < 1e-6


@pytest.mark.parametrize("start, stop", [(50e-9, 120e-9), (90e-9, 80e-9)])
def test_window_outside_fails(start, stop):
    time = np.linspace(0, STOP, 101)
    with pytest.raises(SimulationError):
        detrended_rms(time, np.zeros_like(time), start, stop)


def test_garbled_wave_fails():
    time = np.linspace(0, STOP, 101)
    wave = np.zeros_like(time)
    wave[50] = np.inf
    with pytest.raises(SimulationError):
        detrended_rms(time, wave, START, STOP)


def test_command_reads_a_file_and_fails_on_a_garbled_one(capsys, monkeypatch):
    import sys

    from conftest import CASES
    from timeslotcanceller import inner

    monkeypatch.setattr(sys, "argv", ["inner", str(CASES / "wrdata_two.txt"), "--columns", "2",
                                      "--start", "0", "--stop", "2e-12"])
    assert inner.main() == 0
    assert "rms_1_uv = " in capsys.readouterr().out
    monkeypatch.setattr(sys, "argv", ["inner", str(CASES / "wrdata_garbled.txt"), "--columns", "2"])
    assert inner.main() == 1
