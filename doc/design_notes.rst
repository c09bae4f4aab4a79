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

vcas ringing after enable
   The inner-stability bench showed 3 mV left on the VGA cascode node 60 to 100 ns after the
   enable edge. The vcas regulator (a PMOS pass device with an error amplifier) could only
   source, and the current that the VGA returns to vcas left the pass device near cut-off, so
   the loop rang with a 40 ns period. vcas now comes from an open-loop shunt: a PTAT PMOS
   source and an npn13G2 shunt at Vbe plus a 20 uA level shift across 27 kohm. It settles
   monotonically within 100 uV in 33 to 44 ns, and the residual on the inner nets is a few
   microvolts. The cell now draws 633 uA at typical instead of 526 uA.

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

Avalanche in a PTAT branch
   A PTAT branch for the buffer with its collector at vdd drew avalanche base current at the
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
   550 pH series coils gave 134 to 152 degrees.

Branch-line loss against load phase
   The branch-line hybrid loses 1.4 dB in its round trip with a shorted load and 4.5 to 4.9 dB
   with an open one, so loads that sweep further break the loss budget near 190 degrees. The
   hybrid is now a coupled-line coupler (0.3 to 2.6 dB), and each load gained a shunt coil for
   a parallel resonance, a 52 pH series coil and a series MIM that turn the lossiest load state
   onto the coupler's lowest loss. The RTPS sweeps 231 to 241 degrees with at most 5.1 dB of
   loss and 1.97 dB of variation. With 92 pH shunt coils the variation was 2.15 dB, so they are
   95.5 pH.

Steep tuning
   With one varactor group per load all of the phase moved within 0.15 to 0.35 V of vphase,
   and the search grid missed the null at slow. The loads now have three groups each, fed from
   taps of one rppd ladder, and the slope is at most 0.51 degrees per mV. A ladder only scales
   vphase, so the tuning span is 0.49 V at fast and 0.70 V at slow. A diode-connected MOS at the
   bottom of the ladder would add a fixed offset instead and track the threshold over corners;
   it was not tried.

Optimistic varactor Q
   The sign-off simulates the kit's default MOS card, which has no gate or channel resistance,
   so the varactor bank looks like Q = 35. The kit's RF card gives Q near 1 on this layout
   (its multi-finger scaling is a known fault of the card), and a channel-resistance estimate
   gives about 5 at L = 0.7 um, where the RTPS loss would reach 8.5 dB. This stays open until a
   measured or extracted varactor Q is available.

Macro
-----

VGA overdriven by the coupler
   The first VGA had a high input impedance, so the coupler secondary drove its base with
   56 mV at a -22 dBm tone instead of the planned 12.6 mV. The macro was 3.6 dB compressed at
   -12 dBm on the slow corner. The VGA was given an input load and lower RF degeneration, and
   the buffer more gain.

Path gain short at slow_hot
   With the input load at 48 ohm and the injection coupling at k = 0.25 the largest path gain
   was only 2.5 dB above the leakage at typical and below it at slow_hot, where the VGA, the
   RTPS and the buffer each lose 1 to 2 dB. Raising k to 0.45 restored the gain but gave
   532 K of added noise at slow_hot, because every source after the VGA then reaches lna_in
   with more gain while the null moves to a smaller share of the VGA current. The measured
   steps, all at slow_hot with the null found by the search:

   ============  =====  ===========  ==============
   VGA input R   k      added noise  vgain at null
   ============  =====  ===========  ==============
   48 ohm        0.45   532 K        0.48 V
   100 ohm       0.30   283 K        0.36 V
   150 ohm       0.30   276 K        0.44 V
   200 ohm       0.30   273 K        0.47 V
   150 ohm       0.25   214 K        0.23 V
   200 ohm       0.27   235 K        0.38 V
   ============  =====  ===========  ==============

   The last row was taken at first: a light VGA input load puts more of the gain ahead of the
   noisy stages, and k = 0.27 kept about 2 dB of gain above the leakage at slow_hot.

Noise at the fast corner
   After the RTPS was rebuilt for range, the first full run gave 446 K at fast and
   385 K at typical, with the varactor banks now a large share. The fast corner has the most
   path gain, so its null sits at the smallest share of the VGA current and every later source
   counts most there. Lowering the injection coupling moves the nulls up the VGA range:

   =====  ===============  ===============================
   k      added at fast    slow_hot
   =====  ===============  ===============================
   0.27   442 K            290 K
   0.22   322 K            227 K, null at vgain 0.35 V
   0.20   279 K            200 K, null at vgain 0.17 V
   0.18   238 K            no null: vgain stops at 0 V, 22.8 dB
   =====  ===============  ===============================

   k = 0.20 was taken. The gain of the VGA and the buffer rests partly on gm, so the path gain
   still spreads by about 5 dB between fast and slow_hot, and that spread is what leaves so
   little room between noise at fast and gain at slow_hot.

Null outside the phase range
   The first assembly put the antiphase point of the duplexer leakage about 30 degrees outside
   the RTPS range at typical, and the fast corners found no null at all. A lumped 50 ohm
   quarter-wave section between the RTPS and the buffer first moved it into the range. Once the
   RTPS swept 240 degrees the section was removed and the injection secondary reversed, which
   leaves 59 degrees of margin at fast_cold and 106 degrees at slow_hot.
