import numpy as np
import pytest

from timeslotcanceller import supply
from timeslotcanceller.spice import SimulationError


def test_average_of_a_step():
    time = np.array([0.0, 1e-6, 1e-6 + 1e-12, 2e-6])
    current = np.array([8e-3, 8e-3, 1e-7, 1e-7])
    assert supply.average(time, current, 0.2e-6, 0.8e-6) == pytest.approx(8e-3)
    assert supply.average(time, current, 1.2e-6, 1.8e-6) == pytest.approx(1e-7)


def parts(vdd, vgain=0.0, vphase=0.0):
    return {"vdd": vdd, "vgain": vgain, "vphase": vphase, "en": 0.0}


@pytest.mark.parametrize("offs", [(0.1e-6, 0.9e-6, 0.3e-6), (0.9e-6, 0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6, 0.9e-6)])
def test_highest_power_down_current_in_any_order(offs):
    points = [(0.6, 0.5), (0.0, 0.0), (1.2, 1.2)]
    results = [(parts(8e-3), parts(off), {"vcas_mv": 1.0}) for off in offs]
    figures = supply.summarise(points, results)
    assert figures["idd_off_ua"] == pytest.approx(0.9)
    assert figures["idd_on_ma"] == pytest.approx(8.0)


def test_control_pins_count_in_power_down_whichever_way_they_flow():
    # 0.2 uA from vdd, 1.5 uA into vgain, 0.3 uA out of vphase: 2.0 uA in all
    points = [(0.6, 0.5), (0.0, 0.0), (1.2, 1.2)]
    results = [(parts(8e-3), parts(0.2e-6), {}), (parts(8e-3), parts(0.2e-6), {}),
               (parts(8e-3), parts(0.2e-6, 1.5e-6, -0.3e-6), {})]
    figures = supply.summarise(points, results)
    assert figures["idd_off_ua"] == pytest.approx(2.0)
    assert figures["idd_off_controls_1v2_ua"] == pytest.approx(2.0)
    assert figures["idd_off_null_ua"] == pytest.approx(0.2)
    assert figures["off_controls_1v2_vphase_na"] == pytest.approx(-300)


def test_enabled_current_counts_en_and_the_control_pins():
    # 8 mA from vdd, 40 uA into vphase, 10 uA out of vgain, 65 uA from en: 8.115 mA
    points = [(0.6, 0.5), (0.0, 0.0), (1.2, 1.2)]
    enabled = {"vdd": 8e-3, "vgain": -10e-6, "vphase": 40e-6, "en": 65e-6}
    results = [(enabled, parts(0.1e-6), {})] + [(parts(9e-3), parts(0.1e-6), {})] * 2
    figures = supply.summarise(points, results)
    assert figures["idd_on_ma"] == pytest.approx(8.115)
    assert figures["on_en_ma"] == pytest.approx(0.065)
    assert figures["on_vgain_ma"] == pytest.approx(-0.010)


def test_results_that_do_not_match_the_points_fail():
    with pytest.raises(SimulationError):
        supply.summarise([(0.6, 0.5)], [])


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(SimulationError):
        supply.average(time, np.zeros_like(time), 0.5e-6, 1.5e-6)
