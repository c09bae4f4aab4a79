"""Supply current enabled and powered down, from one transient per control point."""

import numpy as np

from .spice import SimulationError

EN_RISE, EN_FALL, END = 10e-9, 200e-9, 1.3e-6
ON_WINDOW = (150e-9, 200e-9)
OFF_WINDOW = (1.25e-6, 1.3e-6)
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
    from . import spice

    probes = " ".join(PROBES.values())
    return "\n".join([
        spice.setup(gain, phase),
        f"ven en_src 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 1e-10} {vdd} {EN_FALL} {vdd} {EN_FALL + 1e-10} 0)",
        ".options method=gear reltol=1e-4",
        ".control",
        f"save i(vdd) {probes}",
        f"tran 0.1n {END:.4g} 0 2n",
        f"wrdata {data} -i(vdd) {probes}",
        ".endc",
    ])


def measure(env, points):
    """Enabled current at the first point; the highest disabled current over all points."""
    from . import spice

    results = []
    for index, (gain, phase) in enumerate(points):
        data = f"supply_{index}.txt"
        body = _deck_body(env["vdd"], gain, phase, data)
        spice.run(spice.deck(f"supply {index}", env, body), env["folder"], f"supply_{index}")
        time, waves = spice.table(env["folder"] / data, 1 + len(PROBES))
        on = average(time, waves[0], *ON_WINDOW)
        off = average(time, waves[0], *OFF_WINDOW)
        lines = {name: 1e3 * average(time, wave, *OFF_WINDOW) for name, wave in zip(PROBES, waves[1:])}
        results.append((on, off, lines))
    return summarise(points, results)


def summarise(points, results):
    """Enabled current at the first point, the highest disabled current over all points."""
    worst = max(results, key=lambda result: result[1])
    figures = {"idd_on_ma": 1e3 * results[0][0], "idd_off_ua": 1e6 * worst[1]}
    for (gain, _), (_, off, _) in zip(points, results):
        figures[f"idd_off_vgain{1000 * gain:.0f}mv_ua"] = 1e6 * off
    figures.update({f"off_{name}": value for name, value in worst[2].items()})
    return figures


def main():
    from . import spice

    return spice.bench_at_null(
        "supply", lambda env, gain, phase: measure(env, [(gain, phase), (0.0, phase), (1.2, phase)]))


if __name__ == "__main__":
    raise SystemExit(main())
