"""Noise added at lna_in, referred to the antenna source, from two .noise runs."""

import re

from . import atnull, spice
from .spice import SimulationError


BOLTZMANN = 1.380649e-23


def added_kelvin(inoise_with, inoise_without, resistance=50.0):
    """Added noise temperature from input-referred noise densities in V/sqrt(Hz).

    Both densities are referred to the same antenna source of the given resistance.
    """
    for value in (inoise_with, inoise_without, resistance):
        if not isinstance(value, (int, float)) or value != value or value in (float("inf"), float("-inf")):
            raise SimulationError(f"noise input is not a finite number: {value!r}")
    if inoise_with <= 0 or inoise_without <= 0 or resistance <= 0:
        raise SimulationError("noise densities and the source resistance must be positive")
    return (inoise_with ** 2 - inoise_without ** 2) / (4 * BOLTZMANN * resistance)


def shares(contributions, total):
    """Each block's share of the total, in percent."""
    if total <= 0:
        raise SimulationError("total noise must be positive")
    return {name: 100.0 * value / total for name, value in contributions.items()}


GROUPS = {
    "bias": "xdut.xbias", "vga": "xdut.xvga", "rtps": "xdut.xrtps", "buffer": "xdut.xbuffer",
    "coupler": "xdut.xcoupler", "injection": "xdut.xinjection", "coils": ("xdut.xmatch", "xdut.xload"),
    "tone_source": "rtone",
}


def _body(vdd, gain, phase):
    return "\n".join([
        spice.setup(gain, phase),
        f"ven en_src 0 dc {vdd}",
        ".control",
        "option method=gear",
        "noise v(lna_in) vantenna lin 1 28e9 28e9 1",
        "setplot noise1",
        "print all",
        ".endc",
    ])


def spectra(output):
    """Every 'name = value' of the noise plot, as a dict of floats."""
    found = {}
    for name, value in re.findall(r"^(inoise_spectrum|onoise_\S+)\s*=\s*(\S+)", output, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError as error:
            raise SimulationError(f"garbled noise value {name} = {value}") from error
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in found:
            raise SimulationError(f"{name} missing from the noise output")
    return found


def by_block(found):
    """Output noise power of each group of devices, from the per-device totals."""
    devices = {name[len("onoise_"):] for name in found if name.startswith("onoise_") and name != "onoise_spectrum"}
    parts = {device for device in devices if "_" in device and device.rsplit("_", 1)[0] in devices}
    totals = devices - parts
    power = {group: 0.0 for group in GROUPS}
    power["duplexer"] = 0.0
    for device in totals:
        path = device.split(".", 1)[-1]
        group = next((group for group, prefix in GROUPS.items() if path.startswith(prefix)), "duplexer")
        power[group] += found["onoise_" + device] ** 2
    return power


def measure(env, gain, phase):
    fixture = (spice.ROOT / spice.FIXTURE).read_text()
    without = "\n".join(line for line in fixture.splitlines() if not line.startswith("xdut "))
    body = _body(env["vdd"], gain, phase)
    output_with = spice.run(spice.deck("noise with the macro", env, body), env["folder"], "noise_with")
    text = spice.deck("noise without the macro", env, without + "\n" + body, fixture=False)
    output_without = spice.run(text, env["folder"], "noise_without")
    with_macro, without_macro = spectra(output_with), spectra(output_without)
    added = added_kelvin(with_macro["inoise_spectrum"], without_macro["inoise_spectrum"])
    power = by_block(with_macro)
    total = with_macro["onoise_spectrum"] ** 2
    kelvin = with_macro["inoise_spectrum"] ** 2 / (4 * BOLTZMANN * 50)
    figures = {"added_k": added}
    for group, value in power.items():
        figures[f"{group}_k"] = kelvin * value / total
    figures.update({f"{group}_share_pct": value for group, value in shares(power, sum(power.values())).items()})
    return figures


def main():
    return atnull.bench_at_null("noise", measure)


if __name__ == "__main__":
    raise SystemExit(main())
