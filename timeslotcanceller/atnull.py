"""Command benches that measure the macro at the null that their own search finds."""

import fcntl
import hashlib
import json
import os
import sys

from . import nullsearch, spice

CACHE = spice.ROOT / "build" / "nullcache"
SOURCES = ["timeslotcanceller/nullsearch.py", "timeslotcanceller/atnull.py", "timeslotcanceller/spice.py"]


def search_key(env):
    """Hash of everything the search reads: corner, cells, levels, fixture, supply and code.

    Comment lines are left out, because signoff names the bench in the cells' first line.
    """
    digest = hashlib.sha256()
    paths = [env["header"], env["netlist"]] + [spice.ROOT / name for name in spice.LEVELS]
    paths += [spice.ROOT / spice.FIXTURE] + [spice.ROOT / name for name in SOURCES]
    for path in paths:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
        digest.update("\n".join(lines).encode())
        digest.update(b"\0")
    digest.update(f"{env['vdd']!r}".encode())
    return digest.hexdigest()[:32]


def shared_find(env, log):
    """The null search of this corner, run once and shared by the benches that need it.

    The first bench to take the lock runs the search and stores its figures, the others wait
    for the lock and read them.
    """
    CACHE.mkdir(parents=True, exist_ok=True)
    key = search_key(env)
    stored = CACHE / f"{key}.json"
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            try:
                found = json.loads(stored.read_text())
                float(found["vgain_null_v"]), float(found["vphase_null_v"]), float(found["core_ua"])
            except (ValueError, KeyError, TypeError) as error:
                raise spice.SimulationError(f"stored null search {stored} is garbled") from error
            log(f"null search of this corner read from {stored}")
            return found
        found = nullsearch.find(env, log)
        partial = stored.with_suffix(f".{os.getpid()}")
        partial.write_text(json.dumps(found))
        partial.replace(stored)
        return found


def null_point(log):
    """Run or read the null search for this corner and return (env, figures of the search)."""
    env = spice.environment()
    found = shared_find(env, log)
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
