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
coil and transformer models), taken from `signoff run signoff/timeslotcanceller.toml` as run
by `make check` in CI. Nothing is from an extracted layout or from the model yet. "Worst" is
the worst corner or mismatch sample of the run.

| Figure | Specification | Worst | Where | Range over corners |
|---|---|---|---|---|
| Cancellation at 28 GHz after the null search, typical | at least 30 dB | 95.1 dB | typical | |
| Cancellation, every corner | at least 20 dB | 92.4 dB | slow | 92.4 to 103.1 dB |
| Cancellation, 10 mismatch samples | at least 20 dB | 93.5 dB | sample 10 | 93.5 to 100.8 dB |
| Input P1dB at the null | at least -12 dBm | -11.3 dBm | slow | |
| Added noise at lna_in, referred to the antenna | at most 290 K | 279 K | fast | 194 to 279 K |
| Wake-up to within 10 % of the enabled gain | at most 100 ns | 31.5 ns | slow | 21.1 to 31.5 ns |
| Supply current, enabled | at most 10 mA | 8.34 mA | typical | |
| Supply current, powered down (vgain 0 V, null, 1.2 V) | at most 2 uA | 0.16 uA | fast | |
| PTAT core current after start-up | at least 5 uA | 13.5 uA | slow | 13.5 to 28.2 uA |
| Port mu, 1 to 100 GHz, null and box corners | at least 1 | 1.003 | slow | |
| RMS on inner nets 60 to 100 ns after enable | at most 100 uV | 4.4 uV | slow | 1.9 to 4.4 uV |
| Model agreement, band cancellation | at most 10 %, at least 15 dB | not built | | |

The port mu sits just above 1 at 100 GHz, where lna_in sees the nearly lossless tank MIM.
Block rows of the project's own (RTPS range 201 to 220 degrees, loss at most 5.2 dB, VGA range
at least 25 dB, bias currents flat within 0.8 %) are in `build/signoff/timeslotcanceller/spec/table.md`
after a run, and the open items are in `signoff/pending`.

## Use

Two commands set up and check the design (after the tools below are installed):

    make null      # the main job: null search at the typical corner
    make check     # the tests, then signoff on each configuration in signoff/

`make check` is the test command that CI runs; on 8 cores `.ci/run` took 25 minutes on a clean
clone, 24.5 of them in signoff. `make corners` runs the search, wake-up and noise
at all five corners without the full sign-off, and `make sweeps` runs the longer records
(30 mismatch samples, compression and stability at every corner).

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
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review and design notes |
