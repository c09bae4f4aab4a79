Design notes
============

Failures met while designing the first cut, each with its cause and the fix taken. Figures
are from the schematic at the corner named.

Bias
----

Header drop
   A 40 um sg13_hv PMOS header dropped 130 mV at typical. It was widened to 300 um (17 mV).

Power-down leakage of the Vbe/R branch
   The lv NMOS of the Vbe/R copy leaked 0.43 uA at the fast corner with en low. An hv NMOS now
   cuts the bottom of R3. An hv PMOS at the top would not turn on at slow, with only about 1 V
   of gate drive.

Start-up stuck off at slow
   While off, the switched supply sagged to 0.97 V, the en edge kicked the gate lines above
   vdd, and a Vbe-based detector read a floating 0.57 V base as a running core. The detector
   now senses core current through a small PMOS, and a weak hv PMOS keeps the switched supply
   at vdd while en is low (about 50 nA at the fast corner).

Slow wake-up
   Wake-up took about 80 ns because the level-shift NMOS gates loaded their node with 1.5 pF.
   They were cut to W = 6 and 8.5 um at L = 1 um. With L = 1 um mirrors the core settled with a
   6 ns time constant at slow, so the mirrors use L = 0.7 um.

vcas regulator ringing
   A resistor level shift put a pole inside the vcas loop, which slewed and rang. It was
   replaced by a capacitor-compensated divider that also lands on 1.30, 1.45 and 1.20 V at
   typical, slow and fast.

Start-up overshoot
   The start-up released late and the core overshot by 40 %. The current-sense PMOS was made
   stronger (0.15/1.75 um) while the start-up branch stays under 0.8 uA once the core runs.

VGA and buffer
--------------

Q1 current low
   The replica lost 20/beta of its current to the base current of Q1, and Q1 ran 8 % low. R4
   in the replica base compensates it.

Range at slow_hot
   With both steering bases pulled down all the time, Q1 had only 0.15 V across it at slow_hot
   and the range fell to 16 dB. Each base is now pulled down only by the excess of its side of
   the control pair, and M17 returns the pulled current to vcas.

Power-down current of the control interface
   lv NMOS leak about 10 nA per um of width at ff and 85 C, and a PMOS mirror copied that into
   the supply (0.57 uA). M15, gated by the bias line, cuts the path.

Avalanche in a PTAT helper
   A PTAT helper for the buffer with its collector at vdd drew avalanche base current at the
   fast corner (Vcb near 1.1 V) and pulled Q1 down to 2.35 mA. It was removed.

RTPS
----

Loss variation at the fast corners
   With the hybrid node caps at exactly 274 fF less the coil ends, the loss varied by 2.4 to
   2.7 dB at fast and fast_cold. The low capacitance corner detunes the hybrid, and with Q = 15
   arms its round-trip loss rises steeply as the loads turn capacitive. The node caps were
   raised by 5 % (13.6 um square).

Phase range with large varactor banks
   16 fingers per load at L = 0.39 um gave only 107 degrees, because the coil ends and the wire
   loads compress the varactor's capacitance ratio. Eight fingers per load at L = 0.5 um with
   550 pH series coils give 134 to 152 degrees.

Macro
-----

Null outside the phase range
   The first assembly put the antiphase point of the duplexer leakage about 30 degrees outside
   the RTPS range. A lumped 50 ohm quarter-wave section between the RTPS and the buffer moves
   it to the middle of the range.
