Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and a second
reading of the plan added four cases on the measurements and the power-down path. Each row
gives the failing case, its severity, the fix taken into the design and the run that covers it.
Rows 1 to 11 come from the first review, rows 12 to 15 from the second, and rows 16 and 17
from simulating the first cut, where the design moved away from the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With all four hybrid arms at 50 ohm the ring splits unevenly at 28 GHz, and equal loads
       swinging by 60 degrees either way move the output phase by only about 10 degrees.
     - serious
     - Two arms at Z0/sqrt(2) (201 pH), two at Z0 (284 pH), 274 fF at each node. The built RTPS
       later replaced the branch line altogether (row 16).
     - ``hybrid`` bench (split and quadrature at 28 GHz) and ``rtps`` bench (phase range at every
       corner), rows ``hybrid_split``, ``hybrid_quadrature``, ``rtps_range``
   * - 2
     - A purely PTAT bias on rppd leaves 71 % of the typical current at -40 C on the slow corner,
       so the buffer compresses near -12.8 dBm.
     - serious
     - RF stage currents are a PTAT share plus a Vbe/R share, flat within 10 %; the buffer runs
       at 4 mA.
     - ``p1db_slow``; ``bias`` bench row ``bias_flat``
   * - 3
     - With -10 dB coupling and the null at half the VGA current the noise floors alone exceed
       290 K.
     - serious
     - Coupler at -6 dB, VGA Q1 at 3.5 mA, null near 0.6 of the Q1 current, injection tank loss
       of at least 1.9 kohm.
     - ``noise_added`` at every corner; the noise bench prints each block's share
   * - 4
     - Currents sized for compression with PTAT scaling need about 11.8 mA at typical.
     - serious
     - Flat stage currents: VGA 3.5 mA, buffer 4.0 mA, bias 0.5 mA.
     - ``idd_on``
   * - 5
     - With the null at mid range the VGA has only 5.9 dB above it, which the slow and hot corner
       uses up, so the search stops at vgain = 0 with about 20 dB of cancellation.
     - serious
     - Null near 0.6 of the Q1 current at typical, gain set by degeneration; the search prints the
       controls at the null and their distance to the box edge.
     - ``cancel_corners``; nullsearch prints ``edge_distance_v`` at every corner
   * - 6
     - With en low the core collapses and the PMOS gate line drifts to about 0.5 V, so each mirror
       drives about 1 mA into its replica.
     - serious
     - sg13_hv switches pull every PMOS gate line to vdd and every NMOS gate line to gnd.
     - ``idd_off``; the supply bench prints each mirror output with en low
   * - 7
     - The port mu row is close to 1/abs(S22) for a nearly unilateral two-port, so it cannot see a
       negative resistance on an inner net.
     - serious
     - A second row on the RMS left on the inner RF nets after an enable edge.
     - ``stability_inner``
   * - 8
     - A divider from vgain and vdd slides the steering window by about 91 mV over the supply
       range, leaving 12 dB of range at 1.62 V and 85 C.
     - moderate
     - The Q3 base is the cascode bias plus a vgain-controlled offset.
     - ``vga`` bench, row ``vga_range`` at every corner
   * - 9
     - A 250 ns wake-up run judged the first edge against a reference taken after the second
       edge.
     - moderate
     - 400 ns run with each edge judged in its own window.
     - ``wakeup``
   * - 10
     - Four bias time constants do not settle the steering split to 10 %, and the HBT thermal pole
       was left out of the wake-up budget.
     - moderate
     - Seven time constants at the slow corner with tau at most 5 ns, matched RC on the Q2 and Q3
       bases, thermal pole budgeted.
     - ``wakeup`` at slow and slow_hot
   * - 11
     - A transformer coupler with Q = 12 windings passes at most 79 % of what it takes from the
       line, so -6 dB coupling costs about 1.8 dB on the line.
     - moderate
     - The line loss is stated as at most 2 dB.
     - ``coupler`` bench, row ``coupler_loss``
   * - 12
     - Two wake-up references taken at the same delay after their edges agree even when the gain
       has a slow tail that repeats after every edge, so a 330 ns settling passes as 33 ns.
     - serious
     - Both edges are judged against the gain of a second transient that starts at the enabled
       operating point with the same controls and corner. The agreement of each window's tail
       with that reference is printed as ``tail_error_pct``.
     - ``wakeup``; unit test ``test_tail_that_repeats_after_each_edge_is_caught``
   * - 13
     - A vgain-to-current converter fed from vdd keeps drawing tens of microamps with en low when
       the controls stay at the null, and a bench with vgain at 0 V hides it.
     - serious
     - The VGA control interface takes its current from a mirror of the VGA bias line, so it
       dies with the bias. The supply bench measures power-down at vgain = 0 V, at the null and
       at 1.2 V and reports the highest.
     - ``idd_off``; the supply bench prints each of the three
   * - 14
     - Nothing ties the cancellation rows to the extracted VGA and rtps_loads, so a null that
       only the schematic reaches would pass.
     - serious
     - Once the two cells are drawn, the models configuration names their layouts, so every
       cancellation row runs on the macro with both extracted views and with varactor mismatch,
       and fails when a view is missing.
     - pending until the layouts exist (``extracted_core``)
   * - 15
     - An inner stability transient with a 0.1 ns step damps a 40 GHz growing mode about 160
       times and reports a quiet circuit.
     - serious
     - Trapezoidal integration with a 1 ps maximum step, and a short kick on the supply, the RF
       input and lna_in after the bias has settled.
     - ``stability_inner``; tests ``test_growing_loop_fails_the_bench`` and
       ``test_damped_loop_passes_the_bench``
   * - 16
     - The phase that the null needs moves by about 130 degrees over the five corners (45 of
       them in the RTPS itself), while the branch-line RTPS swept 134 to 152 degrees. A branch
       line's round trip loses 1.4 to 4.9 dB as the load phase turns, so wider loads break the
       6 dB loss and 2 dB variation budget near 190 degrees. The fast corners found no null.
     - serious
     - The hybrid is a lumped coupled-line quadrature coupler (one transformer at k = 0.7 and six
       MIMs), whose round trip loses 0.3 to 2.6 dB. Each load passes a parallel resonance (shunt
       coil on the varactor bank) and sweeps about 240 degrees. The injection secondary is wound
       so that the antiphase point sits near the middle of the range at every corner.
     - rows ``rtps_range``, ``rtps_loss``, ``rtps_loss_variation``, ``cancel_corners``
   * - 17
     - With one varactor group per load the whole 240 degrees moved inside 0.2 V of vphase (up
       to 3.1 degrees per mV), so the 9 by 9 search grid put 100 degrees or more between points
       and found only 3 dB of cancellation at the slow corner.
     - serious
     - Each load has three varactor groups on taps of one rppd ladder (0.98, 0.39 and 0.33 of
       vphase), so they reach inversion one after another. The slope is at most 0.51 degrees per
       mV and the phase moves over 0.49 to 0.70 V. The search ends with the zero of a plane
       fitted to its last grid.
     - rows ``rtps_slope``, ``cancel_corners``; unit test ``test_fitted_plane_zero_of_a_linear_residual``

Review of the first cut
-----------------------

The first cut was then read as a whole, netlists, benches and run logs, by a reviewer who had
only the specification, the plan and the build. The RTPS bench was run on three variants of the
loads to size row 18; the other rows are arithmetic checked against the netlists. Rows 18 to 26
are its findings, with what has been done about each so far. Where a row says open, the item
is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The varactors use the kit's default lv NMOS card, which has no gate or channel loss. On
       the RF card (rfmode=1) the loads give 39 degrees of range at 10 dB of loss, or an
       absorption notch with one device a finger, which is how an extracted RF device is
       simulated.
     - serious
     - Open. Four load designs on the RF card were built and measured (design notes, RTPS on
       the RF card). The best single stage sweeps 64 to 91 degrees within 6 dB at the five
       corners, short of the 120 degree row, and its 48 to 224 NQS instances make every point
       of the macro 2 to 17 times slower. The phase that the null needs spread 55 degrees
       over the corners, so with 60 degrees of range it fell outside at slow_hot. Emitter
       coils on both input pairs now cut that spread to 27 degrees. The loads stay on the
       default card until a phase element on the RF card covers the null's phase at every
       corner within the loss and CI budgets.
     - ``rtps`` bench prints the load Q (``load_q_*``); pending ``rtps_rf_card``
   * - 19
     - Thin-oxide devices hold the whole supply in power-down: the bias cell's mirror PMOS
       between gate lines pulled to vdd and outputs pulled to gnd, the VGA control interface
       (M3, M17, M15), the start-up kick (2.6 V on MSU at an en edge).
     - serious
     - A new command bench runs a power cycle and a tone at -12 dBm at the null and prints the
       worst lv MOS terminal pair and the npn13G2 instances that pass a card limit. Power-down
       now takes every thin-oxide device of the bias cell to gnd, the VGA interface mirrors are
       thick oxide behind vcas-gated cascodes, and a hold network keeps the VGA cascodes inside
       vce_max while off. The bias output mirrors drive thick-oxide cascodes, an en-driven
       switch turns the VGA and buffer input devices off before the cascode bases fall, and the
       buffer has its own cascode hold and a base lift that follows vdd (design notes).
     - ``soa`` bench, rows ``soa_lv`` and ``soa_npn``
   * - 20
     - The control pins were not counted in power-down: the two tap ladders and the vgain
       divider draw 29 uA at the fast null and 72 uA at 1.2 V.
     - serious
     - Thick-oxide switches open both ladders and the vgain divider with en low. The supply
       bench counts i(vgain), i(vphase) and i(en) with i(vdd), at controls of 0 V, the null and
       1.2 V, and prints each part.
     - ``idd_off``; ``vga_vgain_off``; rtps bench ``vtune_off_na``; unit test
       ``test_control_pins_count_in_power_down_whichever_way_they_flow``
   * - 21
     - At slow_hot the path gain is only about 0.3 dB above what the null needs, so a dB of
       extra loss loses the 20 dB row; the stage gains rest on gm, which spreads by about
       5 dB between fast and slow_hot.
     - serious
     - The null search prints the path gain margin at every corner. Degeneration in the VGA
       (up to 30 ohm) and in the buffer (8 ohm) narrowed the spread by about 1 dB each but cost
       3.4 dB of gain ahead of the noisy stages, which pushed the added noise past 500 K once the
       injection coupling made up the gain (design notes). Emitter coils, whose lag grows with
       gm, narrowed the margin's spread to 0.78 to 5.7 dB with k = 0.3 and the added noise at
       most 277 K. The margin aim of 3 dB is open at slow_hot and fast.
     - ``nullsearch`` figure ``gain_margin_db``; ``cancel_corners``
   * - 22
     - In power-down the PTAT core's Q2a to Q2h hold the whole supply with a floating base, 30 %
       short of a self-starting loop at 85 C.
     - moderate
     - The bias cell holds vbe and emit at gnd with en low.
     - ``soa`` bench (``soa_npn``)
   * - 23
     - The PTAT mirror runs in triode at the slow corner, so the PTAT share falls by 9 %.
     - moderate
     - The core mirror drains into vbe through a resistor and a separate leg makes the shift;
       the mirror ratio is 0.996 to 1.027 over the corners.
     - ``bias`` bench ``mirror_ratio``
   * - 24
     - No supply decoupling in the macro and an ideal vdd in every bench; 50 pH of shared rail
       closes a loop through the path.
     - moderate
     - 25 pF of MIM at the two RF supply taps and behind a 7 ohm damping resistor; every bench
       with the fixture feeds vdd through 1 nH and 0.5 ohm.
     - ``stability_ports``, ``stability_inner``, every macro bench
   * - 25
     - The phase law uses 0.49 to 0.70 V of vphase, so 30 dB needs vphase within about 3 mV.
     - moderate
     - The null search prints the control tolerance for 30 dB in each control. A
       threshold-tracking load bias that spreads the phase over 0.85 V or more was built for
       the RF-card loads (row 18) and on the default-card loads, where it made the macro lose
       operating points at several corners, so it is not in the design (design notes).
     - ``nullsearch`` figures ``vgain_tolerance_mv``, ``vphase_tolerance_mv``; pending
       ``rtps_span``
   * - 26
     - The leaf schematics held placed devices joined only by net labels.
     - moderate
     - All four leaf cells are drawn with wires, signal left to right, supplies at the top and
       gnd at the bottom.
     - read from an xschem SVG export of each cell
