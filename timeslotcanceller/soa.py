"""Safe operating area over an en cycle with vdd up: lv MOS terminal pairs and npn13G2 limit reports."""

import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import atnull, spice
from .spice import SimulationError

LV_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TOP = "xdut tx_in tx_out lna_in vgain vphase en vdd 0 timeslotcanceller"
P1DB_DBM = -12

# en cycle with vdd up and no tone, a coarse step is enough for the edges
EN_RISE, EN_FALL, CYCLE_END = 10e-9, 110e-9, 160e-9
CYCLE_STEP = 50e-12

# enabled at the null with the tone, long enough for the coupler and tanks to settle
TONE_END, TONE_JUDGED = 3e-9, 1e-9
TONE_STEP = 1.0 / (28e9 * 16)

NPN_REPORT = re.compile(
    r"Instance:\s*(\S+)\s+Model:.*?\|(V\w+)\|=(\S+) has exceeded (V\w+)=(\S+)", re.IGNORECASE)
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


def subcircuits(texts):
    """Every .subckt of the given netlist texts: name -> (ports, instance lines)."""
    found = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        current = None
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise SimulationError(".ends without .subckt")
                found[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and words[0].startswith("x"):
                current[2].append(words)
    return found


def devices(library, line=TOP, path="", nets=None):
    """Flatten an instance line; returns {device path: (model, [top-level node names])}.

    Leaves are the lv MOS and npn13G2 instances. Nodes come out as ngspice names them in a
    flattened netlist (xdut.xbias.shift), with 0 for ground.
    """
    words = line.lower().split() if isinstance(line, str) else line
    plain = [word for word in words if "=" not in word]
    name, nodes, model = plain[0], plain[1:-1], plain[-1]
    if nets is not None:
        nodes = [nets.get(node, f"{path}.{node}") if node != "0" else "0" for node in nodes]
    full = f"{path}.{name}" if path else name
    if model in LV_MODELS or model.startswith("npn13g2"):
        return {full: (model, nodes)}
    if model not in library:
        return {}
    ports, body = library[model]
    if len(ports) != len(nodes):
        raise SimulationError(f"{full}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
    inner = dict(zip(ports, nodes))
    found = {}
    for child in body:
        found.update(devices(library, child, full, inner))
    return found


def worst_pair(voltages, mos):
    """Largest terminal-pair voltage over every lv MOS and time: (volts, device, pair)."""
    worst = (0.0, None, None)
    for device, (_, nodes) in mos.items():
        waves = [voltages[node] if node != "0" else 0.0 for node in nodes]
        for (first, a), (second, b) in itertools.combinations(zip("dgsb", waves), 2):
            peak = float(np.max(np.abs(np.asarray(a) - np.asarray(b))))
            if not math.isfinite(peak):
                raise SimulationError(f"{device}: non-finite terminal voltage")
            if peak > worst[0]:
                worst = (peak, device, first + second)
    if worst[1] is None:
        raise SimulationError("no lv MOS terminal voltages to judge")
    return worst


def npn_reports(output):
    """npn13G2 instances that ngspice reported past a card limit: {instance: (ratio, text)}."""
    found = {}
    for match in NPN_REPORT.finditer(output):
        instance, quantity, value, limit_name, limit = match.groups()
        try:
            ratio = float(value) / float(limit)
        except (ValueError, ZeroDivisionError) as error:
            raise SimulationError(f"garbled limit report: {match.group(0)}") from error
        text = f"{instance} |{quantity}|={value} over {limit_name}={limit}"
        if ratio > found.get(instance, (0.0, ""))[0]:
            found[instance] = (ratio, text)
    return found


def _body(vdd, gain, phase, data, nodes, cycle):
    probes = " ".join(f"v({node})" for node in nodes)
    if cycle:
        source = (f"ven en_src 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 1e-9} {vdd} "
                  f"{EN_FALL} {vdd} {EN_FALL + 1e-9} 0)")
        tone, transient = "", f"tran {CYCLE_STEP:.4g} {CYCLE_END:.4g} 0 {CYCLE_STEP:.4g}"
    else:
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (P1DB_DBM / 10))
        source = f"ven en_src 0 dc {vdd}"
        tone = f"vtone tone_src 0 dc 0 sin(0 {amplitude:.6g} 28e9)"
        transient = f"tran {TONE_STEP:.4g} {TONE_END:.4g} 0 {TONE_STEP:.4g}"
    return "\n".join([
        spice.setup(gain, phase),
        source,
        tone,
        ".options method=gear reltol=1e-4 warn=1 maxwarns=10000",
        ".control",
        f"save {probes}",
        transient,
        f"wrdata {data} {probes}",
        ".endc",
    ])


def simulate(env, gain, phase, mos, cycle):
    """One run; returns the node voltages (inside the judged window) and ngspice's output."""
    name = "cycle" if cycle else "tone"
    nodes = sorted({node for _, (_, terminals) in mos.items() for node in terminals} - {"0"})
    fixture = (spice.ROOT / spice.FIXTURE).read_text()
    if not cycle:
        fixture = "\n".join(line for line in fixture.splitlines() if not line.startswith("vtone "))
    body = fixture + "\n" + _body(env["vdd"], gain, phase, f"{name}.txt", nodes, cycle)
    output = spice.run(spice.deck(f"soa {name}", env, body, fixture=False), env["folder"], f"soa_{name}")
    if TRANSIENT_OP.search(output):
        raise SimulationError(f"soa_{name}: the operating point was reached only by the transient fallback")
    time, waves = spice.table(env["folder"] / f"{name}.txt", len(nodes))
    keep = np.asarray(time) >= (0.0 if cycle else TONE_END - TONE_JUDGED)
    return {node: np.asarray(wave)[keep] for node, wave in zip(nodes, waves)}, output


def measure(env, gain, phase):
    texts = [Path(env["netlist"]).read_text()] + [(spice.ROOT / level).read_text() for level in spice.LEVELS]
    found = devices(subcircuits(texts))
    mos = {device: entry for device, entry in found.items() if entry[0] in LV_MODELS}
    npn = [device for device, entry in found.items() if entry[0].startswith("npn13g2")]
    if not mos or not npn:
        raise SimulationError("the macro netlist holds no lv MOS or no npn13G2: nothing to judge")
    worst, reports = (0.0, None, None), {}
    for cycle in (True, False):
        voltages, output = simulate(env, gain, phase, mos, cycle)
        worst = max(worst, worst_pair(voltages, mos), key=lambda entry: entry[0])
        for instance, entry in npn_reports(output).items():
            if entry[0] > reports.get(instance, (0.0, ""))[0]:
                reports[instance] = entry
    print(f"soa: worst lv pair {worst[0]:.3f} V, {worst[1]} {worst[2]}", file=sys.stderr)
    for _, text in sorted(reports.values(), reverse=True):
        print(f"soa: npn13G2 {text}", file=sys.stderr)
    return {
        "lv_pair_max_v": worst[0],
        "lv_margin_mv": 1e3 * (1.32 - worst[0]),
        "npn_reports": len(reports),
        "npn_worst_ratio": max((entry[0] for entry in reports.values()), default=0.0),
        "lv_devices": len(mos),
        "npn_devices": len(npn),
    }


def main():
    return atnull.bench_at_null("soa", measure)


if __name__ == "__main__":
    raise SystemExit(main())
