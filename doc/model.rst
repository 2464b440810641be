Line model
==========

The line model (``model/nb_line.va``) is continuous-time Verilog-A,
compiled with OpenVAF. It stands in for the follower and the level
generator in records too long for the transistors, and it is fitted anew at
every corner from the extracted core's own responses at that corner.

Equations
---------

The model follows the loop's three nodes: the line, the follower's drain x
and the node z between Rz and Cc. Around the operating point the currents
are

- M1, from x into the line:
  i1 = max(0, I1 + g_in (v_in - V_in) - G1 (v_line - V_line)), where g_in
  is g_m1 and G1 is g_m1 + g_mb1, since M1's body sits at ground,
- M3, into x: I1,
- x to ground: g_x (v_x - V_x) + C_x dv_x/dt, and Rz to z, where Cc sits,
- x to the line: C_xl dv/dt, M2's gate-to-drain capacitance with the wiring
  between the two nodes,
- M2, out of the line: i2 = max(0, I2 + g_m2 (v_x - V_x)),
- the line bias unit, into the line: I2 - I1,
- the line's own conductance and capacitance, load excluded.

The two clamps show the one-sided slewing. The line can source at most I2,
the point where M2 turns off, and M1 turns off when the line jumps above
its input. M1's current also falls to zero as x comes down to within four
thermal voltages of the line, where M1 leaves saturation. Without that
limit x would run away below the line once M2 is off.

The input network sits ahead of the follower: the level generator's open
voltage behind its output resistance, its bypass on ``lvf``, and M1's gate
capacitance from the input to the line. A bench puts its input source
between ``lvf`` and ``in``, as the core's benches do.

Fit
---

The model bench (``model`` in the main configuration) runs
``model/core.sp`` on the whole circuit, with ``nb_ssf`` and ``nb_level``
extracted, and fits every parameter from it.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameters
     - From
   * - V_in, V_line, V_x, level
     - Operating point
   * - G1/g_in
     - The x node's admittance, which must be the same whether the input or
       a current into the line drives the loop
   * - g_in, g_m2, C_gs, C_xl, the line's g and C
     - Least squares on the line's current balance over both runs, from
       1 kHz to half the core's bandwidth
   * - g_x
     - The core's output resistance at 1 kHz
   * - C_x, Rz, Cc
     - The x node's admittance over the same band: a search for Rz Cc and
       least squares for C_x and Cc at each trial
   * - Level generator R and C
     - A current into ``lvf``
   * - Load's own g and C
     - A copy of the load on a source at the line's level, taken off the
       line's, so that the real load goes back on the model
   * - I1, I2
     - DC sweeps: current out of x until the line has risen 100 mV, and out
       of the line until it has fallen 100 mV

The fitting code is ``model/fit.tcl``. Its tests fit responses of the
small-signal network with known parameters (including an Rz-Cc network a
decade faster, x coupled to the line by 3 fF and a feedback device of the
wrong sign), and refuse missing,
garbled and incomplete files.

The bench then simulates the core and the model in ``model/response.sp``
with the same load and stimuli (a 50 mV input step up and down, then 2 uA
load steps into and out of the line) and prints the bandwidth error, which
the specification bounds at 15 %, and beside it each view's line impedance
at 1 kHz and 1 MHz, overshoot and kick peak, and the fitted parameters.
The datasheet's section Model against core lists them at every corner from
the CI run.

Where the model departs from the core
-------------------------------------

Figures here come from the CI run of commit efa22d7 (``signoff run`` in
``.ci/run`` on a clean clone).

- The model's bandwidth reads 0.7 to 5.4 % below the core's, most at the
  fast hot corners. Above half the bandwidth, capacitances that the model
  leaves out (M1C's gate to x, M2's gate to the line) take over.
- The line impedance at 1 kHz and 1 MHz agrees within 1 % at every corner,
  and the 2 uA kick peak within 0.1 mV.
- The overshoot differs by up to 1.0 point of 4.5 to 6.8 %, the model's
  lower except at the fast hot corners. M1 is weakly inverted, so its
  current on a falling input step decays exponentially where the model's
  falls linearly to its clamp.
- Under switched-capacitor kickback at ss_cold, where almost every connect
  pulls the line down by 50 mV and more, the model's settling error reads
  about 30 % below the core's (the note Line under switched-capacitor
  kickback, section What agrees and what does not). At tt they agree within
  0.1 mV.

A planted fault that moves the model
------------------------------------

The fault ``cc_four_units`` splits Cc into four units in parallel and
leaves each at the single unit's size, so Cc is four times its value in
the schematic and the layout (4.6 pF in place of 1.15 pF when the figures
below were made, 4.4 pF in place of 1.09 pF now). It fails the row ``line_impedance_1mhz``
in the sign-off run. ``make fault-model CORNER=tt`` runs the model bench on
a copy of the tree with the fault applied. At commit 8420f62 it read:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure at tt
     - Design
     - Fault
   * - Fitted Cc, pF
     - 1.176
     - 4.689
   * - Fitted Rz, kohm
     - 25.06
     - 24.53
   * - Model line impedance at 1 MHz, ohm
     - 760.3
     - 2026.5
   * - Core line impedance at 1 MHz, ohm
     - 756.3
     - 2034.2
   * - Model bandwidth, MHz
     - 65.66
     - 64.53
   * - Bandwidth error, %
     - -2.88
     - -3.43

The fitted Cc moves by a factor of 3.99 and the model's impedance at 1 MHz
by 2.67, as the core's does (2.69). The bandwidth, input to line, barely
moves, since the input path does not go through the slow pole. The design
column is the model bench at tt in the CI run of the same commit.
