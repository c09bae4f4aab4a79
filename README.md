# timeslotcanceller

timeslotcanceller is a 28 GHz transmit-leakage canceller for the receive side of an in-band
full-duplex relay, on IHP SG13G2. A transformer coupler takes a sample of the PA input, a
current-steering npn13G2 VGA sets its amplitude, a reflection-type phase shifter (RTPS) sets its
phase, and an injection buffer returns it to the LNA input through a weakly coupled transformer,
in antiphase with the duplexer leakage. The macro is powered down between transmit slots by a
single enable. A Python search sets the two control voltages for the deepest null.

```
 tx_in ──[coupler]──────────────────────────────── tx_out (to the PA)
             │ -6 dB
           [VGA] ── vgain              [PTAT bias, start-up, enable] ── en
             │                            │ ivga, ibuf, vcas
           [RTPS: quadrature coupler + varactor loads] ── vphase
             │
           [injection buffer] ──[injection transformer]── lna_in
```

## Results

Every figure below is from the schematic (transistor cells with estimated wire loads, lumped
coil and transformer models, vdd fed through a 1 nH, 0.5 ohm rail), taken from
`signoff run signoff/timeslotcanceller.toml` in the `.ci/run` of a clean clone described
under Use. Nothing is from an extracted layout or from the model yet. "Worst" is the worst
corner or mismatch sample of the run, and the margin is to the specification's limit.

| Figure | Specification | Worst | Margin | Where | Range over corners |
|---|---|---|---|---|---|
| Cancellation at 28 GHz after the null search, typical | at least 30 dB | 108.5 dB | 78.5 dB | typical | |
| Cancellation, every corner | at least 20 dB | 99.7 dB | 79.7 dB | fast_cold | 99.7 to 120.7 dB |
| Cancellation, 10 mismatch samples | at least 20 dB | 103.3 dB | 83.3 dB | sample 9 | 103.3 to 116.4 dB |
| Input P1dB at the null | at least -12 dBm | -9.3 dBm | 2.7 dB | slow | |
| Added noise at lna_in, referred to the antenna | at most 290 K | 277 K | 13 K | fast | 158 to 277 K |
| Wake-up to within 10 % of the enabled gain | at most 100 ns | 42.1 ns | 57.9 ns | slow | 28.6 to 42.1 ns |
| Supply current, enabled (vdd, en and control pins) | at most 10 mA | 8.61 mA | 1.39 mA | typical | |
| Powered down, vdd and control pins at 0 V, null, 1.2 V | at most 2 uA | 0.50 uA | 1.50 uA | fast | |
| PTAT core current after start-up | at least 5 uA | 43.9 uA | 38.9 uA | slow | 43.9 to 85.0 uA |
| Port mu, 1 to 100 GHz, null and box corners | at least 1 | 1.004 | 0.004 | slow | |
| RMS on inner nets after a kick and an enable edge | at most 100 uV | 4.6 uV | 95.4 uV | slow | 2.3 to 4.6 uV |
| Largest lv MOS terminal pair, en cycled with vdd up | at most 1.32 V | 1.24 V | 0.08 V | slow | 1.00 to 1.24 V |
| npn13G2 instances past a card limit, en cycled with vdd up | none | 0 | | every corner | |
| Model agreement, band cancellation | at most 10 %, at least 15 dB | not built | | | |

The path gain at vgain = 0 V stands 0.78 dB above the leakage at slow_hot and 2.8 to 5.7 dB
elsewhere, short of the 3 dB aim at slow_hot and fast, and the 30 dB control tolerance is 4.2 to
32 mV in vphase. Emitter coils on the VGA and buffer input pairs hold the phase that the null
asks of the RTPS within 27 degrees over the corners. The port mu sits just above 1 at 100 GHz,
where lna_in sees the nearly lossless tank MIM. The RTPS loads are still on the kit's default MOS
card, whose varactor Q is optimistic; four load designs on the RF card are recorded in the
design notes. Block rows of the project's own (RTPS range 186 to 217 degrees, loss at most
5.2 dB, VGA range at least 25.0 dB, vcas settled within 43 ns, bias currents flat within 3.5 %,
buffer match -11.4 dB or better) are in `build/signoff/timeslotcanceller/spec/table.md` after a
run, the crossed corners in `signoff/crossings.toml`, and the open items in `signoff/pending`.

The two device-rating rows come from the soa bench, which cycles en with vdd held up and never
switches vdd itself, so they hold for en edges with vdd up only. A vdd step of about 1 ns with
en tied to vdd puts nearly the whole supply across the VGA's Q2 and Q3 and the buffer's
cascode for about a nanosecond, past the card's vce_max.

Every cancellation figure assumes the leakage phase of the locked duplexer model, whose PA
output is in phase with the tone at tx_in. The RTPS range above is not a full turn, so a PA or
routing that turns the leakage by more than the RTPS's margin to the nearer end of its range
leaves no null. With the model's PA source leading the tone by 60 degrees, a search over both
controls finds no null at slow_hot. The project's runs do not yet print that margin in degrees
for each corner.

The macro decks go straight to gmin stepping (ngspice's `noopiter`), because the plain Newton
start never converges on this circuit. At slow, one point of the VGA block bench's vgain sweep
reaches its operating point only through ngspice's transient fallback, which signoff notes;
the macro benches converge on their own.

## Use

Two commands set up and check the design (after the tools below are installed):

    make null      # the main job: null search at the typical corner
    make check     # the tests, then signoff on each configuration in signoff/

`make check` is the test command that CI runs. On 8 cores the last `.ci/run` on a clean clone
with an empty HOME took 17.9 minutes (17.2 of them in `make check`) and 106 CPU-minutes in all,
which a 2-core machine finishes in about 55 minutes. The macro benches that need the null share
one search per corner (`build/nullcache`).
`make corners` runs the search, wake-up and noise at all five corners without the full
sign-off, `make sweeps` runs compression, stability and the safe-operating-area bench at every
corner, and `make mismatch` runs the null search on 100 mismatch samples at typical and 30 at
slow_hot (results in `doc/design_notes.rst`).

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
scipy, scikit-rf and pytest, and `signoff`, the project's sign-off command. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`, which CI prints. The datasheet plots are redrawn from a run folder by
`python3 doc/plots.py build/signoff/timeslotcanceller/spec`, which also needs matplotlib.

## Ports

| Port | Use |
|---|---|
| tx_in, tx_out | PA-input line through the coupler primary, 50 ohm |
| lna_in | LNA-input node, where the macro injects |
| vgain, vphase | control voltages, 0 to 1.2 V, from a 1 kohm source |
| en | enable, active high, CMOS level on vdd |
| vdd, gnd | 1.62 to 1.98 V |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bias, vga, rtps_loads, inj_buffer |
| `spice/` | levels above the cells: rtps, timeslotcanceller, lumped coils and transformers |
| `benches/` | ngspice decks, the fixture of the macro in its duplexer, the locked duplexer model |
| `timeslotcanceller/` | null search and measurement code, one module per measurement |
| `signoff/` | sign-off configurations (the macro, the crossed corners), locked limits, pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review and design notes |
