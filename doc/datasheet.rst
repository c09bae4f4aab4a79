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

With en high the PTAT core runs at about 20 uA and feeds flat replica currents of 175 uA
(VGA) and 200 uA (buffer) and the cascode base vcas (1.40 V at typical). The VGA carries
3.5 mA and the buffer 4.0 mA. The VGA input load is 200 ohm, so most of the path gain sits
ahead of the phase shifter and the buffer, whose noise then counts less.

The phase shifter is a lumped coupled-line quadrature coupler with two reflective loads. Each
load is a short series coil, a MIM and a shunt coil that resonates the varactor bank, which
lets each load sweep more than 200 degrees. Three varactor groups per load sit on taps of an
rppd ladder, so they turn on one after another and the phase moves over half a volt or more of
vphase.

The null search runs a 9 by 9 grid over the control box, then 5 by 5 grids that halve their
step until it is under 1 mV, and ends with the zero of a plane fitted to the last grid. The
disabled point and both candidates run together at the end, and the deeper candidate is the
null. A search costs 276 AC points.

Null map
--------

.. image:: img/null_map.png

The coarse grid at typical, as the residual at lna_in over the leakage alone.

Wake-up
-------

.. image:: img/wakeup.png

Gain from tx_in to lna_in per 28 GHz period over the wake-up run, relative to the gain of a
run that starts enabled. en rises at 10 ns, falls at 160 ns and rises again at 260 ns.

Results
-------

The table of results is in the README, from the same run. Both plots were made by
``doc/plots.py`` from the run folder of that run.
