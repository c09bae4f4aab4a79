"""Input 1 dB compression at the null, from a stepped-power transient."""

import numpy as np
from . import atnull, spice, tone
from .spice import SimulationError


def p1db(power_dbm, gain_db, drop_db=1.0):
    """Available input power where the gain first falls drop_db below the small-signal gain.

    The first entry is the small-signal point. Powers must rise.
    """
    power = np.asarray(power_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if power.ndim != 1 or power.shape != gain.shape or power.size < 2:
        raise SimulationError("compression needs matching power and gain lists of two or more points")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(gain))):
        raise SimulationError("compression data holds a non-finite value")
    if np.any(np.diff(power) <= 0):
        raise SimulationError("input powers must rise")
    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise SimulationError(f"gain stays within {drop_db} dB up to {power[-1]:.1f} dBm: widen the sweep")
    index = below[0]
    if index == 0:
        raise SimulationError("the small-signal point is already compressed")
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(power[index - 1] + fraction * (power[index] - power[index - 1]))


POWERS_DBM = [-32, -18, -14, -12, -10, -8, -6]
# Up to -8 dBm the gain moves by 0.01 dB at most between 10 and 15 ns into a level
LEVEL = 10e-9
WINDOW = 3e-9
RAMP = 0.2e-9
STEP = 1.0 / (28e9 * 12)


def amplitude(power_dbm):
    """Open-circuit peak voltage of a 50 ohm source of the given available power."""
    return (8 * 50 * 1e-3 * 10 ** (power_dbm / 10)) ** 0.5


def staircase(powers):
    """pwl points of the tone envelope: each power held for LEVEL, joined by short ramps."""
    points = [(0.0, amplitude(powers[0]))]
    for index, power in enumerate(powers[1:], 1):
        points += [(index * LEVEL, amplitude(powers[index - 1])), (index * LEVEL + RAMP, amplitude(power))]
    return ", ".join(f"{time:.4g}, {value:.6g}" for time, value in points)


def _deck_body(vdd, gain, phase, data, powers):
    stop = LEVEL * len(powers)
    return "\n".join([
        spice.setup(gain, phase),
        f"ven en_src 0 dc {vdd}",
        f"btone tone_src 0 v = pwl(time, {staircase(powers)}) * sin(2*pi*28e9*time)",
        # reltol 1e-3 read the gain 2 dB low and the 1 dB point 2.6 dB high at slow
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(lna_in)",
        f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}",
        f"wrdata {data} v(lna_in)",
        ".endc",
    ])


def measure(env, gain, phase, powers=POWERS_DBM):
    """Gain at the end of each power level, then the 1 dB point."""
    data = "compression.txt"
    body = spice.fixture(drop="vtone ") + "\n" + _deck_body(env["vdd"], gain, phase, data, powers)
    spice.run(spice.deck("compression", env, body, fixture=False), env["folder"], "compression", minutes=60)
    time, (wave,) = spice.table(env["folder"] / data, 1)
    gain_db = []
    for index, power in enumerate(powers):
        stop = (index + 1) * LEVEL
        _, phasor = tone.phasors(time, wave, 28e9, stop - WINDOW, stop)
        gain_db.append(20 * np.log10(np.mean(np.abs(phasor)) / amplitude(power)))
    return {"p1db_dbm": p1db(powers, gain_db), "gain_db": gain_db[0]}


def main():
    return atnull.bench_at_null("compression", measure)


if __name__ == "__main__":
    raise SystemExit(main())
