"""Complex amplitude and gain of a tone, one value per period."""

import numpy as np
from .spice import SimulationError


SAMPLES = 64


def _checked(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise SimulationError("a waveform needs at least two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise SimulationError("time must be finite and rising")
    arrays = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise SimulationError("a waveform does not match its time axis or holds a non-finite value")
        arrays.append(wave)
    return time, arrays


def phasors(time, wave, f0, start=None, stop=None):
    """Peak complex amplitude of the f0 component over each whole period in [start, stop]."""
    time, (wave,) = _checked(time, wave)
    period = 1.0 / f0
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1 or start < time[0] or stop > time[-1] + 1e-18:
        raise SimulationError("the window holds no whole period of the tone")
    fine = start + period * (np.arange(count * SAMPLES) + 0.5) / SAMPLES
    values = np.interp(fine, time, wave).reshape(count, SAMPLES)
    rotation = np.exp(-2j * np.pi * f0 * fine.reshape(count, SAMPLES))
    amplitude = 2.0 * np.mean(values * rotation, axis=1)
    centers = start + period * (np.arange(count) + 0.5)
    return centers, amplitude


def prewarped(f0, step):
    """Drive frequency at which trapezoidal steps of a fixed size respond as the circuit at f0.

    Trapezoidal integration is the bilinear transform, so a fixed step h shows the circuit's
    response at tan(pi f h)/(pi h) when it is driven at f.
    """
    if not (f0 > 0 and step > 0 and f0 * step < 0.5):
        raise SimulationError("the step must resolve the tone: 0 < f0*step < 0.5")
    return float(np.arctan(np.pi * f0 * step) / (np.pi * step))


def uniform_steps(time, step, share=0.99):
    """Fail unless nearly every step of a run is exactly step, as prewarping assumes."""
    time, _ = _checked(time)
    exact = np.isclose(np.diff(time), step, rtol=1e-3, atol=0)
    if np.mean(exact) < share:
        raise SimulationError(f"only {100 * np.mean(exact):.1f} % of the steps are {step:.4g} s; "
                              "the prewarped tone needs a fixed step")


def gains(time, wave_in, wave_out, f0, start=None, stop=None):
    """Complex gain from wave_in to wave_out, one value per period."""
    centers, amplitude_in = phasors(time, wave_in, f0, start, stop)
    _, amplitude_out = phasors(time, wave_out, f0, start, stop)
    if np.any(np.abs(amplitude_in) == 0):
        raise SimulationError("the input tone is absent in some period")
    return centers, amplitude_out / amplitude_in


def main():
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="complex gain per period from a two-column wrdata file")
    parser.add_argument("data", help="ngspice wrdata file: time v_in time v_out")
    parser.add_argument("--f0", type=float, default=28e9)
    arguments = parser.parse_args()
    from .spice import table
    try:
        time, (wave_in, wave_out) = table(arguments.data, 2)
        centers, gain = gains(time, wave_in, wave_out, arguments.f0)
    except SimulationError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    for center, value in zip(centers, gain):
        print(f"{center:.6e} {abs(value):.6e} {np.degrees(np.angle(value)):.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
