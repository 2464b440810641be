Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
by hand calculation from the kit's model files. A second review of the plan
and the specification added case R2-1. Each finding below keeps its failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. Results name the bench and corner that produced them. They are
schematic figures from ``signoff run signoff/nipper_bias.toml``, since the
core is not drawn yet.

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
     - Overshoot 4.4 % and peaking 0.33 dB at worst (ss_cold). With the
       fault, 12.0 to 13.1 % at every corner and 0.94 (ff_hot) to 1.12 dB,
       and both rows fail.
   * - DR2
     - MB and M3 at 0.25 V overdrive and a strongly inverted M2 leave no x
       that fits both cold and hot, and R_out reaches 0.9 kohm at ss_hot.
     - risks output resistance, span
     - MB and M3 at 0.1 V overdrive, M2 short and narrow. The self-cascode M1
       (see C1) needs only about 0.3 V from x to the line.
     - ``margin`` bench at every corner. ``ac`` and ``span`` at ss_hot and
       the crossing ss_fastp_hot.
     - R_out 107 ohm at ss_hot and 98 ohm at ss_fastp_hot, span 446 and
       455 mV. The margin bench reads 24 mV on MD and MU at ss_cold and
       33 mV on M2 at ff_hot, short of the plan's 50 mV. Listed in
       ``signoff/pending``.
   * - DR3
     - Output compliance of vdd - 0.35 V holds at ss_cold only.
     - minor (datasheet)
     - Compliance stated per corner.
     - Compliance sweep of out1, for the datasheet.
     - Not built. Listed in ``signoff/pending``.
   * - DR4
     - A cascoded copy cannot feed ``lvf`` at ss_cold, and the line then
       follows the supply.
     - breaks the budget
     - Plain PMOS feed (2 um / 4 um) with no cascode.
     - ``op`` prints the feed current and the line's move for 50 mV less
       supply at every corner.
     - The feed equals the reference copy within 3 % at every corner and
       keeps 69 mV beyond saturation at ss_cold. The line moves 1.5 to
       2.8 mV. The plan's 0.95 uA assumed a 1 uA reference at every corner,
       while the beta multiplier gives 0.59 uA at ss_cold.
   * - DR5
     - A bypass of ten times M1's gate capacitance makes a 0.8 dB shelf that
       hides a zeta = 1 loop.
     - masks peaking, overshoot
     - MOS capacitor of 7.4 pF on ``lvf``, over 100 times the 63 fF of M1
       and M1C at tt. ``ac`` prints ``shelf_db``. The ``kick`` bench steps
       the line from the load side.
     - Shelf 0.07 to 0.09 dB. The zeta = 1 fault reads 1.12 dB at ss_cold
       and ss_hot, 1.02 to 1.08 dB at ff_cold and tt and 0.94 dB at ff_hot,
       so the plan's 1.1 dB holds at the slow corners only, and the 1 dB row
       fails. ``kick`` is printed at every corner.
   * - DR6
     - A model with a flat R_out makes kickback records 15 to 180 times too
       fast.
     - minor for CI, wrong records
     - Two-node loop model with one-sided clamps and the input network.
     - ``model`` bench.
     - Not built. Listed in ``signoff/pending``.
   * - DR7
     - A reference stuck at zero still shows a t95 near 10 us, and a
       start-up that never lets go shifts the current unnoticed.
     - risks a false start-up pass
     - Start-up senses the zero-current state. t95 is printed only when the
       final copy lies within 0.5 to 2 uA. Every bench from an operating
       point prints the reference copy.
     - ``startup`` at every corner with the start-up's residual current.
       Planted fault ``weak_release`` must fail a row.
     - t95 9.2 to 9.4 us. Residual 0.06 uA at ss_cold, 0.10 uA at ff_hot,
       0.13 uA at ff_cold. The fault runs the reference at 10.4 uA at tt and
       fails ``main_typical``.
   * - DR8
     - Loop gain 30 on 5.2 kohm gives 170 ohm, not 150 ohm.
     - minor
     - Target restated as 170 ohm.
     - ``ac`` at tt.
     - 74 ohm at tt.
   * - DR9
     - The mismatch estimate left out the width term.
     - minor
     - Estimate corrected to 3.2 % at 3 sigma.
     - ``mismatch``, 50 fixed-seed samples at tt.
     - 3.3 %, 2.7 % and 3.0 % at 3 sigma.
   * - DR10
     - M2's floor is tightest at ff_hot, where the line is lowest.
     - minor
     - M2 short and narrow, line set about 0.3 V below x.
     - ``margin`` and ``span`` at ff_hot.
     - M2 keeps 33 mV at ff_hot. Span 376 mV at ff_hot and 355 mV at
       ff_hot_lowv.
   * - DR11
     - CI time was estimated, not measured.
     - minor
     - One timed whole run.
     - Timed ``.ci/run`` on a clean clone.
     - 37 s on a clean clone with an empty HOME, recorded in the README.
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
     - Comes with the layout.
     - Confirmed for the current setup: ``signoff run`` reports these rows
       as met on the schematic. Not built, and listed in ``signoff/pending``
       with the schematic figures.

Change after the review
-----------------------

C1. The plan's plain M1 gave 570 ohm at tt in the first ``ac`` run, far
from its 170 ohm, because r_o1 at 5 uA is about 160 kohm. M1 became a
self-cascode and its replica in ``nb_level`` followed. This change has not
had an independent review. It is covered by the same benches (R_out 47 to
107 ohm, span 355 to 477 mV over the locked corners and the crossings).
