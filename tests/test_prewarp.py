import numpy as np
import pytest

from timeslotcanceller import spice, tone, wakeup
from timeslotcanceller.spice import SimulationError

from conftest import CASES

F0 = 28e9


def test_prewarped_drive_of_eight_steps_a_period():
    assert tone.prewarped(F0, 1 / (8 * F0)) == pytest.approx(F0 * np.arctan(np.pi / 8) / (np.pi / 8), rel=1e-9)
    assert tone.prewarped(F0, 1 / (8 * F0)) == pytest.approx(26.68e9, rel=1e-3)


@pytest.mark.parametrize("step", [0.0, -1e-12, 1 / (2 * F0)])
def test_prewarp_needs_a_resolving_step(step):
    with pytest.raises(SimulationError):
        tone.prewarped(F0, step)


def test_uneven_steps_fail():
    even = np.arange(100) * 1e-12
    tone.uniform_steps(even, 1e-12)
    halves = even[:20] + 0.5e-12
    with pytest.raises(SimulationError):
        tone.uniform_steps(np.sort(np.concatenate([even, halves])), 1e-12)


def tank_gain(tmp_path, drive):
    body = "\n".join([".options method=trap reltol=1e-3", ".control", "save v(src) v(n)",
                      f"tran {wakeup.STEP:.6e} 3n 0 {wakeup.STEP:.6e}", "wrdata tank.txt v(src) v(n)",
                      ".endc", ".end"])
    text = (CASES / "rlc_tone.spice").read_text().replace(".param drive=28e9", f".param drive={drive:.9e}")
    spice.run(text + body + "\n", tmp_path, "tank")
    time, (wave_in, wave_out) = spice.table(tmp_path / "tank.txt", 2)
    tone.uniform_steps(np.array(time)[np.array(time) > 0.1e-9], wakeup.STEP)
    centers, gain = tone.gains(time, wave_in, wave_out, drive, 2e-9, 3e-9)
    return np.mean(gain)


def exact_gain():
    omega = 2 * np.pi * F0
    tank = 1 / (1 / 1.2e3 + 1j * omega * 113.77e-15 + 1 / (1j * omega * 284e-12))
    return tank / (tank + 2e3)


def test_prewarped_tone_gives_the_tank_at_28_ghz(tmp_path):
    gain = tank_gain(tmp_path, wakeup.DRIVE)
    assert 20 * np.log10(abs(gain / exact_gain())) == pytest.approx(0, abs=0.05)
    assert np.degrees(np.angle(gain / exact_gain())) == pytest.approx(0, abs=0.5)


def test_unwarped_tone_misses_the_tank(tmp_path):
    gain = tank_gain(tmp_path, F0)
    assert abs(np.degrees(np.angle(gain / exact_gain()))) > 10
