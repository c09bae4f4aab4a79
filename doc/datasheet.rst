timeslotcanceller datasheet
===========================

timeslotcanceller cancels the transmit leakage at the LNA input of a 28 GHz in-band
full-duplex relay on IHP SG13G2. A transformer coupler samples the PA input at about -6 dB.
A cascode npn13G2 VGA with a steering transistor sets the amplitude, a reflection-type phase
shifter sets the phase, and a degenerated cascode buffer drives the injection transformer,
whose secondary is a parallel tank at lna_in. The null search in
``timeslotcanceller.nullsearch`` sets vgain and vphase. The macro powers down between transmit
slots with en low.

Every figure here is from the schematic (transistor cells with estimated wire loads and the
lumped coil and transformer models of ``spice/passives.spice``), taken from the run named in
each table. Nothing here is from an extracted layout or from the model yet.

Ports
-----

============  ==========================================================
Port          Use
============  ==========================================================
tx_in         PA-input line in, 50 ohm
tx_out        PA-input line out to the PA, 50 ohm
lna_in        LNA-input node, where the macro injects
vgain         gain control, 0 to 1.2 V from a 1 kohm source, gain falls as it rises
vphase        phase control, 0 to 1.2 V from a 1 kohm source
en            enable, active high, CMOS level on vdd
vdd, gnd      1.62 to 1.98 V
============  ==========================================================

Operation
---------

With en high the PTAT core runs at about 60 uA and feeds flat replica currents of 175 uA
(VGA) and 198 uA (buffer) and the cascode base vcas. The output mirrors drive their lines
through thick-oxide cascodes, so no thin-oxide device sees more than 1.25 V at the five
corners, enabled, disabled or at an en edge with vdd up (soa bench). The VGA carries 3.5 mA
and the buffer 4.0 mA, 8.5 mA in all at typical. The VGA input load is 200 ohm, so most of
the path gain sits ahead of the phase shifter and the buffer, whose noise then counts less.

Both input pairs return through an emitter coil (40 pH in the VGA, 70 pH in the buffer)
outside the cells, at the ports emit_dc and emit_return. The coil's lag grows with gm, so it
offsets the phase drift of the transistors over process and temperature: the phase that the
null asks of the phase shifter spreads over 27 degrees of the corners instead of 55.
The injection transformer couples with k = 0.3.

The phase shifter is a lumped coupled-line quadrature coupler with two reflective loads. Each
load is a short series coil, a MIM and a shunt coil that resonates the varactor bank, which
lets each load sweep more than 200 degrees. Three varactor groups per load sit on taps of an
rppd ladder, so they turn on one after another and the phase moves over half a volt or more of
vphase. Each gate is fed from its tap through 2 kohm, which keeps the ladder off the RF node.

The phase shifter covers 186 to 217 degrees over the corners (rtps bench), not a full turn, so
a null exists only while the leakage at lna_in, taken relative to the sample at tx_in, has a
phase within its reach. Every cancellation figure here assumes the leakage phase of the
duplexer model, whose PA output is in phase with the tone at tx_in. A PA or routing that turns
the leakage by more than the phase shifter's margin to the nearer end of its range leaves no
null. For example, with the model's PA source leading the tone by 60 degrees, a search over
both controls finds no null at slow_hot. The project's runs do not yet print that margin in
degrees for each corner.

With en low the bias cell opens its header and takes every bias line and its thin-oxide devices
to gnd. In the VGA and the buffer an en-driven switch turns the input devices off before the
cascode bases fall, and a hold network keeps each cascode node up, so that no npn13G2 holds the
whole supply at an en edge with vdd up, the only case that the soa bench runs, because it never
switches vdd itself. A vdd step of about 1 ns with en tied to vdd puts nearly the whole supply
across the VGA's Q2 and Q3 and the buffer's cascode for about a nanosecond, past the card's
vce_max, because vdd arrives through the rail before the bias lifts vcas and the hold network.
Thick-oxide switches open the vgain divider and both tap ladders, so the control pins draw only
leakage. Supply decoupling (25 pF of MIM, part of it behind 7 ohm to damp the bond wire) sits
at the two RF supply taps.

Pin currents
------------

==============================  ==================  =========================================
Pin                             Enabled (typical)   Powered down (fast, 1.98 V, 85 C)
==============================  ==================  =========================================
vdd                             8.52 mA             0.16 uA
vgain                           up to 28 uA         under 0.1 nA
vphase                          up to 0.21 mA       1 nA at the null, 0.34 uA at 1.2 V
en                              leakage             leakage
==============================  ==================  =========================================

The vphase current is the two tap ladders (11 kohm each) with the gate leakage of the
varactors in power-down. The powered-down figure of the specification counts every pin that
stays driven: 0.50 uA at the fast corner with the controls at 1.2 V (supply bench). The enabled
figure counts the same pins, 8.61 mA at typical with the controls at the null.

The null search runs a 7 by 7 grid over the control box, then 3 by 3 grids that halve their
step until it is under 1 mV, and ends with the zero of a plane fitted to the last grid. The
disabled point, both candidates and vgain = 0 V at the null's vphase run together at the end:
the deeper candidate is the null, and the last point gives the path gain margin. A search
costs about 115 AC points. From the plane fitted to the last grid the search also prints how
far each control alone may stray from the null before the cancellation falls to 30 dB (4.2 to
32 mV in vphase, 4.1 to 47 mV in vgain over the corners), which sets the resolution a
control DAC needs.

Null map
--------

.. image:: img/null_map.png

The coarse grid at typical, as the residual at lna_in over the leakage alone.

Wake-up
-------

.. image:: img/wakeup.png

Gain from tx_in to lna_in per 28 GHz period over the wake-up run, relative to the gain of a
run that starts enabled. en rises at 2 ns, falls at 122 ns and rises again at 162 ns.

Results
-------

The table of results is in the README, from the same run. Both plots were made by
``doc/plots.py`` from the run folder of that run.
