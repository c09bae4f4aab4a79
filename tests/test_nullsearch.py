import cmath
import math

import pytest

from timeslotcanceller import nullsearch, spice

NULL = (0.437, 0.733)


def residual(gain, phase):
    """Leakage plus a path whose amplitude falls with vgain and whose phase follows vphase."""
    path = 2.0 * math.exp(-2.0 * gain) * cmath.exp(1j * 2.2 * phase)
    target = 2.0 * math.exp(-2.0 * NULL[0]) * cmath.exp(1j * 2.2 * NULL[1])
    return 1e-3 * (path - target) / abs(target)


@pytest.fixture
def analytic(monkeypatch):
    calls = []

    def evaluate(env, points, name, enabled=None):
        calls.append(len(points))
        rows = []
        levels = enabled or [1.8] * len(points)
        for (gain, phase), level in zip(points, levels):
            value = residual(gain, phase) if level > 0 else 1e-3 + 0j
            rows.append([gain, phase, value.real, value.imag, 20.0, level])
        return rows

    monkeypatch.setattr(nullsearch, "evaluate", evaluate)
    return calls


def test_search_finds_a_known_null_within_a_millivolt(analytic):
    (gain, phase), fitted, count, _ = nullsearch.search({}, log=lambda text: None)
    assert abs(gain - NULL[0]) < 1e-3 and abs(phase - NULL[1]) < 1e-3
    assert abs(fitted[0] - NULL[0]) < 1e-4 and abs(fitted[1] - NULL[1]) < 1e-4
    assert count + 3 <= 300
    assert analytic[0] == 49


def test_fitted_plane_zero_of_a_linear_residual():
    rows = []
    for gain in (0.40, 0.41, 0.42):
        for phase in (0.70, 0.71, 0.72):
            value = (gain - 0.4137) * (2 + 1j) + (phase - 0.7051) * (-1 + 3j)
            rows.append([gain, phase, value.real, value.imag, 20.0, 1.8])
    gain, phase = nullsearch.plane_zero(rows)
    assert gain == pytest.approx(0.4137, abs=1e-9) and phase == pytest.approx(0.7051, abs=1e-9)


def test_cancellation_is_off_over_null_and_takes_the_deeper_candidate(analytic):
    near, far = (NULL[0] + 2e-4, NULL[1]), (NULL[0] + 2e-2, NULL[1])
    for candidates in ([near, far], [far, near]):
        result = nullsearch.cancellation({"vdd": 1.8}, candidates)
        assert result["null"] == near
        assert result["cancel_db"] > 60
        assert result["core_ua"] == 20.0


def test_gain_margin_is_the_path_at_zero_vgain_over_the_leakage(analytic):
    # the fake disabled point is 1e-3 + 0j and the enabled residual is the path less the leakage
    near = (NULL[0] + 1e-4, NULL[1])
    result = nullsearch.cancellation({"vdd": 1.8}, [near])
    expected = abs(residual(0.0, NULL[1]) - (1e-3 + 0j)) / 1e-3
    assert result["gain_margin_db"] == pytest.approx(20 * math.log10(expected), abs=1e-9)
    assert result["leakage"] == pytest.approx(1e-3)


def test_margin_below_the_leakage_is_negative(monkeypatch):
    def evaluate(env, points, name, enabled=None):
        rows = []
        for (gain, phase), level in zip(points, enabled):
            value = 1e-3 + 0j if level == 0 else (1e-3 - 0.5e-3 + 0j if gain == 0.0 else 1e-6 + 0j)
            rows.append([gain, phase, value.real, value.imag, 20.0, level])
        return rows

    monkeypatch.setattr(nullsearch, "evaluate", evaluate)
    result = nullsearch.cancellation({"vdd": 1.8}, [(0.3, 0.5)])
    assert result["gain_margin_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def linear_rows(slope_gain, slope_phase):
    rows = []
    for gain in (0.4000, 0.4005, 0.4010):
        for phase in (0.7000, 0.7005, 0.7010):
            value = (gain - 0.4005) * slope_gain + (phase - 0.7005) * slope_phase
            rows.append([gain, phase, value.real, value.imag, 20.0, 1.8])
    return rows


def test_tolerance_of_a_linear_residual():
    # 30 dB below 1 mV is 31.6 uV: 31.6 uV / (0.1 V/V) = 316 uV, / (0.02 V/V) = 1.58 mV
    rows = linear_rows(0.1 * (0.6 + 0.8j), 0.02j)
    gain, phase = nullsearch.tolerance(rows, 1e-3)
    assert gain == pytest.approx(1e-3 * 10 ** -1.5 / 0.1, rel=1e-6)
    assert phase == pytest.approx(1e-3 * 10 ** -1.5 / 0.02, rel=1e-6)
    swapped = nullsearch.tolerance(linear_rows(0.02j, 0.1 * (0.6 + 0.8j)), 1e-3)
    assert swapped == pytest.approx((phase, gain), rel=1e-6)


@pytest.mark.parametrize("leakage", [0.0, -1e-3, float("nan")])
def test_tolerance_needs_a_leakage(leakage):
    with pytest.raises(spice.SimulationError):
        nullsearch.tolerance(linear_rows(0.1, 0.02j), leakage)


def test_tolerance_without_slope_fails():
    with pytest.raises(spice.SimulationError, match="no slope"):
        nullsearch.tolerance(linear_rows(0.0, 0.02j), 1e-3)


def test_null_on_the_box_edge_is_reported(monkeypatch):
    def evaluate(env, points, name, enabled=None):
        return [[g, p, g + 0.01, 0.0, 20.0, 1.8] for g, p in points]

    monkeypatch.setattr(nullsearch, "evaluate", evaluate)
    (gain, _), _, _, _ = nullsearch.search({}, log=lambda text: None)
    assert gain == 0.0


def test_grid_is_clipped_to_the_box():
    points = nullsearch.grid((1.19, 0.0), 0.02, 5)
    assert all(0.0 <= g <= 1.2 and 0.0 <= p <= 1.2 for g, p in points)
    assert len(points) == len(set(points))


def fake_run(text):
    return lambda deck, folder, name, minutes=20: text


def test_dead_core_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("@pt 0.6 0.6 1e-3 2e-3 0.01 1.8\n"))
    env = {"header": tmp_path, "netlist": tmp_path, "folder": tmp_path, "vdd": 1.8}
    with pytest.raises(spice.SimulationError, match="PTAT core"):
        nullsearch.evaluate(env, [(0.6, 0.6)], "test")


def test_disabled_point_does_not_need_the_core(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("@pt 0.6 0.6 1e-3 2e-3 0.0 0.0\n"))
    env = {"header": tmp_path, "netlist": tmp_path, "folder": tmp_path, "vdd": 1.8}
    assert nullsearch.evaluate(env, [(0.6, 0.6)], "test", enabled=[0.0])[0][2] == 1e-3


@pytest.mark.parametrize("text", [
    "@pt 0.6 0.6 1e-3 2e-3 20.0\n",
    "@pt 0.6 0.6 nan 2e-3 20.0 1.8\n",
    "@pt 0.6 0.6 1e-3 x 20.0 1.8\n",
    "",
])
def test_garbled_or_missing_points_fail(monkeypatch, tmp_path, text):
    monkeypatch.setattr(spice, "run", fake_run(text))
    env = {"header": tmp_path, "netlist": tmp_path, "folder": tmp_path, "vdd": 1.8}
    with pytest.raises(spice.SimulationError):
        nullsearch.evaluate(env, [(0.6, 0.6)], "test")


def test_short_output_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("@pt 0.6 0.6 1e-3 2e-3 20.0 1.8\n"))
    env = {"header": tmp_path, "netlist": tmp_path, "folder": tmp_path, "vdd": 1.8}
    with pytest.raises(spice.SimulationError, match="1 of 2"):
        nullsearch.evaluate(env, [(0.6, 0.6), (0.7, 0.6)], "test")


@pytest.mark.parametrize("module", ["nullsearch", "compression", "noise", "wakeup", "supply", "stability"])
def test_bench_without_signoff_environment_exits_non_zero(monkeypatch, capsys, module):
    import importlib

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert importlib.import_module(f"timeslotcanceller.{module}").main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_record_of_another_point_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("@pt 0.7 0.6 1e-3 2e-3 20.0 1.8\n"))
    env = {"header": tmp_path, "netlist": tmp_path, "folder": tmp_path, "vdd": 1.8}
    with pytest.raises(spice.SimulationError, match="does not belong"):
        nullsearch.evaluate(env, [(0.6, 0.6)], "test")
