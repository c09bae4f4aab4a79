"""Edwards-Sinsky mu of the two-port tx_in to lna_in."""

import numpy as np
import skrf

from . import atnull, inner, spice
from .spice import SimulationError


def network(frequency, s11, s12, s21, s22):
    """A scikit-rf network from the four S-parameter lists."""
    frequency = np.asarray(frequency, dtype=float)
    matrix = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    matrix = np.asarray(matrix, dtype=complex)
    if frequency.ndim != 1 or matrix.shape != (frequency.size, 2, 2):
        raise SimulationError("S-parameters do not match the frequency list")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(matrix))):
        raise SimulationError("S-parameters hold a non-finite value")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=matrix, z0=50)


def mu(net):
    """Edwards-Sinsky mu seen from port 1: unconditionally stable where it exceeds 1."""
    s = net.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


CORNERS_OF_BOX = [(0.0, 0.0), (0.0, 1.2), (1.2, 0.0), (1.2, 1.2)]
INNER_NODES = {
    "vga_cascode": "v(xdut.xvga.casc)",
    "vga_out": "v(xdut.vga_out)",
    "buffer_in": "v(xdut.buffer_in)",
    "buffer_collector": "v(xdut.buffer_out)",
    "ptat_core": "v(xdut.xbias.vbe)",
    "lna_in": "v(lna_in)",
}
# RF loops: enabled from the start and kicked at once, judged 10 to 30 ns after the kick.
# The kick leaves about 300 uV on vga_out and the buffer collector, so a decaying mode must fall
# by 3x within 10 ns. A mode that grows from the first half of the window to the second is
# carried on at that growth to 70 ns after the kick, as far as the longer run reached.
KICK, WINDOW, PROJECT = 0.5e-9, (10.5e-9, 30.5e-9), 70.5e-9

# Trapezoidal at a 2 ps cap. Trapezoidal integration keeps the amplitude of a mode that it
# samples five times a period (100 GHz), while a 0.1 ns cap damps a 40 GHz growing mode until
# it looks settled.
TRANSIENT_OPTIONS = ".options method=trap reltol=1e-4"
TRANSIENT = f"tran 2p {WINDOW[1]:.4g} 0 2p"

# Bias loops: an enable edge at the null, judged 60 to 100 ns after it. Their rings are
# tens of nanoseconds long, so a 10 ps cap resolves them.
EN_EDGE, EDGE_WINDOW = 2e-9, (62e-9, 102e-9)
EDGE_TRANSIENT = f"tran 10p {EDGE_WINDOW[1]:.4g} 0 10p"


def _ports_body(vdd, points, data):
    lines = [
        spice.rail(vdd),
        "vport1 tx_in 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 lna_in 0 dc 0 ac 1 portnum 2 z0 50",
        "rpa_input tx_out 0 50",
        "vgain vgain_src 0 0.6",
        "rgain vgain_src vgain 1k",
        "vphase vphase_src 0 0.6",
        "rphase vphase_src vphase 1k",
        f"ven en_src 0 {vdd}",
        "ren en_src en 100",
        "xdut tx_in tx_out lna_in vgain vphase en vdd 0 timeslotcanceller",
        ".control",
        "option method=gear reltol=1e-4",
    ]
    for index, (gain, phase) in enumerate(points):
        lines += [
            f"alter vgain dc = {gain:.7f}",
            f"alter vphase dc = {phase:.7f}",
            "sp dec 20 1e9 100e9",
            "let r11 = real(s_1_1)", "let i11 = imag(s_1_1)", "let r12 = real(s_1_2)", "let i12 = imag(s_1_2)",
            "let r21 = real(s_2_1)", "let i21 = imag(s_2_1)", "let r22 = real(s_2_2)", "let i22 = imag(s_2_2)",
            f"wrdata {data}{index}.txt r11 i11 r12 i12 r21 i21 r22 i22",
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def port_mu(env, points):
    data = "ports_"
    text = spice.deck("port stability", env, _ports_body(env["vdd"], points, data), fixture=False)
    spice.run(text, env["folder"], "ports")
    networks = []
    for index in range(len(points)):
        frequency, waves = spice.table(env["folder"] / f"{data}{index}.txt", 8)
        s11, s12, s21, s22 = (np.asarray(waves[2 * k]) + 1j * np.asarray(waves[2 * k + 1]) for k in range(4))
        networks.append(network(frequency, s11, s12, s21, s22))
    return least_mu(networks)


def least_mu(networks):
    """The smallest mu over every network and frequency."""
    if not networks:
        raise SimulationError("no S-parameters to judge")
    return min(float(np.min(mu(net))) for net in networks)


def _inner_body(vdd, gain, phase, data, edge):
    probes = " ".join(INNER_NODES.values())
    if edge:
        supply, enable, transient = "{vdd}", f"pwl(0 0 {EN_EDGE} 0 {EN_EDGE + 1e-10} {vdd})", EDGE_TRANSIENT
        kicks = []
    else:
        supply = f"pwl(0 {vdd} {KICK} {vdd} {KICK + 1e-11} {vdd + 0.01} {KICK + 2e-11} {vdd})"
        enable, transient = f"dc {vdd}", TRANSIENT
        kicks = [f"ikick_lna 0 lna_in pulse(0 100u {KICK} 5p 5p 10p)",
                 f"ikick_tx 0 tx_in pulse(0 100u {KICK} 5p 5p 10p)"]
    return "\n".join([
        spice.setup(gain, phase, supply=supply),
        f"ven en_src 0 {enable}",
        *kicks,
        TRANSIENT_OPTIONS,
        ".control",
        f"save {probes}",
        transient,
        f"wrdata {data} {probes}",
        ".endc",
    ])


def inner_rms(env, points):
    """Largest detrended RMS over the inner nets, in volts.

    Every control point is kicked while enabled; the first point also gets an enable edge.
    """
    runs = []
    cases = [(point, False, (*WINDOW, PROJECT)) for point in points]
    cases += [(points[0], True, (*EDGE_WINDOW, EDGE_WINDOW[1]))]
    for index, ((gain, phase), edge, window) in enumerate(cases):
        name = f"inner_{'edge' if edge else index}"
        text = spice.deck(f"inner stability {name}", env, _inner_body(env["vdd"], gain, phase, f"{name}.txt", edge))
        spice.run(text, env["folder"], name, minutes=40)
        runs.append((*spice.table(env["folder"] / f"{name}.txt", len(INNER_NODES)), window))
    return worst_rms(runs)


def worst_rms(runs):
    """Per inner net, the largest projected RMS over runs of (time, waves, (start, stop, until))."""
    worst = {}
    for time, waves, window in runs:
        if len(waves) != len(INNER_NODES):
            raise SimulationError("an inner stability run lacks a net")
        for name, wave in zip(INNER_NODES, waves):
            worst[name] = max(worst.get(name, 0.0), inner.projected_rms(time, wave, *window))
    return worst


def measure(env, gain, phase):
    """Port mu and inner RMS at the null and the four ends of the control box."""
    points = [(gain, phase)] + CORNERS_OF_BOX
    figures = {"mu_min": port_mu(env, points)}
    worst = inner_rms(env, points)
    figures["osc_uv"] = 1e6 * max(worst.values())
    figures.update({f"{name}_uv": 1e6 * value for name, value in worst.items()})
    return figures


def main():
    return atnull.bench_at_null("stability", measure)


if __name__ == "__main__":
    raise SystemExit(main())
