"""Deck assembly, ngspice runs and strict parsing of their output."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
F0 = 28e9
LEVELS = ["spice/passives.spice", "spice/rtps.spice", "spice/timeslotcanceller.spice", "benches/duplexer.spice"]
FIXTURE = "benches/fixture.spice"
CORE_PROBE = "@q.xdut.xbias.xq1.qnpn13g2[ic]"

_ERROR = re.compile(
    r"(^|\s)(error|fatal)\b|singular matrix|timestep too small|could not find|"
    r"no such|not found|simulation\(s\) aborted|unknown (subckt|model|parameter)|"
    r"doAnalyses|iteration limit|gmin stepping failed|source stepping failed",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    """ngspice failed, or its output lacks or garbles a value."""


def environment():
    """The corner's header and netlist from signoff, with the run folder."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing) + " (run this bench through signoff)")
    found = {key: Path(os.environ[variable]) for key, variable in names.items()}
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise SimulationError(f"{names[key]} names no file: {found[key]}")
    found["folder"].mkdir(parents=True, exist_ok=True)
    found["vdd"] = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return found


def deck(title, env, body, fixture=True):
    """A whole deck: corner header, cells, levels above them, bench body."""
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    if fixture:
        lines.append(f".include {ROOT / FIXTURE}")
    # At the default pivot threshold one null-search point at slow failed its operating
    # point through every gmin and source step; 1e-2 pivots on larger entries.
    # The plain Newton start never converges on this circuit, and at slow it can drive a
    # HICUM self-heating node to NaN, which then fails every gmin and source step as well.
    # noopiter goes straight to gmin stepping, which reaches the same solution.
    lines.append(".options pivrel=1e-2 noopiter")
    lines.append(body.strip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def fixture(drop):
    """The fixture without its lines that start with drop, for a bench with its own source."""
    text = (ROOT / FIXTURE).read_text()
    kept = [line for line in text.splitlines() if not line.startswith(drop)]
    if len(kept) == len(text.splitlines()):
        raise SimulationError(f"the fixture has no line starting with {drop!r}")
    return "\n".join(kept)


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / model}" for model in models]
    return "\n".join(lines) + "\n"


def run(text, folder, name, minutes=20):
    """Run one deck in folder, return what ngspice printed; fail on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
            timeout=60 * minutes, env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {folder / name}.log")
    check(output, name)
    return output


def check(output, name="run"):
    for line in output.splitlines():
        if line.startswith("@"):
            continue
        if _ERROR.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: ngspice reported: {line.strip()}")


def records(output, tag, fields):
    """Rows printed as '@tag v1 v2 ...'; every field must be a finite number."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "@" + tag:
            continue
        if len(words) != fields + 1:
            raise SimulationError(f"garbled {tag} line: {line.strip()}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise SimulationError(f"garbled {tag} line: {line.strip()}") from error
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"non-finite value in {tag} line: {line.strip()}")
        rows.append(values)
    if not rows:
        raise SimulationError(f"no {tag} lines in the simulator output")
    return rows


def table(path, columns):
    """Columns of an ngspice wrdata file (pairs of x, y), as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * columns:
            raise SimulationError(f"{path.name}:{number}: expected {2 * columns} columns, got {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SimulationError(f"{path.name}:{number}: garbled line") from error
    # ngspice can end a run with a second row at the stop time, after a step below the
    # printed precision; the later row is the final solution
    if len(rows) > 2 and rows[-1][0] == rows[-2][0]:
        del rows[-2]
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds no waveform")
    time = [row[0] for row in rows]
    return time, [[row[2 * index + 1] for row in rows] for index in range(columns)]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def rail(supply="{vdd}"):
    """The supply source and the rail from it to the macro's vdd pin; current is i(vsupply)."""
    return "\n".join([
        f"vsupply supply 0 {supply}",
        "* 1 nH for a 1 mm bond wire, 0.5 ohm for the package and the on-chip rail",
        "lrail supply rail 1n",
        "rrail rail vdd 0.5",
    ])


def setup(gain, phase, tone_ac=0, pa_ac=0, supply="{vdd}"):
    """Supply and the fixture's parameters for one control point and source set-up."""
    return (rail(supply) + f"\n.param vgain_v={gain:.7f} vphase_v={phase:.7f} "
            f"tone_ac={tone_ac} pa_ac={pa_ac}")
