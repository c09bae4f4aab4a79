

from timeslotcanceller import inner, spice, stability

from conftest import CASES

LIMIT = 100e-6


def tank_rms(tmp_path, conductance, capacitance="15.8f"):
    """Run the inner-stability transient settings on a kicked tank; detrended RMS of its node."""
    text = (CASES / "tank.spice").read_text().replace(
        ".param gneg=31.6u ctank=15.8f", f".param gneg={conductance} ctank={capacitance}")
    body = "\n".join([stability.TRANSIENT_OPTIONS, ".control", "save v(n)", stability.TRANSIENT,
                      "wrdata tank.txt v(n)", ".endc", ".end"])
    spice.run(text + body + "\n", tmp_path, "tank")
    time, (wave,) = spice.table(tmp_path / "tank.txt", 1)
    return inner.projected_rms(time, wave, *stability.WINDOW, stability.PROJECT)


def test_growing_loop_fails_the_bench(tmp_path):
    assert tank_rms(tmp_path, "31.6u") > LIMIT


def test_damped_loop_passes_the_bench(tmp_path):
    assert tank_rms(tmp_path, "-31.6u") < LIMIT


def test_growing_loop_at_100_ghz_fails_the_bench(tmp_path):
    assert tank_rms(tmp_path, "31.6u", "2.53f") > LIMIT


def test_damped_loop_at_100_ghz_passes_the_bench(tmp_path):
    assert tank_rms(tmp_path, "-31.6u", "2.53f") < LIMIT
