"""Datasheet plots from a signoff run folder.

Usage: python3 doc/plots.py build/signoff/timeslotcanceller/spec
Writes doc/img/null_map.png and doc/img/wakeup.png, which are committed with this script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from timeslotcanceller import spice, tone, wakeup  # noqa: E402

OUT = Path(__file__).resolve().parent / "img"


def null_map(folder, corner="typical"):
    log = folder / "nullsearch" / corner / "coarse.log"
    rows = spice.records(log.read_text(), "pt", 6)
    gain = sorted({row[0] for row in rows})
    phase = sorted({row[1] for row in rows})
    level = np.full((len(phase), len(gain)), np.nan)
    for row in rows:
        level[phase.index(row[1]), gain.index(row[0])] = 20 * np.log10(np.hypot(row[2], row[3]))
    final = spice.records((folder / "nullsearch" / corner / "final.log").read_text(), "pt", 6)
    off = 20 * np.log10(np.hypot(final[0][2], final[0][3]))
    figure, axes = plt.subplots(figsize=(4.6, 3.6), dpi=110)
    image = axes.pcolormesh(gain, phase, level - off, shading="nearest", cmap="viridis")
    axes.plot(final[1][0], final[1][1], "r+", markersize=12, label="null")
    figure.colorbar(image, label="residual at lna_in re. leakage (dB)")
    axes.set_xlabel("vgain (V)")
    axes.set_ylabel("vphase (V)")
    axes.set_title(f"Coarse search grid, {corner}, schematic")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(OUT / "null_map.png")


def wakeup_plot(folder, corner="typical"):
    run = folder / "wakeup" / corner
    time, (wave_in, wave_out) = spice.table(run / "wakeup_edges.txt", 2)
    centers, gains = tone.gains(time, wave_in, wave_out, wakeup.DRIVE)
    time_ref, (ref_in, ref_out) = spice.table(run / "wakeup_reference.txt", 2)
    reference = wakeup.window_mean(*tone.gains(time_ref, ref_in, ref_out, wakeup.DRIVE),
                                   wakeup.REFERENCE_START, wakeup.REFERENCE_STOP)
    figure, axes = plt.subplots(figsize=(5.6, 3.0), dpi=110)
    axes.plot(1e9 * centers, np.abs(gains) / abs(reference), linewidth=0.8)
    axes.axhspan(0.9, 1.1, color="0.85", zorder=0)
    for edge in (wakeup.RISE_1, wakeup.FALL, wakeup.RISE_2):
        axes.axvline(1e9 * edge, color="0.5", linestyle=":")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("|gain| / enabled gain")
    axes.set_title(f"Wake-up, tx_in to lna_in per period, {corner}, schematic")
    figure.tight_layout()
    figure.savefig(OUT / "wakeup.png")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/timeslotcanceller/spec")
    OUT.mkdir(exist_ok=True)
    null_map(folder)
    wakeup_plot(folder)


if __name__ == "__main__":
    main()
