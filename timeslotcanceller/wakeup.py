"""Wake-up settling of the complex gain after each enable edge."""

import numpy as np
from . import atnull, spice, tone
from .spice import SimulationError


def settle_time(centers, gains, edge, end, reference, tolerance=0.1):
    """Time from edge until the gain stays within tolerance of reference up to end.

    centers are the period centres of the per-period gains. A gain still outside the band
    in the last period before end counts as the whole window.
    """
    centers = np.asarray(centers, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if centers.shape != gains.shape or centers.ndim != 1:
        raise SimulationError("period centres and gains do not match")
    if not np.all(np.isfinite(centers)) or not np.all(np.isfinite(gains)):
        raise SimulationError("gain data holds a non-finite value")
    if reference == 0 or not np.isfinite(reference):
        raise SimulationError("the settled reference gain must be finite and non-zero")
    if end <= edge:
        raise SimulationError("the window after the edge is empty")
    inside = (centers > edge) & (centers < end)
    if np.count_nonzero(inside) < 2:
        raise SimulationError("no periods between the edge and the end of its window")
    error = np.abs(gains[inside] - reference) / abs(reference)
    window = centers[inside]
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window.size - 1:
        return end - edge
    return float(window[last + 1] - edge)


def window_mean(centers, gains, start, stop):
    centers = np.asarray(centers, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    inside = (centers >= start) & (centers <= stop)
    if not np.any(inside):
        raise SimulationError(f"no periods between {start:.3g} and {stop:.3g} s")
    return complex(np.mean(gains[inside]))


# Each rising edge gets 120 ns, 20 ns more than the settling limit, with the macro off for
# 40 ns between them.
RISE_1, FALL, RISE_2, END = 2e-9, 122e-9, 162e-9, 282e-9
REFERENCE_START, REFERENCE_STOP = 10e-9, 20e-9

# Fixed trapezoidal steps of 4.46 ps with the tone prewarped to 26.68 GHz give the AC gain at
# 28 GHz within 0.1 dB and 1 degree. trtol is raised only so that the error control keeps the
# step fixed. Gear at the steps its error control picked read the gain 1.6 dB and 63 degrees
# off and the settling 3 ns short, because its damping flattens the tanks.
STEP = 1.0 / (28e9 * 8)
DRIVE = tone.prewarped(28e9, STEP)


def _deck_body(vdd, gain, phase, data, edges):
    if edges:
        source = (f"ven en_src 0 pwl(0 0 {RISE_1} 0 {RISE_1 + 1e-10} {vdd} {FALL} {vdd} "
                  f"{FALL + 1e-10} 0 {RISE_2} 0 {RISE_2 + 1e-10} {vdd})")
        stop = END
    else:
        source = f"ven en_src 0 dc {vdd}"
        stop = REFERENCE_STOP
    return "\n".join([
        spice.fixture(drop="vtone "),
        f"vtone tone_src 0 dc 0 sin(0 {{tone_amp}} {DRIVE:.9e})",
        spice.setup(gain, phase),
        source,
        ".options method=trap reltol=1e-3 trtol=20",
        ".control",
        "save v(tx_in) v(lna_in)",
        f"tran {STEP:.6e} {stop:.4g} 0 {STEP:.6e}",
        f"wrdata {data} v(tx_in) v(lna_in)",
        ".endc",
    ])


def measure(env, gain, phase):
    """Settling of both enable edges against the gain of the enabled operating point."""
    runs = {}
    for name, edges in (("reference", False), ("edges", True)):
        data = env["folder"] / f"wakeup_{name}.txt"
        body = _deck_body(env["vdd"], gain, phase, data.name, edges)
        spice.run(spice.deck(f"wake-up {name}", env, body, fixture=False), env["folder"], f"wakeup_{name}", minutes=40)
        time, (wave_in, wave_out) = spice.table(data, 2)
        tone.uniform_steps(time, STEP)
        runs[name] = tone.gains(time, wave_in, wave_out, DRIVE)
    reference = window_mean(*runs["reference"], REFERENCE_START, REFERENCE_STOP)
    figures = judge(*runs["edges"], reference)
    figures["gain_db"] = 20 * np.log10(abs(reference))
    return figures


def judge(centers, gains, reference):
    """Both rising edges against the enabled reference; the slower one is the figure."""
    first = settle_time(centers, gains, RISE_1, FALL, reference)
    second = settle_time(centers, gains, RISE_2, END, reference)
    tails = [window_mean(centers, gains, stop - 20e-9, stop) for stop in (FALL, END)]
    tail_error = max(abs(tail - reference) / abs(reference) for tail in tails)
    return {
        "settle_ns": 1e9 * max(first, second),
        "settle_first_ns": 1e9 * first,
        "settle_second_ns": 1e9 * second,
        "tail_error_pct": 100 * tail_error,
    }


def main():
    return atnull.bench_at_null("wakeup", measure)


if __name__ == "__main__":
    raise SystemExit(main())
