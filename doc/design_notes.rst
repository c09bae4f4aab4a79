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

Repairs after the first cut
---------------------------

Failures met while repairing the first cut. Figures are from the schematic; each names the
bench and corner that gave it.

RTPS loads on the RF card
   On the kit's RF MOS card (rfmode=1) the first-cut loads, L = 0.7 um fingers, give 39 degrees
   at 10 dB because the NQS channel and the gate resistance leave a Q below 3. Single-finger
   instances at L = 0.15 um keep a Q of 9 to 18 (one finger, 28 GHz, gate driven, typical)
   but only a capacitance ratio near 2. Four load designs were built and run on the rtps
   bench at all five corners:

   ============================================  ==============  ============  =========
   Loads                                         Range           Worst loss    Instances
   ============================================  ==============  ============  =========
   first cut, RF card                            39 deg          10 dB         6
   W 1u fingers, sources and drains driven       74 to 91 deg    5.5 to 5.9 dB 224
   W 4u fingers, shared gate, 51 deg section     64 to 82 deg    5.5 to 5.9 dB 48
   W 2u fingers, sources driven, 10 kohm feeds   60 to 63 deg    4.7 to 5.8 dB 48
   ============================================  ==============  ============  =========

   The RTPS rows need 120 degrees and the null needs its phase inside the range at every
   corner: with the last design the needed phase sits 4.5 to 35 degrees inside the ends. A
   bound from a lossless network and an ideal coupler is about 130 degrees at 4 dB and 155 at
   5 dB; two cascaded stages give 148 to 182 degrees at 11 to 11.7 dB. The Q = 15 coils cost
   about 2.3 dB of the loss. The simulation cost matters as much: one operating point and AC
   point of the macro took 0.2 s with the default card, 3.4 s with 224 NQS instances and
   0.45 to 0.68 s with 48, and every transient scales the same way, which the CI budget
   cannot carry at five corners. The loads stay on the default card, listed as open.

   The fourth design puts three groups of eight 2 um fingers on each load, each group with its
   own MIM and a 10 kohm gate feed, because 2 kohm feeds cost 1.2 dB against the small finger
   capacitance. A 54 degree lowpass section at the RTPS output places the range. Its span of
   vphase is 0.73 to 0.81 V. With lossless coils the same fingers would reach only 89 to 132
   degrees, so the fingers, not the coils, set the range. The phase that the null asks of the
   RTPS (its S21 at the null's vphase) is -98 degrees at typical, -93 at slow, -106 at fast,
   -67 at slow_hot and -122 at fast_cold, a spread of 55 degrees, while the ends of the range
   move 16 degrees the other way between slow_hot and fast_cold. The needed phase then lies
   7 degrees past the range at slow_hot, where the search found 20.2 dB with vphase at its
   end, and 1 degree past it at fast_cold (46.8 dB). A macro AC point took 1.1 to 1.6 s
   against 0.31 s on the default card on a shared machine. A one-stage RF-card RTPS therefore
   needs the rest of the path to spread its phase much less over the corners.

   Driving the gates from the tap ladder cannot spread the phase over 0.8 V, because the taps
   never rise above vtune and nothing moves below the finger threshold. Holding the gates at a
   threshold-tracking bias from en (a diode-connected lv NMOS behind 5 to 10 kohm) and driving
   sources and drains from the ladder starts the phase near vtune = 0 and gave a span of 0.81
   to 0.88 V.

Threshold-tracking gate bias on the default-card loads
   The same scheme was built on the default-card loads. The gates sit on a diode drop from en
   (21 fingers of 2.8u/0.7u behind 21.4 kohm, 65 uA at typical), and the sources and drains
   follow three ladder taps at 0.55, 0.28 and 0.13 of vphase, each held at RF ground by a MIM.
   On the rtps bench the phase spread over 0.85 to 0.92 V of vphase at the five corners and
   0.86 to 0.93 V at the crossings, with a range of 137 to 171 degrees, a worst loss of
   5.06 dB and a largest slope of 0.24 degrees/mV. On the way, 2 kohm gate feeds into the
   bypassed bias line cost 1 dB of loss (5 kohm kept the load Q at 46), one bias for all three
   groups left the span at 0.70 to 0.76 V because the drive follows en less Vth, and tap
   bypass MIMs of 6.6 times the group capacitance pushed the wake-up to 63 ns at slow_hot.

   In the macro the design lost operating points. With twice the final bias current the null
   search at slow failed points with a transient fallback in the bias cell; at the final
   current it failed points at slow in several mismatch samples. With every deck going
   straight to gmin stepping, the sparse solver still failed points at slow, and KLU, which
   solved those, failed others at fast, slow_hot and one typical sample ("Transient op failed,
   timestep too small"). The loads with the gates on the ladder taps converge at every corner
   and sample, so they were kept, and the span stays listed as open in ``signoff/pending``.
   The load on en seems to upset the solution: a point at slow that failed on its own in a
   fresh run converged at once when the same bias resistor was fed from a separate source at
   the en level instead of the en pin. A version that fed the bias from vdd through a
   two-stage thick-oxide buffer of en (10u/0.45u output PMOS, a vdd port on the loads) kept
   the span at 0.84 to 0.92 V on the rtps bench and passed the crossed corners, the typical
   corner and its ten mismatch samples, fast, slow_hot and fast_cold in the null search. At
   slow the coarse grid failed dynamic gmin and source stepping at vgain = 1.0 V and vphase =
   0 V, and ngspice's transient fallback there ran past the bench's ten minutes, so it was
   not landed either.

Control pins in power-down
   The first switch at the foot of each tap ladder (hv NMOS 10u/0.45u) still let vtune draw
   336 nA at the fast corner with vtune at 1.2 V. The current is gate leakage of the
   varactors, whose gates float up to vtune once the ladder is open, so a smaller switch
   (2u/1u, R3 shortened by its on-resistance) does not change it. It is counted in idd_off;
   at the null it is 2 nA.

Bias cell in power-down
   The first cut pulled the gate lines to vdd and the outputs to gnd, so 1.98 V sat across
   thin oxide (2.18 V on MSM at fast in a power cycle). The cell now opens its header and
   clamps vddsw, every gate line, every output and the core bases to gnd, with
   break-before-make switching, a delayed header and a thick-oxide start-up. On the enable
   edge vddsw rose in 1 ns while the weak branches lagged, so coupling caps and a fixed kick
   pulse hold them within 1.25 V; on the disable edge the clamps first engaged while the
   header still held vddsw up, so the header now opens first. The core mirror drains into vbe
   through a resistor and a separate leg makes the shift for MNB, which brings the mirror
   ratio to 0.996 to 1.027 at every corner (0.83 at slow before).

Slow vcas after the rework
   Starting from gnd, vcas settled within 100 uV in 62.5 ns at slow and 64.1 ns at slow_hot
   against the 50 ns row, with a 5.8 ns time constant on the ptat line (a 15 uA device
   driving about 0.4 pF). Three times the core current at the same density, a stronger
   start-up pull-down, three times the nbias current and half the level-shift resistance at
   twice the current give 29 to 41 ns. The cell draws 0.83 mA at typical instead of 0.65.

Thin-oxide mirror drains at the enable edge
   The output mirrors drained straight into the VGA and buffer replica bases, which charge
   for several nanoseconds after vddsw is up, so MVP held 1.66 V from drain to source at fast
   and 1.49 V at slow in a power cycle (soa). MRP and MRC into nbias and MNB into ctat were
   held near 1.23 V only by the kick pulse on ctat. The output mirrors, MRP and MRC now drive
   thick-oxide cascodes. The output cascodes' gate follows vddsw less a replica of their Vsg
   and the drop across RKT, so the mirrors keep 0.36 to 0.70 V in the macro and the cascodes
   still have 0.22 V at slow with the replica bases near 1 V. The cascode behind MRP and MRC
   has its own divider at 0.12 of vddsw, because its gate settles within a nanosecond there,
   while under the output cascodes' 190 um of gate it took 15 ns and dragged nbias and vcas
   with it. A
   thick-oxide NMOS with its gate on vddsw keeps MNB's drain below vddsw less a threshold,
   which replaces RCT. The lower drain voltage costs about 4 % of output current, so the
   output mirrors, MRP and MRC are 3.1 % wider. The outputs now run at 0.94 to 0.97 of the
   width ratio to the core branches (0.98 to 1.00 before) and ivga is 149.5 to 197.3 uA
   over the five corners (154.3 to 196.8 uA before). MNK's drop at slow leaves MNB deeper in
   triode, which lowers the Vbe/R current there by 3 % and widens bias_flat at slow to
   3.5 %. The largest lv pair in the macro's power cycle is now MNB's drain at 1.14 V at fast
   and MNA's drain at 1.07 V at typical (soa), and 1.27 V at slow and cold with 1.98 V.

vcas overshoot with worst-case passives
   At fast transistors with worst-case passives vcas overshot by 6.18 % after en rose. The
   cause was the kick pulse that held ctat down while vddsw ramped. With high-side resistors
   and MIMs its RC tail grew longer, and a fast hv NMOS kept pulling a few microamps out of
   ctat until 15 ns after the edge. MRC mirrored that into nbias, which ran 9 % high, and the
   level shift lifted vcas with it. With the cascodes and MNK in place the pulse had no
   device left to protect, so it was removed with its capacitor and resistor. vcas now
   overshoots by 0.05 % or less at the five corners and the four crossings, and settles
   within 100 uV in 29.5 to 42.9 ns (33.7 ns at the crossing that failed). The worst corner,
   slow_hot, moved from 41.6 to 42.9 ns, because the pulse had also sped up the ctat line
   there.

Start-up bench from rest
   A supply ramp from rest started the core by leakage alone once the gate lines started at
   gnd, so the planted fault was no longer caught. The bench now also ramps the cell alone
   over 10 us, where the slow corner catches it. Its slow-ramp run stopped with timestep too
   small at the core's wake edge until its step was limited to 10 ns. With the emitter coils in
   the two macros of the same deck, the run with the fault planted stopped the same way at
   slow_hot, where the self-heating node of the ibuf load transistor went to NaN, so the step
   is now limited to 5 ns (13 s more a corner). In one clean-clone run the fixed-time measure
   of the slow ramp then found 12 us out of its interval at slow and cold with 1.98 V, although
   the run had reached 12.2 us and the same deck measured it when run again, so the bench now
   reads the last point of the run.

VGA control interface in power-down
   When the bias stops, the PMOS mirror drains of the interface fell to 0 V and M15's drain
   rose to vdd (1.5 to 1.98 V across thin oxide). The mirrors are thick oxide now, and
   vcas-gated thick-oxide cascodes keep the pull sinks below vcas less a threshold, because
   an unpulled cascode base sits at vcas (1.45 V at -40 C). The cascodes removed a
   channel-length gain the sinks relied on, so the sinks are 4.75u. A hold network keeps casc
   at 1.15 to 1.54 V in power-down, so Q2 and Q3 no longer hold the whole supply.

Powered-down points in the VGA sweep
   With the rework the slow corner read -57 dB at one vgain point. ngspice had failed the
   operating point and fallen back to a transient one, which starts from the sources' values
   at time zero, and the bench's enable and bias stand-ins stepped up from 0 at 5 ns. The
   stand-ins now stay on until the wake transient, and the bench prints the lowest Q1 current
   of the sweep. From the powered-down state and from zero, the circuit reaches the same
   operating point at every vgain of the slow corner.

Q2 and Q3 at the disable edge
   At the en falling edge the cascode bases follow vcas down through their RC while C1 keeps
   Q1 on, so casc was dragged down and Q2 reached Vce = 1.64 V at typical and 1.82 V at fast,
   over the card's 1.6 V. An inverter-driven discharge of the Q1 base feed gave 1.64 V with a
   small switch. A 10u switch turned Q1 off in time, but the feed sits behind only R1, so it
   also pulled the bias cell's output lines down while vddsw was still up (1.72 V across MBP
   at fast_cold). A 2u/0.45u thick-oxide NMOS driven by an inverted en now pulls base1 itself, so
   Q1 is off within about a nanosecond while the cascode bases are still near vcas. casc then
   rises to a Vbe below them and the hold network takes it over, 0.7 V at typical. Over the
   power cycle Q2 and Q3 now stay within 1.50 V at every corner, and the switch costs
   0.04 dB of VGA gain.

Buffer cascode in power-down
   The buffer had no hold on casc. With the bias off, base_cas sits at 0 V, casc floated down
   to -0.38 V, and Q2 carried the supply and that offset, 2.18 V at typical and 2.27 V at fast.
   The buffer now takes en and has the VGA's hold network on casc (1.15 to 1.54 V in
   power-down) and the same base1 pull-down for the disable edge. Without the clamp that the
   hold network applies while enabled, casc rose to 2.0 V at the enable edge at fast_cold, as
   the cascode base stepped up through Q2's base-emitter capacitance.

Buffer cascode at the null
   With the -12 dBm tone the primary swings the buffer collector 0.3 V above vdd, and with
   casc at 0.45 V Q2 reached Vce = 1.79 V at fast and 1.67 V at fast_cold. The power-down
   figure had hidden this. vcas is lowest where vdd is highest, so base_cas is now lifted in
   proportion to vdd - vcas: an en-switched 1.35 kohm resistor from vdd into base_cas, with R8
   raised from 1 to 2 kohm, lifts it by 0.05 V at slow and 0.23 V at fast. Q2 then peaks at
   1.56 V at fast. The lift returns 0.12 mA into vcas at fast and raises it by 14 mV, the macro
   draws 9.71 mA there instead of 9.52 mA, and the slow_hot gain margin at the null grows from
   0.13 to 0.27 dB (nullsearch) because Q1 gains collector headroom.

Tap settling after the ladder switch
   With the ladders opened in power-down the taps must fall from vtune to their ratios after
   each enable edge, and with the first-cut 44 kohm ladders the macro's wake-up reached 74.5
   to 120 ns. A 15 kohm ladder wired straight to the gates loaded them at 28 GHz (load Q 41 to
   22, loss variation 2.25 dB), and a 3 Mohm rhigh ladder holding the taps in power-down lost
   Q through its substrate capacitance. Ladders of 11 kohm behind 2 kohm feeds to the gates
   keep the load Q above 41 and bring the wake-up to 41 to 53 ns.

Gain spread against noise
   The path gain margin at the null phase spreads from 0.2 dB at slow_hot to 9.7 dB at
   fast_cold (nullsearch). Emitter degeneration narrowed the VGA's spread from 4.3 to 3.5 dB at
   30 ohm, and 8 ohm in the buffer narrowed its transconductance spread from 3.9 to 2.8 dB,
   but the two cost about 7 dB of gain. With the injection coupling raised to k = 0.5 to win
   it back, the margin was 1.3 to 8.4 dB and the added noise 420 to 639 K (noise, all
   corners), because the RTPS and buffer noise grows with k while the VGA output signal
   shrinks. Most of the remaining spread is the HBT's fT and base resistance over process and
   temperature, which resistive degeneration does not touch. The first cut's gains and
   k = 0.2 were kept then. Emitter coils later narrowed the spread to 0.78 to 5.7 dB (Phase
   spread over the corners), but the 3 dB margin aim is still unmet at slow_hot and fast.

   A third attempt gave the bias currents a rising temperature slope, so that gm falls less at
   85 C. Moving the VGA mirror to a 57 % PTAT share (41 % before) spreads ivga by 11.5 to
   14.1 % over temperature (bias_flat allows 20 %) and raised the slow_hot margin from 0.78 to
   1.02 dB, with 278.5 K at fast (nullsearch, noise). The same slope on ibuf as well gave
   1.20 dB and 285.8 K, since the buffer's gain costs noise at fast. At slow the new mirror
   sizes failed the operating point of most null-search points, and a 0.6 % change of MVP
   alone tipped it either way, on decks that still tried a plain Newton start first. A
   quarter of a dB does not reach the 3 dB aim, so the flat bias was kept; the aim stands
   unmet with 0.78 dB at slow_hot and 2.79 dB at fast as its best figures.

Operating point at slow with the emitter coils
   With the emitter coils in place one local grid of the null search at slow stopped after
   dynamic gmin, true gmin and source stepping had failed, and ngspice's transient fallback
   returned NaN at lna_in. The point failed in the same way as the first point of a fresh run. ngspice first tries a plain Newton solve from zero, which never converges on
   this circuit (every point of every corner went on to gmin stepping), and at that point its
   iterates drove a HICUM self-heating node to NaN, which no later step could recover from.
   The decks now set ``noopiter`` and go straight to gmin stepping. The point then converges,
   every point of a 49-point grid at slow gives the same residual to the printed digit, and
   the grid runs 20 % faster. The VGA bench at slow, which reached three of its sweep points
   only through the transient fallback, now needs it for one.

Supply bench columns
   wrdata read "-i(vsupply) -i(vgain)" as one difference, so the file held four columns less
   than expected and the bench stopped. The bench now writes the plain currents and negates
   them in Python.

Wake-up and inner-stability run time
   At reltol = 1e-4 the wake-up transient took 0.76 ps steps on average with a 4.5 ps cap
   (7893 accepted and 3509 rejected points in 6 ns), 30 CPU-minutes a corner. At 1e-3 it took
   about 8 CPU-minutes a corner, with 120 ns after each rising edge and 40 ns off between
   them. The inner-stability runs start enabled and are kicked at once, with a 2 ps
   trapezoidal cap that still shows a growing 100 GHz tank (unit tests). The enable edge gets
   its own run at the null with a 10 ps cap for the slow bias loops.

   The kicked runs were first judged 30 to 70 ns after the kick. The kick leaves about 300 uV
   on vga_out and the buffer collector, decaying with a time constant near 1.3 ns, and every
   kicked run at typical was below 0.3 uV from 10 ns on. They are now judged 10 to 30 ns after
   the kick, so a decaying mode passes only if it decays three times faster than before, and
   a corner takes about 5 CPU-minutes instead of 9. A slowly growing mode that the kick
   excites weakly could stay below 100 uV until 30 ns and pass 70 ns, so where the second
   half of the window holds more than the first, the RMS is carried on at that growth to
   70 ns after the kick (unit tests on a growing and a decaying tone).

Compression at a loose tolerance
   The same reltol of 1e-3 in the compression staircase read the small-signal gain 2 dB low
   and put the 1 dB point at -8.8 dBm at slow, against -11.4 dBm at 1e-4 on the same deck. Gear
   integration damps the 28 GHz tone at the looser tolerance. Compression stays at 1e-4 and
   loses its two highest levels instead. Each level is now held for 10 ns instead of 15, since
   up to -8 dBm the gain moved by 0.01 dB at most over the last 5 ns (typical, -11.24 against
   -11.26 dBm). Trapezoidal steps with a prewarped tone, as in the wake-up bench, put the
   1 dB point at -11.7 and -10.7 dBm with 12 and 16 points a period, because the harmonics
   are warped differently from the fundamental, so compression keeps gear at 1e-4.

Wake-up gain read through gear damping
   At reltol = 1e-3 gear took steps of 2.7 ps (13 points a period), and its damping at that
   step lowers the Q of every tank in the path. The reference gain read -23.7 dB at
   -155 degrees, against -22.1 dB at -92 degrees from the AC analysis at the same point
   (typical), and the settling, which the damping flattens, read 41.0 ns. An earlier note
   held that the damping cancels against the reference run, but it cancels only in the
   settled gain, not in how strongly the gain follows the bias. The bench now runs
   trapezoidal integration at a fixed 4.46 ps step and drives the tone at 26.68 GHz, the
   frequency that the bilinear transform maps onto 28 GHz at that step. The reference then
   reads -22.19 dB at -93.0 degrees, the settling 43.8 ns, and the run takes 5 CPU-minutes a
   corner instead of 8. The bench fails if fewer than 99 % of the steps are the fixed step,
   and a unit test drives a tank of loaded Q = 15 both ways: the prewarped tone reads its
   gain within 0.001 dB and 0.001 degrees, a 28 GHz drive 5.5 dB and 58 degrees off.

Crossed corners
   The block benches also run at four crossings in ``signoff/crossings.toml``: slow and cold at
   1.98 V, fast and hot at 1.62 V, slow transistors with best-case passives, and fast
   transistors with worst-case passives. The one failure was a vcas overshoot of 6.18 % after
   en rose with fast transistors and worst-case passives (0.15 % or less elsewhere), which
   the bias repair above removed. The row stays in that configuration. The RTPS range falls
   to 173 degrees at slow and cold with 1.98 V, and the buffer match is -10.3 dB at fast with
   worst-case passives.

Mismatch
   ``make mismatch`` (``signoff sim signoff/timeslotcanceller.toml nullsearch --corner typical
   --samples 100`` and ``--corner slow_hot --samples 30``) gave, on the schematic with the
   emitter coils:

   ========  =======  =====================  ===========  =======================
   Corner    Samples  Cancellation           Worst        Path gain margin
   ========  =======  =====================  ===========  =======================
   typical   100      102.9 to 125.2 dB      sample 75    2.2 to 4.4 dB
   slow_hot  30       26.0 to 138.0 dB       sample 24    -0.44 to 2.26 dB
   ========  =======  =====================  ===========  =======================

   Every sample meets 20 dB. At slow_hot two samples have their path at vgain = 0 V short of
   the leakage, sample 24 by 0.44 dB and sample 13 by 0.05 dB, so the search stops at the end
   of the vgain range instead of at a null and finds 26.0 and 44.9 dB. Before the emitter
   coils the same two samples were 1.3 and 0.9 dB short and missed 20 dB (17.2 and 19.7 dB),
   and before the bias and cascode repairs the worst sample gave 20.7 dB. The 3 dB margin
   aim is still unmet at slow_hot.

Phase spread over the corners
   The RTPS transmission phase that the null needs (rtps bench at the null's vphase) spread
   from -121.7 degrees at fast_cold to -67.2 degrees at slow_hot, 54.5 degrees, while the RTPS
   on the RF card sweeps about 60. The duplexer leakage moves by 1.2 degrees and the RTPS's
   mismatch by under 4. The rest came from the two Q1 pairs (14 and 15 degrees of
   transconductance phase), the VGA cascode (10), the coupler node (8) and the buffer cascode
   (6). Over process the HBT's junction capacitances, emitter and base resistance and transit
   time each add 0.4 to 2.3 degrees a stage, and the MIM corner about 5 degrees in all. The
   bias holds the Q1 current nearly flat over temperature, so gm halves from fast_cold to
   slow_hot, and temperature alone, -40 to 85 C at typical process and fixed controls, turns
   the path by 24 degrees.
   Resistive degeneration twice as large, smaller cascodes, a 200 ohm load across the VGA
   coil and half the VGA input resistance each moved the spread by less than 2 degrees for
   1 to 2 dB of gain. Inductive degeneration works because its lag grows with gm: the Q1
   pairs now return through emitter coils, 40 pH in the VGA and 70 pH in the buffer, and C9
   grew to 16 pF, since a capacitive emitter widens the spread (half of C9 gave 6 degrees
   more). The coils cost 2.9 dB of path gain at slow_hot, 5.1 dB at typical and 7.5 dB at
   fast_cold, and the injection coupling went from k = 0.2 to 0.3 to win back 3.5 dB of it.
   On the repaired cells (nullsearch and noise from the run of the whole configuration, the
   RTPS phase from the rtps bench's deck at the null's vphase, all from the schematic):

   =================  ==============  ================  =============  ===============
   Corner             S21 needed      Gain margin       Added noise    Cancellation
   =================  ==============  ================  =============  ===============
   typical            -35.9 deg       3.28 dB           214 K          108.5 dB
   slow               -31.5 deg       3.79 dB           158 K          105.9 dB
   fast               -42.2 deg       2.79 dB           277 K          105.9 dB
   slow_hot           -16.7 deg       0.78 dB           202 K          120.7 dB
   fast_cold          -44.0 deg       5.68 dB           205 K          99.7 dB
   =================  ==============  ================  =============  ===============

   The spread is now 27.3 degrees, the gain margin spreads over 4.9 dB instead of 9.5 and noise
   at fast stays at 277 K, because the buffer coil takes most gain at fast, where gm is
   highest. The coils also linearize the two stages: the 1 dB compression point at slow rose
   from -11.6 to -9.3 dBm on the repaired cells (compression), and the buffer match at slow_hot
   from -9.7 to -11.4 dB, which meets buffer_match at every corner. The needed phase now sits
   63 degrees ahead of where it was, and the RF-card RTPS loads must centre on it. Most of the
   remainder is in the VGA, 21 degrees with a matched RTPS, where the coupler node and the
   cascode are untouched.
