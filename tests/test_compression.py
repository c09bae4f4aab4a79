import numpy as np
import pytest

from timeslotcanceller.compression import p1db
from timeslotcanceller.spice import SimulationError


def compressed(power, p1db_dbm):
    """Gain of a soft limiter whose 1 dB point is p1db_dbm."""
    power = np.asarray(power, dtype=float)
    return 10.0 - np.where(power > p1db_dbm - 6, (power - (p1db_dbm - 6)) / 6, 0.0)


def test_known_compression_point():
    power = np.arange(-32, 1, 1.0)
    assert p1db(power, compressed(power, -10.0)) == pytest.approx(-10.0, abs=1e-9)


def test_factor_of_two_in_power_is_seen():
    power = np.arange(-32, 1, 1.0)
    assert p1db(power, compressed(power, -10.0)) != pytest.approx(p1db(power, compressed(power, -13.0)), abs=1)


def test_interpolation_between_points():
    assert p1db([-30, -12, -10], [5.0, 4.5, 3.5]) == pytest.approx(-11.0)


def test_expansion_before_compression():
    assert p1db([-30, -20, -15, -10], [5.0, 5.5, 4.5, 3.0]) == pytest.approx(-15 + 5 * 0.5 / 1.5)


@pytest.mark.parametrize("power, gain", [
    ([-30, -10], [5.0, 4.9]),
    ([-10, -30], [5.0, 3.0]),
    ([-30], [5.0]),
    ([-30, -20], [5.0, float("nan")]),
    ([-30, -20, -10], [5.0, 4.0]),
])
def test_bad_input_fails(power, gain):
    with pytest.raises(SimulationError):
        p1db(power, gain)


def test_source_amplitude_of_an_available_power():
    from timeslotcanceller.compression import amplitude
    assert amplitude(-22) == pytest.approx(0.05024, rel=1e-3)
    assert amplitude(-16) == pytest.approx(2 * amplitude(-22), rel=3e-3)


def test_staircase_holds_each_level_until_the_next():
    from timeslotcanceller import compression
    values = [float(word) for word in compression.staircase([-32, -22]).replace(",", " ").split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, pytest.approx(compression.amplitude(-32), rel=1e-5))
    assert points[1][0] == pytest.approx(compression.LEVEL)
    assert points[2] == (pytest.approx(compression.LEVEL + compression.RAMP), pytest.approx(0.05024, rel=1e-3))
