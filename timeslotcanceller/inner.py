"""RMS left on a node after removing its mean and slope over a window."""

import numpy as np

from .spice import SimulationError

SAMPLES = 20000


def detrended_rms(time, wave, start, stop):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise SimulationError("inner RMS needs a waveform of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise SimulationError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise SimulationError("time must rise")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise SimulationError(f"window {start:.3g} to {stop:.3g} s is not inside the waveform")
    fine = np.linspace(start, stop, SAMPLES)
    values = np.interp(fine, time, wave)
    slope, offset = np.polyfit(fine - start, values, 1)
    residual = values - (offset + slope * (fine - start))
    return float(np.sqrt(np.mean(residual ** 2)))


def projected_rms(time, wave, start, stop, until):
    """Detrended RMS over [start, stop], or more where the second half grew over the first.

    A growing mode is carried on at the growth of the two halves until the time until, so
    that a short window judges it as a longer one would have.
    """
    whole = detrended_rms(time, wave, start, stop)
    if until <= stop:
        return whole
    middle = (start + stop) / 2
    first = detrended_rms(time, wave, start, middle)
    second = detrended_rms(time, wave, middle, stop)
    if first <= 0 or second <= first:
        return whole
    return max(whole, second * (second / first) ** ((until - stop) / (stop - middle)))


def main():
    import argparse
    import sys

    from .spice import table

    parser = argparse.ArgumentParser(description="detrended RMS of each column of an ngspice wrdata file")
    parser.add_argument("data", help="wrdata file: time v1 time v2 ...")
    parser.add_argument("--columns", type=int, default=1)
    parser.add_argument("--start", type=float, default=60e-9)
    parser.add_argument("--stop", type=float, default=100e-9)
    arguments = parser.parse_args()
    try:
        time, waves = table(arguments.data, arguments.columns)
        values = [detrended_rms(time, wave, arguments.start, arguments.stop) for wave in waves]
    except SimulationError as error:
        print(f"inner: {error}", file=sys.stderr)
        return 1
    for index, value in enumerate(values):
        print(f"rms_{index}_uv = {1e6 * value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
