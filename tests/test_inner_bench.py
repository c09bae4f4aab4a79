import shutil

import pytest

from timeslotcanceller import inner, spice, stability

from conftest import CASES

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
LIMIT = 100e-6


def tank_rms(tmp_path, conductance):
    """Run the inner-stability transient settings on a kicked tank; detrended RMS of its node."""
    text = (CASES / "tank.spice").read_text().replace(".param gneg=31.6u", f".param gneg={conductance}")
    body = "\n".join([stability.TRANSIENT_OPTIONS, ".control", "save v(n)", stability.TRANSIENT,
                      "wrdata tank.txt v(n)", ".endc", ".end"])
    spice.run(text + body + "\n", tmp_path, "tank")
    time, (wave,) = spice.table(tmp_path / "tank.txt", 1)
    return inner.detrended_rms(time, wave, *stability.WINDOW)


def test_growing_loop_fails_the_bench(tmp_path):
    assert tank_rms(tmp_path, "31.6u") > LIMIT


def test_damped_loop_passes_the_bench(tmp_path):
    assert tank_rms(tmp_path, "-31.6u") < LIMIT
