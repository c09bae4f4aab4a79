"""Command benches that measure the macro at the null that their own search finds."""

import sys

from . import nullsearch, spice


def null_point(log):
    """Run the null search for this corner and return (env, figures of the search)."""
    env = spice.environment()
    found = nullsearch.find(env, log)
    log(f"null at vgain {found['vgain_null_v']:.4f} V, vphase {found['vphase_null_v']:.4f} V, "
        f"{found['cancel_db']:.1f} dB")
    return env, found


def bench_at_null(name, measure):
    """Search the null, then report measure(env, vgain, vphase) there; returns the exit status."""
    log = lambda text: print(text, file=sys.stderr)
    try:
        env, found = null_point(log)
        figures = measure(env, found["vgain_null_v"], found["vphase_null_v"])
        figures["core_ua"] = found["core_ua"]
    except spice.SimulationError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    spice.report(figures)
    return 0
