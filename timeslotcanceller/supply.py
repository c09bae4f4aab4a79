"""Supply current enabled and powered down, from one transient per control point."""

import numpy as np
from . import atnull, spice
from .spice import SimulationError


EN_RISE, EN_FALL, END = 10e-9, 200e-9, 1.3e-6
ON_WINDOW = (150e-9, 200e-9)
OFF_WINDOW = (1.25e-6, 1.3e-6)
# The controls and en stay driven while the macro is off, so their pins count too.
PINS = {"vdd": "vsupply", "vgain": "vgain", "vphase": "vphase", "en": "ven"}
LABELS = ("null", "controls_0v", "controls_1v2")
PROBES = {"ivga_mv": "v(xdut.ivga)", "ibuf_mv": "v(xdut.ibuf)", "vcas_mv": "v(xdut.vcas)"}


def average(time, current, start, stop):
    """Mean of a waveform over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise SimulationError("supply waveform is malformed")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise SimulationError("averaging window lies outside the waveform")
    fine = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(fine, time, current), fine) / (stop - start))


def _deck_body(vdd, gain, phase, data):
    probes = " ".join(PROBES.values())
    pins = " ".join(f"i({source})" for source in PINS.values())
    return "\n".join([
        spice.setup(gain, phase),
        f"ven en_src 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 1e-10} {vdd} {EN_FALL} {vdd} {EN_FALL + 1e-10} 0)",
        ".options method=gear reltol=1e-4",
        ".control",
        f"save {pins} {probes}",
        f"tran 0.1n {END:.4g} 0 2n",
        f"wrdata {data} {pins} {probes}",
        ".endc",
    ])


def measure(env, points):
    """Enabled current at the first point; the highest powered-down current over all points.

    Both count vdd, en and the control pins, since the host drives all of them.
    """
    results = []
    for index, (gain, phase) in enumerate(points):
        data = f"supply_{index}.txt"
        body = _deck_body(env["vdd"], gain, phase, data)
        spice.run(spice.deck(f"supply {index}", env, body), env["folder"], f"supply_{index}")
        time, waves = spice.table(env["folder"] / data, len(PINS) + len(PROBES))
        # a source's current flows into its positive node, so the pin draws its negative
        pins = lambda window: {pin: -average(time, wave, *window) for pin, wave in zip(PINS, waves)}
        on, off = pins(ON_WINDOW), pins(OFF_WINDOW)
        lines = {name: 1e3 * average(time, wave, *OFF_WINDOW) for name, wave in zip(PROBES, waves[len(PINS):])}
        results.append((on, off, lines))
    return summarise(points, results)


def drawn(parts):
    """Current drawn from the host: every driven pin counts, whichever way it flows."""
    return sum(abs(value) for value in parts.values())


def summarise(points, results):
    """Enabled current at the first point, the highest powered-down current over all points."""
    if not results or len(points) != len(results):
        raise SimulationError("supply results do not match the control points")
    worst = max(results, key=lambda result: drawn(result[1]))
    figures = {"idd_on_ma": 1e3 * drawn(results[0][0]), "idd_off_ua": 1e6 * drawn(worst[1])}
    figures.update({f"on_{pin}_ma": 1e3 * value for pin, value in results[0][0].items()})
    for label, (_, off, _) in zip(LABELS, results):
        figures[f"idd_off_{label}_ua"] = 1e6 * drawn(off)
        figures.update({f"off_{label}_{pin}_na": 1e9 * value for pin, value in off.items()})
    figures.update({f"off_{name}": value for name, value in worst[2].items()})
    return figures


def main():
    return atnull.bench_at_null(
        "supply", lambda env, gain, phase: measure(env, [(gain, phase), (0.0, 0.0), (1.2, 1.2)]))


if __name__ == "__main__":
    raise SystemExit(main())
