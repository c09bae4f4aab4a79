import numpy as np
import pytest

from conftest import CASES
from timeslotcanceller import soa
from timeslotcanceller.spice import SimulationError


def flattened():
    return soa.devices(soa.subcircuits([(CASES / "soa_macro.spice").read_text()]))


def test_walker_names_nodes_as_ngspice_flattens_them():
    found = flattened()
    assert found["xdut.xone.xm1"] == ("sg13_lv_pmos", ["tx_in", "xdut.inner", "vdd", "vdd"])
    assert found["xdut.xtwo.xm2"] == ("sg13_lv_nmos", ["xdut.inner", "lna_in", "xdut.xtwo.mid", "0"])
    assert found["xdut.xone.xq1"][0] == "npn13g2"
    assert len(found) == 6


def test_wrong_port_count_fails():
    text = (CASES / "soa_macro.spice").read_text().replace("xtwo inner lna_in vdd gnd cell", "xtwo inner lna_in vdd cell")
    with pytest.raises(SimulationError, match="ports"):
        soa.devices(soa.subcircuits([text]))


def test_worst_pair_in_either_order():
    mos = {"m1": ("sg13_lv_nmos", ["d1", "g1", "0", "0"]), "m2": ("sg13_lv_nmos", ["d2", "g2", "0", "0"])}
    low = {"d1": np.array([0.0, 0.2]), "g1": np.array([1.0, 1.1])}
    high = {"d2": np.array([0.0, -0.3]), "g2": np.array([1.0, 1.2])}
    first = soa.worst_pair({**low, **high}, mos)
    assert first == (pytest.approx(1.5), "m2", "dg")
    swapped = {"m1": mos["m2"], "m2": mos["m1"]}
    assert soa.worst_pair({**low, **high}, swapped) == (pytest.approx(1.5), "m1", "dg")


def test_non_finite_voltage_fails():
    mos = {"m1": ("sg13_lv_nmos", ["d", "g", "0", "0"])}
    with pytest.raises(SimulationError):
        soa.worst_pair({"d": np.array([0.0, np.nan]), "g": np.array([0.0, 0.0])}, mos)


def test_npn_reports_keep_the_worst_of_each_instance():
    output = "\n".join([
        "Instance: q.xdut.xvga.xq3.qnpn13g2 Model: x:npn Time: 1e-9 |Vce|=1.70 has exceeded Vce_max=1.6",
        "Instance: q.xdut.xvga.xq3.qnpn13g2 Model: x:npn Time: 2e-9 |Vce|=1.96 has exceeded Vce_max=1.6",
        "Instance: q.xdut.xbuffer.xq2.qnpn13g2 Model: x:npn Time: 3e-9 |Vbc|=0.9 has exceeded Vbc_max=0.6",
    ])
    found = soa.npn_reports(output)
    assert set(found) == {"q.xdut.xvga.xq3.qnpn13g2", "q.xdut.xbuffer.xq2.qnpn13g2"}
    assert found["q.xdut.xvga.xq3.qnpn13g2"][0] == pytest.approx(1.96 / 1.6)
    assert found["q.xdut.xbuffer.xq2.qnpn13g2"][0] == pytest.approx(1.5)
    assert soa.npn_reports("no reports here") == {}


def test_garbled_npn_report_fails():
    with pytest.raises(SimulationError, match="garbled"):
        soa.npn_reports("Instance: q.x Model: m Time: 1 |Vce|=1.x7 has exceeded Vce_max=1.6")
