import math

import pytest

from timeslotcanceller import noise
from timeslotcanceller.spice import SimulationError

from conftest import CASES


def density(kelvin, resistance=50.0):
    return math.sqrt(4 * noise.BOLTZMANN * kelvin * resistance)


def test_added_temperature_from_densities():
    assert noise.added_kelvin(density(290 + 200), density(290)) == pytest.approx(200, rel=1e-9)


def test_densities_are_amplitudes_not_powers():
    with_macro, without = density(580), density(290)
    assert noise.added_kelvin(with_macro, without) == pytest.approx(290, rel=1e-9)
    assert noise.added_kelvin(with_macro, without) != pytest.approx(290 * 2, rel=0.1)


def test_macro_that_removes_noise_gives_negative():
    assert noise.added_kelvin(density(290), density(390)) == pytest.approx(-100, rel=1e-9)


@pytest.mark.parametrize("values", [(0.0, 1e-9), (1e-9, -1e-9), (float("nan"), 1e-9), ("1e-9", 1e-9)])
def test_bad_densities_fail(values):
    with pytest.raises(SimulationError):
        noise.added_kelvin(*values)


def test_blocks_are_grouped_and_shared():
    output = (CASES / "noise_output.log").read_text()
    found = noise.spectra(output)
    power = noise.by_block(found)
    assert power["vga"] == pytest.approx(3e-9 ** 2 + 1e-9 ** 2)
    assert power["buffer"] == pytest.approx(2e-9 ** 2)
    assert power["tone_source"] == pytest.approx(1e-9 ** 2)
    shares = noise.shares(power, sum(power.values()))
    assert shares["vga"] > shares["buffer"] > shares["tone_source"]
    assert sum(shares.values()) == pytest.approx(100)


def test_missing_total_fails():
    with pytest.raises(SimulationError):
        noise.spectra("onoise_r.xdut.xvga.xr1 = 1e-9\n")


def test_garbled_value_fails():
    with pytest.raises(SimulationError):
        noise.spectra("inoise_spectrum = 1e-9\nonoise_spectrum = 2.0e-9x\nonoise_rtone = 1.0e-9,\n")
