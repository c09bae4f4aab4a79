import shutil

import pytest

from timeslotcanceller import spice

from conftest import CASES


@pytest.mark.parametrize("line", [
    "Error: no such vector v(lna_in)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error on line 12 : xdut ... unknown subckt: timeslotcanceller",
])
def test_simulator_errors_are_caught(line):
    with pytest.raises(spice.SimulationError):
        spice.check("some text\n" + line + "\n")


def test_wrdata_table_is_read():
    time, waves = spice.table(CASES / "wrdata_two.txt", 2)
    assert time == [0.0, 1e-12, 2e-12]
    assert waves[1] == [0.5, 0.6, 0.7]


def test_repeated_stop_time_keeps_the_last_row():
    time, (wave,) = spice.table(CASES / "wrdata_repeated_end.txt", 1)
    assert time == [0.0, 1e-12, 2e-12]
    assert wave == [0.0, 0.1, 0.25]


def test_repeated_time_inside_a_run_is_kept_for_the_checks():
    time, _ = spice.table(CASES / "wrdata_repeated_inside.txt", 1)
    assert time == [0.0, 1e-12, 1e-12, 2e-12]


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_garbled.txt", "wrdata_absent.txt"])
def test_broken_tables_fail(name):
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / name, 2)


def test_environment_must_come_from_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="names no file"):
        spice.environment()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_error_in_a_real_run_fails(tmp_path):
    text = (CASES / "broken_deck.spice").read_text()
    with pytest.raises(spice.SimulationError):
        spice.run(text, tmp_path, "broken")
