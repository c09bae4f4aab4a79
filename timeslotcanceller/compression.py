"""Input 1 dB compression at the null, from a stepped-power transient."""

import numpy as np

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


POWERS_DBM = [-32, -18, -14, -12, -10, -8, -6, -4, -2, 0]
SETTLE = 20e-9
WINDOW = 3e-9
STEP = 1.0 / (28e9 * 12)


def _deck_body(vdd, gain, phase, data, powers):
    from . import spice

    lines = [
        spice.setup(gain, phase, tone_sin=1),
        f"ven en_src 0 dc {vdd}",
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(tx_in) v(lna_in)",
    ]
    for index, power in enumerate(powers):
        amplitude = (8 * 50 * 1e-3 * 10 ** (power / 10)) ** 0.5
        lines += [
            f"alter @vtone[sin] = [ 0 {amplitude:.6g} 28e9 ]",
            f"tran {STEP:.4g} {SETTLE + WINDOW:.4g} {SETTLE:.4g} {STEP:.4g}",
            f"wrdata {data}{index}.txt v(lna_in)",
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def measure(env, gain, phase, powers=POWERS_DBM):
    from . import spice, tone

    data = "compression_"
    text = spice.deck("compression", env, _deck_body(env["vdd"], gain, phase, data, powers))
    spice.run(text, env["folder"], "compression", minutes=60)
    gain_db = []
    for index, power in enumerate(powers):
        time, (wave,) = spice.table(env["folder"] / f"{data}{index}.txt", 1)
        _, amplitude = tone.phasors(time, wave, 28e9)
        source = (8 * 50 * 1e-3 * 10 ** (power / 10)) ** 0.5
        gain_db.append(20 * np.log10(np.mean(np.abs(amplitude)) / source))
    return {"p1db_dbm": p1db(powers, gain_db), "gain_db": gain_db[0]}


def main():
    import sys

    from . import spice

    log = lambda text: print(text, file=sys.stderr)
    try:
        env, found = spice.null_point(log)
        figures = measure(env, found["vgain_null_v"], found["vphase_null_v"])
        figures["core_ua"] = found["core_ua"]
    except SimulationError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    spice.report(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
