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
           [RTPS: hybrid + varactor loads] ── vphase
             │
           [phase trim] ── [injection buffer] ──[injection transformer]── lna_in
```

## Results

RESULTS_TABLE

## Use

Two commands set up and check the design (after the tools below are installed):

    make null      # the main job: null search at the typical corner
    make check     # the tests, then signoff on each configuration in signoff/

`make check` is the test command that CI runs. `make corners` runs the search, wake-up and noise
at all five corners without the full sign-off, and `make sweeps` runs the longer records
(30 mismatch samples, compression and stability at every corner).

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
scipy, scikit-rf and pytest, and `signoff`, the project's sign-off command. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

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
