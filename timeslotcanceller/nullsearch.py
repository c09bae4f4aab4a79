"""Search vgain and vphase for the deepest null of the leakage at lna_in."""

import math
import sys

import numpy as np

from . import spice

BOX = (0.0, 1.2)
COARSE = 7
LOCAL = 3
STEP_END = 1e-3
CORE_MIN_UA = 5.0
TOLERANCE_DB = 30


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
    for row, point in zip(rows, points):
        if abs(row[0] - point[0]) > 1e-6 or abs(row[1] - point[1]) > 1e-6:
            raise spice.SimulationError(f"{name}: a record does not belong to its point {point}")
    for gain, phase, _, _, core, level in rows:
        if level > 0 and core < CORE_MIN_UA:
            raise spice.SimulationError(
                f"{name}: PTAT core at {core:.3g} uA at vgain {gain}, vphase {phase}: bias is not running")
    return rows


def residual(row):
    return math.hypot(row[2], row[3])


def search(env, log=print):
    """Coarse grid, then local grids shrinking by two until the step is under 1 mV.

    Returns the best grid point, the zero of a plane fitted to the last grid, the count of
    points and the rows of the last grid.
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
    return (best[0], best[1]), plane_zero(last), count, last


def plane(rows):
    """Complex plane fitted to the rows: centre, offset there and the slope in each control."""
    gain = np.array([row[0] for row in rows])
    phase = np.array([row[1] for row in rows])
    value = np.array([complex(row[2], row[3]) for row in rows])
    center = (gain.mean(), phase.mean())
    design = np.column_stack([np.ones_like(gain), gain - center[0], phase - center[1]])
    coefficients, *_ = np.linalg.lstsq(design.astype(complex), value, rcond=None)
    offset, slope_gain, slope_phase = coefficients
    return center, offset, slope_gain, slope_phase


def plane_zero(rows):
    """Controls where a complex plane fitted to the rows crosses zero, clipped to the box.

    Near the null the residual is close to linear in both controls, so the zero of the fit
    lies well inside the last grid step. Returns None when the fit is singular.
    """
    center, offset, slope_gain, slope_phase = plane(rows)
    matrix = np.array([[slope_gain.real, slope_phase.real], [slope_gain.imag, slope_phase.imag]])
    if abs(np.linalg.det(matrix)) < 1e-30:
        return None
    delta = np.linalg.solve(matrix, [-offset.real, -offset.imag])
    clip = lambda value: float(min(max(value, BOX[0]), BOX[1]))
    return clip(center[0] + delta[0]), clip(center[1] + delta[1])


def tolerance(rows, leakage, depth_db=TOLERANCE_DB):
    """Offset of each control alone from the null that still leaves depth_db, in volts.

    The residual grows as the fitted slope times the offset, so the offset is the leakage
    over the slope, less the depth.
    """
    _, _, slope_gain, slope_phase = plane(rows)
    if leakage <= 0 or not np.isfinite(leakage):
        raise spice.SimulationError("the leakage must be finite and positive")
    if min(abs(slope_gain), abs(slope_phase)) < 1e-9 * leakage:
        raise spice.SimulationError("a control has no slope at the null: the fit is singular")
    allowed = leakage * 10 ** (-depth_db / 20)
    return allowed / abs(slope_gain), allowed / abs(slope_phase)


def cancellation(env, candidates):
    """Disabled point, every candidate and vgain 0 V at the first candidate's vphase, in one run.

    The deepest candidate is the null. Returns the cancellation in dB, the null's controls, the
    core current there, the leakage and the path gain margin: the path at vgain 0 V over the
    leakage, in dB.
    """
    widest = (BOX[0], candidates[0][1])
    points = [candidates[0]] + list(candidates) + [widest]
    enabled = [0.0] + [env["vdd"]] * (len(candidates) + 1)
    rows = evaluate(env, points, "final", enabled=enabled)
    off, nulls, full = rows[0], rows[1:-1], rows[-1]
    null = min(nulls, key=residual)
    if residual(null) <= 0 or residual(off) <= 0:
        raise spice.SimulationError("a residual is exactly zero: the output was not read")
    path = complex(full[2] - off[2], full[3] - off[3])
    return {
        "cancel_db": 20 * math.log10(residual(off) / residual(null)),
        "null": (null[0], null[1]),
        "core_ua": null[4],
        "leakage": residual(off),
        "gain_margin_db": 20 * math.log10(abs(path) / residual(off)),
    }


def find(env, log=print):
    best, fitted, count, last = search(env, log)
    candidates = [best] + ([fitted] if fitted is not None and fitted != best else [])
    result = cancellation(env, candidates)
    gain, phase = result["null"]
    tolerance_gain, tolerance_phase = tolerance(last, result["leakage"])
    edge = min(gain - BOX[0], BOX[1] - gain, phase - BOX[0], BOX[1] - phase)
    return {
        "cancel_db": result["cancel_db"],
        "vgain_null_v": gain,
        "vphase_null_v": phase,
        "edge_distance_v": edge,
        "gain_margin_db": result["gain_margin_db"],
        "vgain_tolerance_mv": 1e3 * tolerance_gain,
        "vphase_tolerance_mv": 1e3 * tolerance_phase,
        "core_ua": result["core_ua"],
        "ac_points": count + len(candidates) + 2,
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
