Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
by hand calculation from the kit's model files. A second review of the plan
and the specification added case R2-1, and a review of the first circuit and
of revision 2 of the plan added R3-1 to R3-7, and a review of the signed-off
design and of revision 3 (power-down, start-up) added R4-1 to R4-8. The
review of revision 4 (the high-speed mode) added R5-1 to R5-9, of which
R5-3 to R5-9 are in the table. R5-1 and R5-2, which belong with the
drawing of the power-down buffer and the wake-up, are not built yet and are
listed in ``signoff/pending``. The changes we
made after the reviews had independent reviews of their own (RV to RY, RZ
and RH below). Each finding keeps
its failing case, its severity, the fix or the reason for none, and the test
or run that covers it.

Results name the bench and corner that produced them. Unless a row says
otherwise they come from the CI run of commit a88a5eb (``signoff run
signoff/nipper_bias.toml`` inside ``.ci/run`` on a clean clone), with
``nb_ssf`` and ``nb_level`` extracted from their layout and the other blocks
as schematics. Margins come from the ``margin`` bench on the schematic
(``signoff sim ... margin --schematic``) at every corner and crossing.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 22 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - DR1
     - The loop's zero at w_n/(2 zeta) adds overshoot. Cc sized for zeta = 1
       at ff_hot gives 17 % and 1.6 dB at ss_cold.
     - blocks overshoot, peaking
     - Cc 4.5 pF (cap_cmim 55 um x 55 um), sized for zeta = 1.75 at ss_cold.
     - ``ac`` and ``step`` (both edges) at every corner. Planted fault
       ``cc_damping_one`` (Cc 1.5 pF) must fail the overshoot and peaking
       rows.
     - With the Rz-Cc network (R3-1) Cc was 1.15 pF with Rz 24 kohm, a
       damping near 1.9 on the two-pole estimate at ss_cold, and it is now
       1.09 pF (C10). Overshoot 7.47 % and
       peaking 0.37 dB at worst (ss_fastp_cold). The fault is regenerated as
       0.32 pF in the schematic and the layout and fails both rows in the CI
       run. Its 0.3 pF version against the 1.08 pF design read 19 to 22 %
       and 1.3 to 1.4 dB in single-bench runs at tt, ss_cold and ff_hot.
   * - DR2
     - MB and M3 at 0.25 V overdrive and a strongly inverted M2 leave no x
       that fits both cold and hot, and R_out reaches 0.9 kohm at ss_hot.
     - risks output resistance, span
     - MB and M3 at 0.1 V overdrive, M2 short and narrow. The self-cascode M1
       (see C1) needs only about 0.3 V from x to the line.
     - ``margin`` bench at every corner. ``ac`` and ``span`` at ss_hot and
       the crossing ss_fastp_hot.
     - R_out 84 ohm at ss_hot and 75 ohm at ss_fastp_hot, span 423 and
       437 mV. The margin bench reads 43 mV on MD and MU at ss_cold, 49 mV
       on M1C at ss_cold, 45 mV on the M3 cascodes at ss_fastp_hot and
       15 mV on M2 at ff_hot, short of the plan's 50 mV. Listed in
       ``signoff/pending``.
   * - DR3
     - Output compliance of vdd - 0.35 V holds at ss_cold only.
     - minor (datasheet)
     - Compliance stated per corner.
     - ``compliance`` sweeps the voltage on out1 at every corner and
       crossing. Own row ``out1_headroom``, at most 0.6 V.
     - CI run of commit efa22d7: the outputs need 0.19 V (ss_cold) to
       0.31 V (ss_fastp_hot) below ``vdd`` to hold within 1 %, far less
       than the 0.53 V estimated at ss_hot, since the cascodes run at low
       overdrive. The datasheet states it per corner.
   * - DR4
     - A cascoded copy cannot feed ``lvf`` at ss_cold, and the line then
       follows the supply.
     - breaks the budget
     - Plain PMOS feed with no cascode, now a copy of the follower's diode
       MB (16 um / 4 um, MB's W/L) at about 0.1 V overdrive (change C4).
     - ``op`` prints the feed current and the line's move for 50 mV less
       supply at every corner.
     - The feed is 1.00 to 1.07 times the reference copy over the corners
       (second review's runs) and keeps at least 124 mV beyond saturation
       at ss_fastp_cold (``margin``). The line moves -0.11 to -0.39 mV (``line_supply``). The plan's
       0.95 uA assumed a 1 uA reference at every corner, while the beta
       multiplier gives 0.70 uA at ss_cold.
   * - DR5
     - A bypass of ten times M1's gate capacitance makes a 0.8 dB shelf that
       hides a zeta = 1 loop.
     - masks peaking, overshoot
     - MOS capacitor of 7.4 pF on ``lvf``, over 100 times the 63 fF of M1
       and M1C at tt. ``ac`` prints ``shelf_db``. The ``kick`` bench steps
       the line from the load side.
     - ``ac`` and ``kick`` at every corner, and the zeta = 1 fault.
     - Shelf 0.11 to 0.15 dB in the first review's runs, above the plan's
       0.1 dB, because ``shelf_db`` reads the droop up to the -3 dB
       frequency. The droop at the gain peak is under 0.05 dB (RV-7), so it
       hides no more peaking than that. ``kick`` is a row at every corner.
   * - DR6
     - A model with a flat R_out makes kickback records 15 to 180 times too
       fast.
     - minor for CI, wrong records
     - Loop model with one-sided clamps and the input network, with a third
       node for the Rz-Cc network (R3-5).
     - ``model`` bench at every corner and crossing, and ``make record``.
     - Built (``model/nb_line.va``). CI run of commit efa22d7: line impedance
       at 1 kHz and 1 MHz within 1 % of the core's and the kick peak within
       0.1 mV at every corner. The long record under switched-capacitor
       kickback agrees with the core within 0.1 mV at tt and reads the
       settling error about 30 % low at ss_cold (note Line under
       switched-capacitor kickback).
   * - DR7
     - A reference stuck at zero still shows a t95 near 10 us, and a
       start-up that never lets go shifts the current unnoticed.
     - risks a false start-up pass
     - Start-up senses the zero-current state. t95 is printed only when the
       final copy lies within 0.5 to 2 uA. Every bench from an operating
       point prints the reference copy.
     - ``startup`` at every corner with the start-up's residual current.
       Planted fault ``weak_release`` must fail a row.
     - t95 5.2 to 14.2 us (ss_hot), against the plan's 12 us budget, with
       the 20 us row met. The larger reference devices (R3-2) slow the climb
       after release (RV-5). The fault fails ``main_typical`` in the CI run.
   * - DR8
     - Loop gain 30 on 5.2 kohm gives 170 ohm, not 150 ohm.
     - minor
     - Target restated as 170 ohm.
     - ``ac`` at tt.
     - 65 ohm at tt.
   * - DR9
     - The mismatch estimate left out the width term.
     - minor
     - Estimate corrected to 3.2 % at 3 sigma.
     - ``mismatch``, 50 fixed-seed samples at tt.
     - 3.3 %, 3.0 % and 3.0 % at 3 sigma. The output current itself spreads
       3.0 % (sigma) at tt, mostly from the copy of MN1 in weak inversion
       (RV-6). ``main_typical`` judges the nominal value.
   * - DR10
     - M2's floor is tightest at ff_hot, where the line is lowest.
     - minor
     - M2 short (0.7 um / 0.13 um), line set about 0.25 V below x.
     - ``margin`` and ``span`` at ff_hot.
     - M2 keeps 15 mV at ff_hot, listed in ``signoff/pending``. Span 335 mV
       at ff_hot and 330 mV at ff_hot_lowv.
   * - DR11
     - CI time was estimated, not measured.
     - minor
     - One timed whole run.
     - Timed ``.ci/run`` on a clean clone.
     - 595 s on a clean clone with an empty HOME, recorded in the README.
   * - DR12
     - Wake-up from power-down recharges the bypass from the 1 uA feed.
     - later
     - Gate the start-up and keep the bypass charged.
     - Wake-up bench, with the power-down pin.
     - Not built. Listed in ``signoff/pending``.
   * - R2-1
     - Output resistance, bandwidth, overshoot and model agreement are
       specified on the extracted core, but nothing makes ``ac``, ``step`` or
       ``model`` use it. The configuration is of kind models and judges the
       schematic, so a drawn core whose wiring pushes overshoot past 10 %
       would still pass every row.
     - blocks the extracted rows
     - ``ac``, ``step`` and ``model`` must include the extracted ``nb_ssf``
       and ``nb_level`` with the rest schematic at every corner, and fail if
       either extracted netlist is missing or older than its layout.
     - Every bench of the main configuration, with ``[[cell]]`` entries
       giving both cells their layout and ``parasitics = "c"``.
     - Built. signoff notes that only the other three blocks run from their
       SPICE netlist. A run without ``build/gds/nb_ssf.gds`` gives no figure
       for any row (tried by hand), so it fails. signoff extracts the GDS
       afresh in every run and keeps no extracted netlist that could go
       stale, and CI and ``make sim`` rebuild the GDS from its scripts
       first.

   * - R3-1
     - The line was low-ohmic only below 65 kHz (ss_cold) to 121 kHz (tt),
       3.6 to 6.0 kohm at 1 MHz, and a 2 uA load step peaked 13.7 to
       19.9 mV and took 245 to 339 ns to come within 0.5 mV.
     - misses the purpose
     - Rz-Cc network on x, Rz (rppd, 24 kohm) in series with Cc (1.15 pF,
       now 1.09 pF, C10),
       follower current unchanged at 5 uA. M2 widened to 0.7 um for g_m2,
       and one more MB unit biases the line so that M2 keeps current on a
       step out of the line (C3).
     - ``ac`` prints ``z_1mhz_ohm``, ``kick`` prints peak and settling both
       ways. Own rows ``line_impedance_1mhz``, ``kick_peak`` and
       ``kick_settle`` at every corner and crossing, and 3-sigma mismatch
       rows at the slow corners.
     - 535 to 1098 ohm at 1 MHz, the worst at ff_slowp_cold, 1275 ohm at
       3 sigma at ss_cold. Kick peak 4.5 to 6.1 mV, settling 86 to 173 ns,
       195 ns at 3 sigma at ff_slowp_cold. All met.
   * - R3-2
     - The outputs followed the supply by 5 to 10 % per 100 mV and the line
       by 2.6 to 5.4 mV, since the sinks copied MN1 at 0.6 V of V_DS
       against its 0.21 V and MN2's drain followed pg.
     - weak product
     - Sinks and MN2 cascoded from a replica of MN1 under a replica of the
       sink cascode, so each sink sits at MN1's own V_DS. Pair and sinks at
       10 um / 4 um, cascodes 4 um long, PMOS mirror 16 um / 16 um. The
       level feed copies MB (C4).
     - ``op`` prints ``iout_supply_pct`` and ``line_supply_mv``. Own rows
       ``iout_supply`` and ``line_supply`` at every corner and crossing,
       and ``line_supply_mismatch`` at ss_cold and ss_fastp_cold.
     - Output 1 moves -0.14 to -0.23 % and the line -0.11 to -0.39 mV for
       50 mV less supply, -0.46 mV at 3 sigma at ss_fastp_cold. All met.
       The steps that got there are in Design failures, sections Outputs
       following the supply and Line against the supply.
   * - R3-3
     - About 40 fF on x puts the Rz-C_x pole inside the loop when Rz and
       Cc are sized on two poles, 1.13 dB and 16 % at tt.
     - breaks overshoot and peaking
     - Rz and Cc chosen on the step and kick benches with the extracted
       core. The M3 cascodes and M1C are drawn in two fingers that share
       their drain on x, and the schematic carries ``ng`` to match.
       Crossing ss_fastp_cold added.
     - ``ac`` and ``step`` at every corner and crossing on the extracted
       core, with the extracted C_x (about 12 fF of wiring on x).
     - Confirmed on the schematic first: at 1 pF, Rz of 40, 60 and 80 kohm
       gave 8.7, 16 and 22 % at tt. Extracted, peaking at most 0.37 dB and
       overshoot at most 7.47 %, both at ss_fastp_cold.
   * - R3-4
     - With Rz in place a 50 mV up step is a large signal at x, and M1C
       can leave saturation.
     - risks overshoot
     - Rz chosen on the step bench, both edges, at ss_fastp_cold and
       ff_slowp_cold. ``step`` prints the least x minus line.
     - ``step`` at every corner and crossing.
     - Overshoot met everywhere. Under mismatch the spread follows how far
       x comes down to the line in the rising step (RW-1). The misses of
       ``overshoot_mismatch`` (8.13 % and 8.06 %) came from the step bench's
       2 ns step limit, which read the overshoot about 0.6 points high
       (Design failures, section Overshoot read high from a coarse time
       step). At 0.5 ns the row is met, CI run of commit efa22d7.
   * - R3-5
     - A two-node model cannot follow the Rz-Cc network.
     - breaks the model row
     - Third node between Rz and Cc, C_x on x.
     - ``model`` at every corner.
     - CI run of commit efa22d7: the fitted model's bandwidth is 0.7 to
       5.4 % below the core's at every corner and crossing, against the
       15 % of ``model_bandwidth``. The fitted Rz and Cc follow the drawn
       ones (25.1 kohm and 1.18 pF at tt).
   * - R3-6
     - Cascoded sinks and a matched pair take away the excess that made the
       outputs 1 uA.
     - breaks main_typical
     - rppd re-centred at 0.5 um / 135 um (70 kohm), then Rz and Cc sized at
       the resulting follower current.
     - ``op`` at tt, ``main_typical``.
     - 1.012 uA at tt, met.
   * - R3-7
     - A cascode on the pc sink has too little room at ss_cold.
     - breaks the 50 mV rule
     - The pc sink stays plain. MN1 stays a plain diode, and MN2 and the
       sinks sit under cascodes biased from the core, so the sinks run at
       MN1's V_DS and MN2 about 50 mV above it.
     - ``margin`` at every corner and crossing.
     - MCP, MCM and MCS keep at least 60 mV everywhere (first review's
       runs). MN1, MNR and the sinks read -6 to 11 mV at ff_hot, where
       MN1's V_GS itself falls to V_DSAT. The sinks sit at MN1's V_DS by
       design, so the copies stay exact. Listed in ``signoff/pending``.
   * - R4-1
     - The start-up never acted at the hot corners. Its sense device, a
       10 um / 4 um copy of MN1 on ``ng``, leaked 40 to 95 nA at 85 C
       against a 0.07 uA pull-up, and a release of ``pd`` at a steady
       supply has no ramp to help.
     - risks start-up, breaks wake-up
     - The start-up senses ``nc`` with a 1 um / 4 um device (R4-3). On the
       supply ramp at ff from about 50 C up the pair's leakage starts the
       reference below 0.5 V of supply, before a pull-up can conduct, so
       the kick is shown on a release of ``pd`` (C6).
     - ``startup`` prints ``sense_peak_v`` at every corner and crossing,
       ``wake`` prints ``wake_sense_peak_v``, own row ``startup_kick``
       (at least 0.45 V). ``startup`` and ``wake`` at ff_hot and ss_hot at
       50, 60 and 70 C (note Power-down and start-up records). Planted
       fault ``pullup_open``.
     - CI run of commit 6cb69b0: on the ramp the sense node peaks at 0.54
       to 0.68 V at tt, the cold corners and ss_hot, and at 13 to 26 mV at
       ff_hot, ff_hot_lowv and ff_slowp_hot_lowv. After a release at a
       steady supply it peaks at 0.65 to 0.99 V at every corner. t95 at
       ss_hot is 9.3 us against 14.2 us.
   * - R4-2
     - With the clamps alone the supply sits across the reference's NMOS
       devices at V_GS = 0, about 26 nA at tt and 400 nA at ff and 85 C.
     - breaks the off-current budget
     - Footer, 2 um / 0.13 um with its gate on ``on``, under the sources of
       MN1, the resistor, MNR, MSC, MSM and MSS. ``ng`` and ``nc`` are
       clamped to ``vss`` itself.
     - ``wake`` prints ``idd_off_na`` from the transient at every corner.
       Own rows ``off_current_typical`` (10 nA, tt) and ``off_current``
       (300 nA). Planted fault ``sense_clamp_open``.
     - CI run of commit 6cb69b0: 5.2 nA at tt, 0.3 to 4.6 nA cold, 14 nA
       at ss_hot, 94 nA at ff_hot_lowv and 103 nA at ff_hot. With the
       footer held on (a schematic run of commit 0512e1b) 33.7 nA at tt
       and 502 nA at ff_hot.
   * - R4-3
     - A pull-up strong enough to beat the leakage of a device on ``ng``
       draws 0.38 uA cold and releases with a margin under 2.
     - breaks the start-up's current budget
     - Sense device 1 um / 4 um on ``nc``, pull-up two 0.15 um / 44 um
       PMOS halves, the first switched by ``off``.
     - ``startup`` residual at every corner and crossing, own row
       ``startup_residual`` (0.13 uA).
     - CI run of commit 6cb69b0: 0.034 to 0.120 uA, the highest at ff_cold
       and ff_slowp_cold. A 0.5 um / 8 um sense device was tried and taken
       back (Design failures).
   * - R4-4
     - The reference's slow pole on wake is about 1 us, and one percent
       takes 4.4 to 5.2 us.
     - risks the 5 us wake-up
     - MPN 8 um / 8 um, a quarter of MP2's area at its W/L, so ``pg``
       carries less capacitance.
     - ``wake`` at every corner and crossing, ``iout_supply`` at
       ff_hot_lowv.
     - CI run of commit 6cb69b0: wake-up 2.9 to 4.5 us, the slowest at
       ss_cold, where the line settles last. ``iout_supply`` reads -0.212 %
       at ff_hot_lowv against -0.230 % before, and -0.229 % at the crossing
       ff_slowp_hot_lowv.
   * - R4-5
     - The ``lvf`` bypass tunnels 9 to 147 nA, so it cannot hold ``lvf``
       through a power-down, and recharging it from the 1 uA feed takes 7
       to 10 us.
     - breaks the hold, the off current and the wake budget
     - ``lvf`` is clamped to ``vss`` while powered down and charged again
       on wake-up from a feed of 2 uA into two replicas (C5).
     - ``wake`` after power-on and after 20 us at every corner and
       crossing, own rows ``wake``, ``wake_first`` and ``wake_glitch``.
       A 1 ms power-down at ff_hot in ``make modes``.
     - CI run of commit 6cb69b0: 2.9 to 4.5 us after 20 us and after
       power-on, glitch 2.8 to 4.4 us. The mode changes are in the note
       Power-down and start-up records.
   * - R4-6
     - signoff's row lines and ``values.csv`` tag figures of the extracted
       core "schematic", and no pending row said so.
     - minor, labels
     - A ``tool:`` row ``view_tags`` in ``signoff/pending``. The results
       script reads each run's netlists and tags the view.
     - The pending list and the results table in CI.
     - Listed. The README's results table carries the view from the run
       folders.
   * - R4-7
     - M2 keeps 15 mV beyond saturation at ff_hot, and the line's mismatch
       rows ran only at the slow corners.
     - minor, coverage
     - The mismatch rows of output resistance, 1 MHz impedance and kick
       settling run at ff_hot too, and ``make mc`` adds ff_hot. M2's
       margin is unchanged, so ``stack_margin`` keeps its figure.
     - ``output_resistance_mismatch``, ``line_impedance_1mhz_mismatch`` and
       ``kick_settle_mismatch`` at ff_hot in CI, 20 fixed-seed samples.
     - See the README's results table. M2 keeps 16 mV at ff_hot on the
       schematic.
   * - R4-8
     - ``benches/open.sp`` repeated the top level's blocks and wires.
     - minor, drift
     - ``nipper_bias_blocks`` in ``cells/nipper_bias.sp`` holds the joins
       once, with one supply pin per block and the input apart. The top
       level, ``ac``, ``step``, ``span``, ``budget`` and the model's core
       use it. ``benches/open.sp`` is gone.
     - Every bench of the main configuration in CI. The top level has no
       layout yet, so no LVS of it is run.
     - Every bench runs from the one definition.

   * - R5-4
     - On an edge of ``hs`` M1's current doubles while its gate sits on
       ``lvf`` behind the 7.4 pF bypass. The line peaks 15 to 25 mV off and
       is back within 1 mV only after about 1.5 us.
     - breaks the mode-change budget
     - Budget as the plan restates it: the line within 1 mV in 2 us, its
       peak within 30 mV and the outputs within 1 %, with the settling time
       given to the peripherals' designers in the README. No second M1
       pair, which would load x (R5-7).
     - ``mode_hs`` at every corner and crossing in CI (rows
       ``mode_settle``, ``mode_line_peak``, ``mode_out_peak``,
       ``mode_level``). With 2 uA on the line and pulses on ``hs`` in
       ``make modes``.
     - Met at every corner and crossing in the CI run of 67a2d7d: back within
       1 mV in 1.14 to 1.53 us, peak 16.5 to 28.1 mV, outputs within 0.34 %,
       level step -0.53 to 0.18 mV; under mismatch at ss_cold -3 to 2.2 mV.
       Under load and with pulses: ``make modes`` of b5fa089 (note High-speed
       mode records), every case within the budget.
   * - R5-5
     - M2 is moderately inverted, so at twice the current g_m2 rises only
       about 1.5 times and the 1 MHz impedance falls about 2.5 times, to
       about 420 ohm at the slow cold corners.
     - misses the mode's purpose
     - A second M2 switched in with ``hs``, at its drain (C13), so g_m2
       doubles at constant density and x stays put.
     - ``ac`` with ``hs`` high at every corner and crossing
       (``line_impedance_1mhz_hs``, 350 ohm, stretch 250 ohm), and under
       mismatch at ss_cold.
     - ``line_impedance_1mhz_hs`` 175 to 334 ohm in the CI run of 67a2d7d,
       met; the 250 ohm stretch row missed at 4 of 10 corners. Under mismatch
       at ss_cold 390 ohm at 3 sigma, missed and listed (RZ-1).
   * - R5-6
     - A bypass across part of Rz at x's level gets too little gate drive
       at ss_cold, and the full Rz in high-speed mode overshoots 8 to 10 %.
     - breaks overshoot in high-speed mode
     - The bypassed part sits at ``vss`` and is shorted by an NMOS with
       full gate drive. Built as x, Rz1, Cc, Rz2, ``vss`` (C12), with Rz2
       9 of the 24 kohm (C11).
     - ``step`` and ``ac`` with ``hs`` high at every corner and crossing,
       ``overshoot_mismatch_hs`` at ss_cold, ss_fastp_cold and
       ss_fastp_hot.
     - ``overshoot_hs`` 5.23 to 9.57 % at the nominal point in the CI run of
       67a2d7d, met against 10 %. ``overshoot_mismatch_hs`` 8.27 % at ss_cold,
       10.2 % at ss_fastp_cold and 11.1 % at ss_fastp_hot at 3 sigma, missed
       against 8 % and listed (RZ-2, RH-1).
   * - R5-7
     - More cascode drains on x would add about 15 fF to x in both modes
       and break the low-power mismatch rows of overshoot and kick
       settling.
     - breaks low-power rows
     - Nothing added to x but M2b's gate: one half of MB is switched out
       in its drain. M2 and M2b are drawn as one device.
     - Every low-power row in CI, extracted.
     - Every low-power row met in the CI run of 67a2d7d, extracted:
       ``overshoot_mismatch`` 7.95 % at ss_fastp_cold,
       ``kick_settle_mismatch`` 188.2 ns at ff_slowp_cold.
       ``off_current_typical`` had read 11.9 nA in the run of 965767e, from
       the mode's filter in the power-down buffer rather than from x; now 7.9
       nA (Design failures, Off current of the mode's filter).
   * - R5-8
     - Switching units at their gates would dump charge on ``ibs`` and
       ``pc``, starve every copy of MB for about 0.45 us and dip the
       outputs by about 30 %.
     - breaks the mode-change budget
     - No gate on ``ibs`` or ``pc`` is switched.
     - ``mode_hs`` prints the outputs' and the line's peaks at every edge.
     - ``mode_out_peak`` 0.12 to 0.34 % over the corners in the CI run of
       67a2d7d, met against 1 %.
   * - R5-3
     - ``benches/wake.sp`` explained its 10 ns step limit by a boost latch
       that was removed.
     - minor
     - The comment now says what the limit does: it resolves the wake-up
       times to 10 ns against their 5 us bound.
     - Reading.
   * - R5-9
     - ``make datasheet`` on a clean clone ran the main configuration and
       then failed its ``core`` part, since it read the drawn cells'
       reports, which only CI made.
     - breaks a user's command
     - ``make datasheet`` runs ``signoff run`` on ``signoff/nb_ssf.toml`` and
       ``signoff/nb_level.toml`` when their reports are missing beside the
       run.
     - ``make datasheet`` on the clone of the CI run of commit a7ff2c5 with
       both cells' reports taken away: both configurations ran (SIGNOFF
       PASS) and the ``core`` part was generated. A ``make datasheet`` with
       no run at all, which would also run the main configuration, was not
       repeated.

Changes after the review
------------------------

C1. The plan's plain M1 gave 570 ohm at tt in the first ``ac`` run, far
from its 170 ohm, because r_o1 at 5 uA is about 160 kohm. M1 became a
self-cascode and its replica in ``nb_level`` followed. The lower half keeps
80 to 100 mV of V_DS. R_out now reads 39 to 87 ohm and the span 330 to
490 mV over the corners and crossings.

C2. Revision 2 of the plan was built with these choices of ours: MN1 stays
a plain diode, the cascode bias nc comes from a replica of MN1 under a
replica of the sink cascode, MN2's cascode is eight cascode units wide, the
follower's cascodes are 2 um wide (not 4 um) so they keep room at
ss_fastp_hot, M2 is 0.7 um wide, and the line diode ML is 2.1 um wide.

C3. One more unit of MB with a cascode sources about 1 uA into the line, so
that M2 idles above M1's 5 uA. Without it a 2 uA step out of the line cut
M2's current by 60 % at ss_cold and the line took 202 ns to settle (225 ns
at 3 sigma). Supply current at tt is 17.3 uA against 16.3 uA.

C4. The level feed MF copies the follower's diode MB (gate ``ibs``) at
about 0.1 V overdrive, instead of the mirror's diode MD at 0.2 V, so that it
keeps saturated with ``lvf`` close to ``vdd``. ``nb_mirror`` takes ``ibs``
as a port (``nb_mirror vdd ibm ibs pc out1 out2 out3 out4 lvf``).

C5. The level generator runs two copies of its 1:5 replica on a 2 uA feed
(two MB units in ``nb_mirror``), which halves its resistance and so the
time constant that the 7.4 pF bypass makes with it on wake-up. The supply
current at tt rises from 17.4 uA to 18.4 uA. A latched boost of five MB
units was built with it and then removed, because it changed no wake time
(RX-4).

C6. The start-up's kick is shown on a release of ``pd`` at a steady supply,
where the plan shows it on the supply ramp too. On the ramp at ff from
about 50 C up, the NMOS pair's leakage starts the reference before either
half of the pull-up conducts.

C7. The kick device's current is set by a 50 kohm rppd resistor under it
(RX-3).

C8. The power-down buffer filters ``pd``: a slow first stage on a MOS
capacitor and a Schmitt trigger keep pulses up to 20 ns from the clamps
(RY-1).

C9. The kick device is short (2 um / 0.13 um) so that it leaks less into
``pg``, and the crossing of fast transistors with slow passives at 85 C and
1.08 V is a corner of the configuration (RY-2).

C10. Cc is 1.09 pF (27 um square) in place of 1.15 pF, so that the line
settles from a 2 uA step out of it about 8 ns sooner at the slow cold
corners, for about 0.4 points more overshoot (Design failures, Kick
settling under mismatch at its bound).

C11. The high-speed mode of revision 4 is built as the plan gives it
(``hs`` filtered like ``pd`` and gated with ``on`` into ``fast``, one half
of MB switched out in its drain, a second M2, part of Rz bypassed at
``vss``, a second stack of line diodes), with the choices that follow. The
bypassed part is 9 of the 24 kohm, set on the overshoot with ``hs`` high
under mismatch at ss_cold (Design failures, High-speed mode: damping with
half of Rz bypassed). The line's diodes are two stacks of four 12 um /
0.5 um devices, one switched in by XSL.

C12. The compensation branch runs x, Rz1, Cc, Rz2, ``vss``, with Cc's
bottom plate on z, in place of the plan's x, Cc, z, Rz, ``vss``. Drawn in
the plan's order, the bottom plate's 9.8 fF to the substrate sat across Rz
(Design failures, Compensation order as drawn).

C13. The second M2 is switched at its drain. At its source it floated in
low-power mode and the line model's fit failed (Design failures, Second
feedback device switched at its source). The line model carries the
capacitance from x to the line.

C14. The ``step``, ``kick`` and ``model`` benches run windows of 1.5 to
2 us after each edge, in place of 4 to 5 us, to keep CI within its time
with the rows of the second mode. At ss_cold and ss_fastp_cold the
overshoot moved by under 0.01 points, and at ss_cold and ff_slowp_cold the
kick settling by under 0.2 ns, in both modes. The model bench's own
response runs were not compared across the change.

Independent reviews of the changes
----------------------------------

C1 and C2 were reviewed together, C3 and C4 afterwards, and the power-down
change (the buffer, the clamps and footer, the start-up on ``nc``, C5 as
first built with its boost, and C6) last, each by a reviewer who had no part
in the change and who read the specification, the plan, its review and the
netlists, and ran simulations of their own with fixed seeds. Their figures
come from those runs. The power-down change was reviewed at commit ee4f596,
and RX-1 to RX-6 below are its findings. C5 to C7 in their final form were
reviewed again at commit 0512e1b by another reviewer with no part in them,
and RY-1 to RY-5 are that review's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - RV-1
     - The line moved -0.70 mV for 50 mV less supply at ss_fastp_cold, as
       the feed copied MD's 0.2 V overdrive and lost 1.3 % of its current.
     - breaks a row
     - C4, and ML at 2.1 um.
     - ``line_supply``: -0.39 mV at ss_fastp_cold, met.
   * - RV-2
     - Overshoot under mismatch reached 8.4 % at ss_fastp_cold, a corner
       the mismatch row did not run.
     - risks a row
     - ss_fastp_cold and ss_fastp_hot added to ``overshoot_mismatch``.
     - Met once the step bench's time step was corrected (R3-4).
   * - RV-3
     - Kick settling under mismatch had little margin, and ff_slowp_cold
       settles as slowly as ss_cold.
     - risks a row
     - ff_slowp_cold added to ``kick_settle_mismatch``, and C3.
     - 194 and 195 ns at 3 sigma, met.
   * - RV-4
     - The kick bench's change to steps from rest is what made ``kick``
       pass. A swing from 2 uA in straight to 2 uA out reads 10.2 mV and
       206 to 208 ns at ss_cold and ff_slowp_cold.
     - minor
     - The benches keep steps from rest, which is what the plan's "2 uA
       load steps both ways" asks. The reversing swing is stated in the
       README and is no row.
     - None.
   * - RV-5
     - Start-up t95 13.4 to 14.2 us at ss_hot and ss_fastp_hot, against the
       plan's 12 us budget, from the larger gate area on pg and ng.
     - minor
     - The 20 us row holds with 5.8 us to spare. The budget is missed and
       stated here.
     - ``startup``: 14.18 us at ss_hot at worst.
   * - RV-6
     - Output current at tt under mismatch spreads 3.0 % (sigma), so its
       3-sigma range reaches 1.102 uA against the 0.9 to 1.1 uA window.
     - minor
     - ``main_typical`` judges the nominal value. The spread goes into the
       datasheet.
     - ``mismatch`` at tt.
   * - RV-7
     - ``shelf_db`` reads 0.11 to 0.15 dB, measured up to the -3 dB
       frequency; at the gain peak the droop is under 0.05 dB.
     - minor
     - Stated under DR5. The measurement is kept.
     - ``ac``.
   * - RV-8
     - Comments and the README gave superseded figures.
     - minor
     - Comments on the self-cascode and MN2 now give the measured V_DS.
     - None.
   * - RW-1
     - With C3 the overshoot spread at ss_fastp_cold grows (8.42 % at
       3 sigma against 7.79 % without the unit), following how far x comes
       down to the line in the rising step (r = -0.89), not the reference
       current.
     - breaks a row
     - ML at 2.1 um gives M1C room (8.13 %). Without C3 the kick settling
       misses outright (202 ns), so the unit stays and the row is listed.
     - ``overshoot_mismatch``, met once the step bench's time step was
       corrected (R3-4).
   * - RW-2
     - ss_fastp_hot reads 7.98 to 8.18 % at 3 sigma and was not a corner of
       the mismatch row. M2 at about 6 uA raises x and takes room from the
       M3 cascodes.
     - risks a row
     - Corner added to ``overshoot_mismatch``.
     - Met once the step bench's time step was corrected (R3-4).
   * - RW-3
     - Kick settling at 3 sigma passes on the configuration's seeds but
       reads 202 and 204 ns on a second draw of seeds.
     - risks a row
     - The row is judged on its fixed seeds, as the specification asks.
       The thin margin is stated here.
     - ``kick_settle_mismatch``: 194 and 195 ns, met.
   * - RW-4
     - The line's move for 50 mV less supply reached -0.52 mV at 3 sigma
       at ss_fastp_cold, since a higher line leaves MF less room.
     - risks a row
     - ML at 2.1 um lowers the line. Mismatch row ``line_supply_mismatch``
       at ss_cold and ss_fastp_cold.
     - -0.46 mV at 3 sigma, met.
   * - RW-5
     - DR4's text, the block benches and the margin bench were out of date.
     - minor
     - Updated. The block benches feed the level generator from a copy of
       MB, and ``margin`` lists M4 and M4C.
     - None.
   * - RW-6
     - Rz drawn in five segments has eight more end contacts and reads
       about 2 % above the one-piece schematic.
     - minor
     - Stated beside XRz. Every row runs on the extracted layout.
     - None.
   * - RX-1
     - The drawn ``nb_level`` did not match its new schematic at the
       reviewed commit, so every extracted row failed in a clean clone.
     - blocks CI
     - ``nb_level`` redrawn, first with the boost and then without it.
     - ``signoff run signoff/nb_level.toml`` and every extracted row in CI.
     - SIGNOFF PASS, 1039 um2.
   * - RX-2
     - ``iout_supply`` read -0.317 % at ff_hot and -0.305 % at ff_hot_lowv
       with the sense device at 0.5 um / 8 um, whose higher sense node let
       the kick device leak 19 nA into ``pg``.
     - breaks an own row
     - Sense device back at 1 um / 4 um.
     - ``op`` at every corner.
     - -0.212 % at ff_hot_lowv and -0.165 % at ff_hot (CI run of commit
       6cb69b0).
   * - RX-3
     - On every release of ``pd`` the kick drove the outputs to 2.9 to 14.4
       times their running current and the line 13 to 82 mV high for about
       1 us, and no row bounded it.
     - risks the purpose
     - Kick current set by a 50 kohm rppd under the kick device (C7), after
       the trials in Design failures, Kick overdriving the reference on
       wake-up. Own rows ``wake_peak`` (outputs at most four times their
       running current) and ``wake_line_peak`` (5 mV).
     - ``wake`` prints ``wake_peak_pct`` and ``wake_line_peak_mv`` at every
       corner and crossing.
     - CI run of commit 6cb69b0: outputs 1.15 to 3.4 times their running
       current, the highest at ff_slowp_cold, and the line 1.5 mV at most.
   * - RX-4
     - The latched boost fell with ``lvf`` 75 to 178 mV past its level,
       disarmed itself at ff_hot and ff_hot_lowv before the reference ran,
       and changed no wake time by more than 0.01 us.
     - medium
     - Boost and latch removed (C5).
     - ``wake`` at every corner.
     - Wake-up 2.9 to 4.5 us without it (CI run of commit 6cb69b0).
   * - RX-5
     - The mode-change benches were named in the configuration but not
       committed.
     - minor
     - Committed with their measurement and tests.
     - ``make modes`` on a clean clone.
     - See the note Power-down and start-up records.
   * - RX-6
     - ``wake`` at a 20 ns step limit stopped a mismatch sample at
       ss_fastp_cold with "timestep too small" as the latch fell.
     - minor
     - The bench runs at a 10 ns limit, and the latch is gone.
     - 10 mismatch samples of ``wake`` at ss_cold and ss_hot.
     - See the note Power-down and start-up records.
   * - RY-1
     - A pulse of 2 to 10 ns on ``pd`` reset the reference, x and the line
       but took only 25 to 110 mV off ``lvf``, and the kick then lifted the
       line 5 to 14 mV for 5 ns and up to 53 mV for 2 ns, past
       ``wake_line_peak`` at every corner. The wake bench's 200 ns glitch
       never showed it.
     - risks the purpose
     - Glitch filter in ``nb_powerdown`` (C8). Bench ``mode_spike`` with
       pulses of 2 ns and 5 ns, and own rows ``spike_line_peak`` (5 mV) and
       ``spike_peak`` (300 %).
     - ``mode_spike`` at every corner and crossing in CI.
     - CI run of commit 6cb69b0: the line moves under 0.001 mV and the
       outputs under 2.4 % at every corner. Standalone runs of the buffer:
       no pulse up to 20 ns passes, and any that does is at least 18 ns
       long.
   * - RY-2
     - ``iout_supply`` read -0.264 % at ff with slow passives, 85 C and
       1.08 V, a crossing not in the configuration. The kick device leaked
       10 nA into ``pg`` there.
     - breaks an own row at a crossing
     - Kick device 2 um / 0.13 um, and the crossing added as
       ``ff_slowp_hot_lowv`` (C9).
     - Every row at the new corner in CI.
     - -0.229 % there in the CI run of commit 6cb69b0.
   * - RY-3
     - The planted faults on the start-up drove a gate from ``on``, which
       ``nb_startup`` has no port for, so they planted a floating gate, and
       one patch applied only with fuzz.
     - minor, test integrity
     - ``pullup_open`` and ``sense_clamp_open`` wire the gates to ``vdd``
       and ``vss``.
     - The faults in CI.
     - Both caught: the sense peak stays under 6 mV at every corner tried,
       and the off current reads 8 to 12 uA at tt and the cold corners.
   * - RY-4
     - signoff read ``wake_line_peak`` as "not measured" at corners where it
       is under a thirtieth of its bound, as if a unit prefix were missing.
     - minor
     - The wake bench and the short-pulse bench list such figures in
       ``as_printed``.
     - ``make sim`` at ss_cold.
     - Read as printed.
   * - RY-5
     - Design failures gave the kick at a steady supply as 0.52 to 0.73 V,
       and R4-4 gave an output as the last to settle at ss_cold.
     - minor, docs
     - Corrected: 0.64 to 0.98 V once the kick ran through its resistor,
       and at ss_cold the line settles last.
     - None.
     - Corrected.

Reviews of the high-speed mode
------------------------------

The mode as first built (C11, with the branch in the plan's order and M2b
switched at its source) was reviewed at commit 3c73f97 by a reviewer who had
no part in it, on the schematic, with runs of their own. RZ-1 to RZ-7 are
its findings. C12 and C13 were then reviewed at commit 5a85fbe, with the
drawn cells extracted, by another reviewer with no part in them, and RH-1
onwards are that review's findings. RD-1 is a review of the documents
against the circuit at commit 1553940.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - RZ-1
     - ``line_impedance_1mhz_mismatch_hs`` at ss_cold reads 399 ohm at
       mean plus 3 sigma of 20 samples against 350 ohm (nominal 331 ohm,
       sigma 21 ohm).
     - breaks an own row
     - None found. Three attempts and a sensitivity run put the spread on
       the reference's MN1, MB's kept half and the sink MSS (Design
       failures, High-speed mode: line impedance at 1 MHz under mismatch).
     - The row in CI, listed in ``signoff/pending``. CI run of 67a2d7d: 390
       ohm.
   * - RZ-2
     - ``step`` with ``hs`` high at ss_fastp_cold reads 8.92 % at mean plus
       3 sigma of 10 samples (nominal 7.62 %), a corner that no row with
       ``hs`` high ran.
     - breaks the plan's 8 % target
     - ``overshoot_mismatch_hs`` runs at ss_fastp_cold and ss_fastp_hot as
       well. More of Rz in high-speed mode made it worse. C12 took back
       what the drawn branch had added.
     - The row in CI. CI run of 67a2d7d: 8.27 % at ss_cold, 10.2 % at
       ss_fastp_cold, 11.1 % at ss_fastp_hot, missed and listed.
   * - RZ-3
     - With ``hs`` high the M3 units keep 8 mV beyond saturation at
       ss_cold (24 mV at tt), since they carry twice the current under the
       same cascode bias.
     - margin under the plan's 50 mV
     - None: switching ``pc`` is what R5-8 rules out, and a wider cascode
       loads x (R5-7). Recorded in ``stack_margin``.
     - ``margin`` with ``hs`` high at every corner (schematic, commit
       6b3c43d, and again on b5fa089: 8.3 mV). Every nominal row with ``hs``
       high holds.
   * - RZ-4
     - The ``margin`` bench still probed MB by its old name and stopped at
       every corner.
     - breaks a bench
     - It reads MBa and M2b.
     - ``margin`` at every corner in both modes.
   * - RZ-5
     - A wake-up with ``hs`` held high overshoots the line by 6.1 mV at tt
       and ff_hot, against 0.6 and 1.4 mV in low-power mode and the own
       5 mV ``wake_line_peak`` row, and the power-down buffer's comment said
       the switches stay in low-power mode on the way out of power-down.
     - a transition that misbehaves
     - The comment now says that ``fast`` rises with ``on``. No fix in the
       circuit: holding ``fast`` low until the line settles would make the
       mode change later, a step of up to 30 mV. Listed in
       ``signoff/pending`` as ``wake_line_peak_hs``.
     - ``wake`` with ``hs`` high in CI, ``mode_glitch`` with ``hs`` high in
       ``make modes``: up to 9.4 mV at ff_slowp_cold.
   * - RZ-6
     - The README had no ``hs`` in its ports and port order.
     - minor, docs
     - Added, with a section on the mode.
     - None.
   * - RZ-7
     - This note had no rows for R5-4 to R5-8.
     - minor, docs
     - Added above.
     - None.
   * - RH-1
     - With ``hs`` high the extracted overshoot reads 9.07 % at
       ss_fastp_cold and 9.64 % at ss_fastp_hot, over the plan's 8 % and
       0.36 points under the specification's 10 % at ss_fastp_hot, against
       7.75 % on the schematic.
     - breaks the plan's 8 % target
     - x reaches Rz1 on Metal4 (RH-2), which takes about 0.1 point off.
       Nothing more was found in the time: Rz and Cc trade the two modes'
       rows against each other. ``overshoot_mismatch_hs`` is listed in
       ``signoff/pending``.
     - ``overshoot_hs`` and ``overshoot_mismatch_hs`` in CI. CI run of
       67a2d7d: nominal 8.99 and 9.57 %, at 3 sigma 10.2 and 11.1 %.
   * - RH-2
     - x and the line coupled by 2.84 fF as drawn (1.63 fF before), from
       the x track's Metal3 run to Rz beside the line track. Without that
       capacitor the overshoot at ss_fastp_cold with ``hs`` high read
       8.63 % in place of 9.07 %.
     - part of RH-1
     - x goes down to Rz1 on Metal4 from the x bus and runs beside no line
       track: 2.34 fF.
     - ``signoff extract`` of ``nb_ssf``. ``step`` at ss_fastp_cold and
       ss_fastp_hot: 7.45 and 6.60 % in low-power mode, 8.99 and 9.57 %
       with ``hs`` high.
   * - RH-3
     - ``overshoot_mismatch`` in low-power mode at ss_fastp_cold projects
       to about 8.1 % at 3 sigma from a nominal 7.54 %.
     - risks a row once met (calculation)
     - RH-2. The 20 samples run in CI.
     - CI run of 67a2d7d: 7.95 % at 3 sigma, met.
   * - RH-4
     - The README described the branch and M2b before the change.
     - minor, docs
     - Corrected.
     - None.
   * - RH-5
     - This note and the README lacked the R5 rows and the departure from
       the plan's order, and Design failures lacked the record behind it.
     - minor, docs
     - Added (C11 to C14, Design failures, Compensation order as drawn).
     - None.
   * - RH-6
     - The note High-speed mode records asks for 1.5 us where its own table
       reads 1.51 us, and its runs precede C12 and C13.
     - minor, docs
     - The note gives 1.6 us and says which circuit its runs are of.
     - None.
   * - RD-1
     - The filter delays on ``pd`` and ``hs`` were wrong, the datasheet
       lacked ``hs``, and no document said that the 1 pF compensates the
       follower or what current the line sources.
     - minor, docs
     - Corrected from runs of commit 1553940.
     - None.
