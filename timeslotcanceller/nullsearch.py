"""Search vgain and vphase for the deepest null of the leakage at lna_in."""

import math
import sys

import numpy as np

from . import spice

BOX = (0.0, 1.2)
COARSE = 9
LOCAL = 5
STEP_END = 1e-3
CORE_MIN_UA = 5.0


def grid(center, step, points, box=BOX):
    """Points of a square grid around center, clipped to the box, duplicates dropped."""
    half = points // 2
    axis = lambda middle: sorted({round(min(max(middle + k * step, box[0]), box[1]), 7) for k in range(-half, half + 1)})
    return [(gain, phase) for gain in axis(center[0]) for phase in axis(center[1])]


def body(points, vdd, enabled=None):
    """AC at f0 over the given control points; '@pt vgain vphase re im core_ua en'."""
    lines = [
        spice.setup(0.6, 0.6, tone_ac=1, pa_ac=1),
        f"ven en_src 0 dc {vdd}",
        ".control",
        "set noaskquit",
        "option method=gear reltol=1e-4",
    ]
    levels = [vdd] * len(points) if enabled is None else enabled
    for (gain, phase), level in zip(points, levels):
        lines += [
            f"alter vgain dc = {gain:.7f}",
            f"alter vphase dc = {phase:.7f}",
            f"alter ven dc = {level:.4f}",
            f"ac lin 1 {spice.F0:.6g} {spice.F0:.6g}",
            f"let core = 1e6*{spice.CORE_PROBE}",
            "let re = real(v(lna_in))",
            "let im = imag(v(lna_in))",
            f'echo "@pt {gain:.7f} {phase:.7f} $&re $&im $&core {level:.4f}"',
            "destroy all",
        ]
    lines += [".endc"]
    return "\n".join(lines)


def evaluate(env, points, name, enabled=None):
    text = spice.deck("null search " + name, env, body(points, env["vdd"], enabled))
    output = spice.run(text, env["folder"], name)
    rows = spice.records(output, "pt", 6)
    if len(rows) != len(points):
        raise spice.SimulationError(f"{name}: {len(rows)} of {len(points)} points were read")
    for gain, phase, _, _, core, level in rows:
        if level > 0 and core < CORE_MIN_UA:
            raise spice.SimulationError(
                f"{name}: PTAT core at {core:.3g} uA at vgain {gain}, vphase {phase}: bias is not running")
    return rows


def residual(row):
    return math.hypot(row[2], row[3])


def search(env, log=print):
    """Coarse grid, then local grids shrinking by two until the step is under 1 mV.

    Returns the best grid point, the zero of a plane fitted to the last grid, and the count.
    """
    step = (BOX[1] - BOX[0]) / (COARSE - 1)
    rows = evaluate(env, grid((0.6, 0.6), step, COARSE), "coarse")
    count = len(rows)
    best = min(rows, key=residual)
    level = 0
    while step >= STEP_END:
        step /= 2
        level += 1
        points = [point for point in grid(best[:2], step, LOCAL) if point != tuple(best[:2])]
        rows = evaluate(env, points, f"local{level}")
        count += len(rows)
        last = rows + [best]
        best = min(last, key=residual)
        log(f"level {level}: step {1e3 * step:.3g} mV, best {best[0]:.4f} V / {best[1]:.4f} V, "
            f"{20 * math.log10(max(residual(best), 1e-30)):.1f} dBV")
    return (best[0], best[1]), plane_zero(last), count


def plane_zero(rows):
    """Controls where a complex plane fitted to the rows crosses zero, clipped to the box.

    Near the null the residual is close to linear in both controls, so the zero of the fit
    lies well inside the last grid step. Returns None when the fit is singular.
    """
    gain = np.array([row[0] for row in rows])
    phase = np.array([row[1] for row in rows])
    value = np.array([complex(row[2], row[3]) for row in rows])
    center = (gain.mean(), phase.mean())
    design = np.column_stack([np.ones_like(gain), gain - center[0], phase - center[1]])
    coefficients, *_ = np.linalg.lstsq(design.astype(complex), value, rcond=None)
    offset, slope_gain, slope_phase = coefficients
    matrix = np.array([[slope_gain.real, slope_phase.real], [slope_gain.imag, slope_phase.imag]])
    if abs(np.linalg.det(matrix)) < 1e-30:
        return None
    delta = np.linalg.solve(matrix, [-offset.real, -offset.imag])
    clip = lambda value: float(min(max(value, BOX[0]), BOX[1]))
    return clip(center[0] + delta[0]), clip(center[1] + delta[1])


def cancellation(env, candidates):
    """Disabled point and every candidate in one run; the deepest candidate is the null.

    Returns the cancellation in dB, the null's controls and the core current there.
    """
    points = [candidates[0]] + list(candidates)
    enabled = [0.0] + [env["vdd"]] * len(candidates)
    rows = evaluate(env, points, "final", enabled=enabled)
    off, nulls = rows[0], rows[1:]
    null = min(nulls, key=residual)
    if residual(null) <= 0:
        raise spice.SimulationError("null residual is exactly zero: the output was not read")
    return 20 * math.log10(residual(off) / residual(null)), (null[0], null[1]), null[4]


def find(env, log=print):
    best, fitted, count = search(env, log)
    candidates = [best] + ([fitted] if fitted is not None and fitted != best else [])
    cancel_db, (gain, phase), core_ua = cancellation(env, candidates)
    edge = min(gain - BOX[0], BOX[1] - gain, phase - BOX[0], BOX[1] - phase)
    return {
        "cancel_db": cancel_db,
        "vgain_null_v": gain,
        "vphase_null_v": phase,
        "edge_distance_v": edge,
        "core_ua": core_ua,
        "ac_points": count + 1 + len(candidates),
    }


def main():
    try:
        env = spice.environment()
        figures = find(env, log=lambda text: print(text, file=sys.stderr))
    except spice.SimulationError as error:
        print(f"nullsearch: {error}", file=sys.stderr)
        return 1
    spice.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
