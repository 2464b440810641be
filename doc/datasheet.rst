NIPPER-BIAS datasheet
=====================

NIPPER-BIAS is a bias generator for the analog peripherals of a
microcontroller on IHP SG13G2 at 1.2 V. It sources four cascoded 1 uA
currents into the peripherals' NMOS mirrors and holds their shared
low-reference line at 500 ohm or less, on about 17 uA in all at typical
(``supply_current`` below).

The line is the low reference of the peripherals' switched-capacitor loads.
Their kickback has to settle within a clock phase, so we hold the line
low-ohmic well beyond 1 kHz, up to the kickback's frequencies, and let it
recover from 2 uA load steps within 200 ns. A super source follower drives
the line from 5 uA, and its local loop divides the follower's output
resistance by the loop gain. Its input comes from a diode stack that
replicates the follower, so the line tracks the follower's own V_GS over
process and temperature.

Every figure in this datasheet comes from a sign-off run of the whole
circuit. The follower (``nb_ssf``) and the level generator (``nb_level``)
are simulated from their extracted layout and the other four blocks as
schematics. Each table says which run it was generated from, and each
figure is tagged with its view (extracted, schematic or model).

Block diagram
-------------

::

      pd --> nb_powerdown --> on, off (to every block)

               nb_startup
                   | nc, pg
      +------------+----------------------------+
      | nb_reference  beta multiplier, rppd,    |
      |               cascoded sinks            |
      +----+--------------+----------------+----+
           | ibm          | pc             | ibs
           v              v (both)         v
      +-----------+    ibs          +------------------------+
      | nb_mirror |<----------------| nb_ssf                 |
      | MD, 4 x MU|--> out1..out4   | MB, 5 x M3, line bias, |--> line
      | feed MF   |                 | M1/M1C, M2, Rz + Cc    |
      +-----+-----+                 +-----------^------------+
            | lvf    +----------+               | in
            +------->| nb_level |---------------+
                     +----------+   (lvf = in at the top level)

The reference (``nb_reference``) is a beta multiplier with a weakly inverted
K = 8 NMOS pair and one rppd resistor. It sinks 1 uA each for the peripheral
mirror (``ibm``) and the follower (``ibs``), and gives the PMOS cascode bias
``pc``. The start-up (``nb_startup``) senses the zero-current state on the
sink cascodes' gate ``nc`` and pulls the PMOS gates down until the
reference runs. The mirror (``nb_mirror``) copies ``ibm`` into the four
outputs and feeds the level generator from two copies of the follower's
diode. The level generator (``nb_level``) runs two replicas of the follower
on that 2 uA feed, and its ``lvf`` is clamped while powered down. The
follower (``nb_ssf``) holds M1 at 5 uA and drives the line. The power-down
buffer (``nb_powerdown``) turns ``pd`` into ``on`` and ``off``, which drive
the clamps of every block.

Ports
-----

The top level is ``nipper_bias`` in ``cells/nipper_bias.sp``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
   * - ``vss``
     - ground
     - Ground and substrate
   * - ``line``
     - output
     - Shared low reference of the peripherals' switched-capacitor loads.
       Its level at each corner is the row ``main_corners``.
   * - ``out1`` to ``out4``
     - output
     - 1 uA at typical, sourced into the peripherals' NMOS mirror diodes.
       The reference is a constant-gm design, so the current follows
       temperature (``iref_final_ua`` under Start-up). No current while
       powered down.
   * - ``pd``
     - input
     - Power-down, CMOS level in the ``vdd`` domain, high = off. The line
       is pulled to ``vss`` while powered down.

The port order is ``nipper_bias vdd vss line out1 out2 out3 out4 pd``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Line load
     - 1 pF of cap_cmim (25.82 um x 25.82 um) and four gates of the
       peripherals' input devices (sg13_lv_nmos 4 um / 0.5 um)
   * - Output load
     - One NMOS mirror diode per output (sg13_lv_nmos 2 um / 2 um)

The benches load the circuit as in ``benches/loads.sp`` and feed it from the
supply through 1 ohm. We characterise it at the five corners of the
specification and at four crossings of process, passives, supply and
temperature.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16 28

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ``tt``
     - typical
     - 1.2
     - 27
     - typical
   * - ``ss_cold``
     - slow
     - 1.08
     - -40
     - slow (wcs)
   * - ``ss_hot``
     - slow
     - 1.08
     - 85
     - slow (wcs)
   * - ``ff_cold``
     - fast
     - 1.32
     - -40
     - fast (bcs)
   * - ``ff_hot``
     - fast
     - 1.32
     - 85
     - fast (bcs)
   * - ``ss_fastp_cold``
     - slow
     - 1.08
     - -40
     - fast (bcs)
   * - ``ss_fastp_hot``
     - slow
     - 1.08
     - 85
     - fast (bcs)
   * - ``ff_hot_lowv``
     - fast
     - 1.08
     - 85
     - fast (bcs)
   * - ``ff_slowp_cold``
     - fast
     - 1.32
     - -40
     - slow (wcs)

Electrical characteristics
--------------------------

Each row of the specification and each of our own rows, at every corner. A
row that the specification binds at typical alone reads "tt only" elsewhere,
and a mismatch row reads "not bound" at the corners where it does not run.
A mismatch row gives mean minus and plus 3 sigma of its fixed-seed samples.
The stretch rows are printed and gate nothing. ``model_bandwidth`` compares
the Verilog-A model with the extracted core, and is tagged model.

.. generated by make datasheet: characteristics

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 11:07 UTC.

============================ ============================ ==== =============== ================= ================ ========= ========= ================== ============== =========== ============== =========
Row                          Limit                        Unit tt              ss_cold           ss_hot           ff_cold   ff_hot    ss_fastp_cold      ss_fastp_hot   ff_hot_lowv ff_slowp_cold  View
============================ ============================ ==== =============== ================= ================ ========= ========= ================== ============== =========== ============== =========
supply_current               at most 30                   uA   17.34           tt only           tt only          tt only   tt only   tt only            tt only        tt only     tt only        extracted
output_resistance            at most 500                  ohm  64.58           43.51             84.06            43.99     85.68     38.84              75.23          86.55       49.31          extracted
bandwidth                    at least 5                   MHz  67.73           50.95             62.13            71.93     87.82     72.51              87.64          86.3        50.32          extracted
peaking                      at most 1                    dB   0.2855          0.3456            0.2502           0.3435    0.1994    0.3735             0.2814         0.2027      0.3178         extracted
overshoot                    at most 10                   %    5.365           6.471             4.795            6.287     4.498     6.775              5.59           4.538       6.095          extracted
low_resistance_span          at least 200                 mV   419.6           481.2             422.6            412.4     334.8     490.3              436.6          329.6       399.8          extracted
startup                      at most 20                   us   6.762           7.437             14.18            5.197     7.01      7.438              13.76          7.345       5.193          extracted
mismatch_12                  at least -5, at most 5       %    -3.29 to 3.184  tt only           tt only          tt only   tt only   tt only            tt only        tt only     tt only        extracted
mismatch_23                  at least -5, at most 5       %    -2.966 to 2.776 tt only           tt only          tt only   tt only   tt only            tt only        tt only     tt only        extracted
mismatch_34                  at least -5, at most 5       %    -2.798 to 3.024 tt only           tt only          tt only   tt only   tt only            tt only        tt only     tt only        extracted
main_typical                 at least 0.9, at most 1.1    uA   1.012           tt only           tt only          tt only   tt only   tt only            tt only        tt only     tt only        extracted
main_corners                 at least 0.15, at most 0.55  V    0.298           0.3904            0.3098           0.2902    0.2141    0.3967             0.3202         0.2133      0.2836         extracted
model_bandwidth              at least -15, at most 15     %    -2.883          -0.8857           -3.338           -2.208    -5.401    -2.29              -5.158         -5          -0.6997        model
supply_current_stretch       at most 20 (stretch)         uA   17.34           tt only           tt only          tt only   tt only   tt only            tt only        tt only     tt only        extracted
output_resistance_stretch    at most 200 (stretch)        ohm  64.58           tt only           tt only          tt only   tt only   tt only            tt only        tt only     tt only        extracted
line_impedance_1mhz          at most 1500                 ohm  756.3           1089              882.8            665.1     535.3     662                538.3          544.3       1098           extracted
kick_peak                    at most 10                   mV   5.186           6.092             5.267            5.301     4.534     5.334              4.652          4.594       6.081          extracted
kick_settle                  at most 200                  ns   119.6           172.1             138.7            105.6     86.44     105.3              86.64          87.31       173            extracted
overshoot_design             at most 8                    %    5.365           6.471             4.795            6.287     4.498     6.775              5.59           4.538       6.095          extracted
iout_supply                  at least -0.25, at most 0.25 %    -0.1637         -0.2179           -0.2011          -0.1384   -0.1805   -0.2178            -0.2044        -0.2302     -0.1378        extracted
line_supply                  at least -0.5, at most 0.5   mV   -0.1589         -0.3407           -0.2301          -0.1201   -0.1417   -0.3947            -0.2583        -0.189      -0.1126        extracted
out1_headroom                at most 0.6                  V    0.2476          0.1879            0.2812           0.2079    0.3064    0.2026             0.3047         0.3014      0.1927         extracted
output_resistance_mismatch   at most 500                  ohm  not bound       39.52 to 48.49    72.55 to 98.11   not bound not bound not bound          not bound      not bound   not bound      extracted
overshoot_mismatch           at most 8                    %    not bound       5.95 to 6.93      4.595 to 4.966   not bound not bound 6.307 to 7.248     5.339 to 5.891 not bound   not bound      extracted
line_impedance_1mhz_mismatch at most 1500                 ohm  not bound       882.6 to 1275     779.9 to 976.7   not bound not bound not bound          not bound      not bound   not bound      extracted
kick_settle_mismatch         at most 200                  ns   not bound       148.5 to 193.8    128.8 to 147.6   not bound not bound not bound          not bound      not bound   148.8 to 195.2 extracted
line_level_mismatch          at least 0.15, at most 0.55  V    not bound       0.3655 to 0.4171  0.2861 to 0.3351 not bound not bound not bound          not bound      not bound   not bound      extracted
line_supply_mismatch         at least -0.5, at most 0.5   mV   not bound       -0.3921 to -0.293 not bound        not bound not bound -0.4642 to -0.3305 not bound      not bound   not bound      extracted
============================ ============================ ==== =============== ================= ================ ========= ========= ================== ============== =========== ============== =========

.. end of generated part

Line window and output compliance
---------------------------------

The follower holds the line low-ohmic only within a window of line levels.
M2's gate is the follower's drain x, so x sits at V_GS2 above ground. M2
needs its V_DSAT below the line, and M1 with its cascode half needs room
between x and the line. The window is then V_DSAT2 below and V_GS2 minus
what the self-cascode M1 needs above, and M2's V_GS sets its top. The span
bench sweeps the follower's input 0.4 V either side of the level
generator's output, once with no load and once with 1 uA into the line,
and takes the output resistance at each point from the difference. The
window is the longest run of points at 500 ohm or less.

.. generated by make datasheet: window

.. image:: line_span.png
   :alt: Line output resistance against line level, generated by make datasheet from efa22d7

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 11:07 UTC.

================= ==== ======== ======= ====== ======= ======= ============= ============ =========== ============= =========
Figure            Unit tt       ss_cold ss_hot ff_cold ff_hot  ss_fastp_cold ss_fastp_hot ff_hot_lowv ff_slowp_cold View
================= ==== ======== ======= ====== ======= ======= ============= ============ =========== ============= =========
span.span_low_v   V    0.009659 0.03133 0.0179 0.00659 0.01234 0.03752       0.02294      0.01679     0.00538       extracted
span.span_high_v  V    0.4293   0.5126  0.4405 0.419   0.3471  0.5278        0.4596       0.3464      0.4052        extracted
span.span_mv      mV   419.6    481.2   422.6  412.4   334.8   490.3         436.6        329.6       399.8         extracted
span.rout_min_ohm ohm  45.07    26.23   58.19  31.22   72.56   23.98         54.26        73.49       34.46         extracted
================= ==== ======== ======= ====== ======= ======= ============= ============ =========== ============= =========

.. end of generated part

The ``compliance`` bench drives ``out1`` from a voltage source through its
ammeter, after the same supply ramp as ``op``, and ramps it slowly from 0 V
to ``vdd``, while the other outputs keep their diode loads. The compliance
is the highest voltage on ``out1`` at which its current stays within 1 % of
its value at the voltage that a peripheral's own diode sets (read on
``out2``), and the headroom is ``vdd`` less that. Our own row
``out1_headroom`` holds the headroom to 0.6 V at every corner. In the run
below the cascoded outputs need at most 0.31 V below ``vdd``
(ss_fastp_hot), so a peripheral can sit its mirror diode anywhere up to
about 0.77 V at 1.08 V.

.. generated by make datasheet: compliance

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 11:07 UTC.

============================ ==== ====== ======= ====== ======= ====== ============= ============ =========== ============= =========
Figure                       Unit tt     ss_cold ss_hot ff_cold ff_hot ss_fastp_cold ss_fastp_hot ff_hot_lowv ff_slowp_cold View
============================ ==== ====== ======= ====== ======= ====== ============= ============ =========== ============= =========
compliance.out1_compliance_v V    0.9524 0.8921  0.7987 1.112   1.014  0.8774        0.7753       0.7786      1.127         extracted
compliance.out1_headroom_v   V    0.2476 0.1879  0.2812 0.2079  0.3064 0.2026        0.3047       0.3014      0.1927        extracted
compliance.out1_ua           uA   1.012  0.7022  1.088  0.8885  1.403  0.8798        1.374        1.39        0.7102        extracted
============================ ==== ====== ======= ====== ======= ====== ============= ============ =========== ============= =========

.. end of generated part

Line impedance against frequency
--------------------------------

The ``ac`` bench drives 1 A of AC current into the line with the input
quiet, from 1 kHz to 1 GHz at 40 points a decade. ``rout_ohm`` is the
impedance at 1 kHz and ``z_1mhz_ohm`` at 1 MHz. ``z_500_khz`` is the lowest
frequency at which the impedance rises through 500 ohm, interpolated on log
scales, in kHz. Above the loop's slow pole the line turns inductive, and the
Rz-Cc network holds that pole high enough for the kickback.

.. generated by make datasheet: impedance

.. image:: line_impedance.png
   :alt: Line impedance against frequency, generated by make datasheet from efa22d7

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 11:07 UTC.

============= ==== ===== ======= ====== ======= ====== ============= ============ =========== ============= =========
Figure        Unit tt    ss_cold ss_hot ff_cold ff_hot ss_fastp_cold ss_fastp_hot ff_hot_lowv ff_slowp_cold View
============= ==== ===== ======= ====== ======= ====== ============= ============ =========== ============= =========
ac.rout_ohm   ohm  64.58 43.51   84.06  43.99   85.68  38.84         75.23        86.55       49.31         extracted
ac.z_1mhz_ohm ohm  756.3 1089    882.8  665.1   535.3  662           538.3        544.3       1098          extracted
ac.z_500_khz  kHz  639.6 433.6   536.3  738.1   927.8  742.1         922.7        910.9       429.1         extracted
============= ==== ===== ======= ====== ======= ====== ============= ============ =========== ============= =========

.. end of generated part

Kick response
-------------

The ``kick`` bench steps a load current of 2 uA into the line at 2 us,
back to rest at 7 us and 2 uA out of the line at 9 us, each with a 1 ns
edge, with the input quiet. The peak is the largest deviation from the
line's value at the edge. The settling time runs from the edge until the
line stays within 0.5 mV of its final value, and the shift is the final
value minus the value before the edge. A load that swings straight from
2 uA in to 2 uA out is not a case of the bench.

.. generated by make datasheet: kick

.. image:: line_kick.png
   :alt: Line on 2 uA load steps, generated by make datasheet from efa22d7

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 11:07 UTC.

======================= ==== ======= ======== ======= ======== ======= ============= ============ =========== ============= =========
Figure                  Unit tt      ss_cold  ss_hot  ff_cold  ff_hot  ss_fastp_cold ss_fastp_hot ff_hot_lowv ff_slowp_cold View
======================= ==== ======= ======== ======= ======== ======= ============= ============ =========== ============= =========
kick.kick_in_peak_mv    mV   5.186   6.092    5.237   5.301    4.516   5.334         4.652        4.582       6.081         extracted
kick.kick_in_settle_ns  ns   99.04   126.9    117.5   84       76.65   83.5          76.31        77.29       128           extracted
kick.kick_in_shift_mv   mV   0.09638 0.05819  0.1334  0.0574   0.1366  0.04878       0.1179       0.1381      0.06762       extracted
kick.kick_out_peak_mv   mV   5.169   5.995    5.267   5.208    4.534   5.228         4.648        4.594       5.996         extracted
kick.kick_out_settle_ns ns   119.6   172.1    138.7   105.6    86.44   105.3         86.64        87.31       173           extracted
kick.kick_out_shift_mv  mV   -0.1329 -0.09309 -0.1785 -0.08427 -0.1714 -0.07182      -0.148       -0.1735     -0.1073       extracted
======================= ==== ======= ======== ======= ======== ======= ============= ============ =========== ============= =========

.. end of generated part

50 mV step
----------

The ``step`` bench puts a source between the level generator and the
follower's input and steps it 50 mV up at 2 us and back down at 6 us, with
1 ns edges, so the generator's own impedance stays in the path. Overshoot is
read on each edge, with a 0.5 ns step limit, where it has converged (Design
failures, section Overshoot read high from a coarse time step).
``x_line_min_up_mv`` and ``x_line_min_down_mv`` are the
least voltage from x to the line during each step, the room left to M1 and
its cascode half. The small-signal bandwidth and peaking, input to line,
come from the ``ac`` bench.

.. generated by make datasheet: step

.. image:: line_step.png
   :alt: Line on 50 mV input steps, generated by make datasheet from efa22d7

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 11:07 UTC.

======================= ==== ====== ======= ====== ======= ====== ============= ============ =========== ============= =========
Figure                  Unit tt     ss_cold ss_hot ff_cold ff_hot ss_fastp_cold ss_fastp_hot ff_hot_lowv ff_slowp_cold View
======================= ==== ====== ======= ====== ======= ====== ============= ============ =========== ============= =========
step.overshoot_up_pct   %    5.365  6.471   4.795  6.287   4.498  6.775         5.59         4.538       6.095         extracted
step.overshoot_down_pct %    2.985  3.337   2.774  3.513   2.958  3.867         4.498        3.011       3.068         extracted
step.x_line_min_up_mv   mV   131.6  99.28   156.1  105.4   162.6  111           169.8        163         93.63         extracted
step.x_line_min_down_mv mV   210.2  178.8   233.7  183.7   235.8  187.1         243.1        235.6       175.1         extracted
ac.bw_mhz               MHz  67.73  50.95   62.13  71.93   87.82  72.51         87.64        86.3        50.32         extracted
ac.peaking_db           dB   0.2855 0.3456  0.2502 0.3435  0.1994 0.3735        0.2814       0.2027      0.3178        extracted
======================= ==== ====== ======= ====== ======= ====== ============= ============ =========== ============= =========

.. end of generated part

Supply sensitivity
------------------

The ``op`` bench ramps the supply up over 10 us, reads the outputs and the
line from 45 to 50 us, then lowers the supply by 50 mV and reads them again
from 65 to 70 us. ``iout_supply`` is the change of
``out1`` in percent and ``line_supply`` the move of the line. The sinks of
the reference sit at its diode's own V_DS under cascodes, so the outputs
hardly follow the supply, and the level generator's feed copies the
follower's diode, so its current tracks the follower's.

.. generated by make datasheet: supply

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 11:07 UTC.

==================== ============================ ==== ========= ================= ========= ========= ========= ================== ============ =========== ============= =========
Row                  Limit                        Unit tt        ss_cold           ss_hot    ff_cold   ff_hot    ss_fastp_cold      ss_fastp_hot ff_hot_lowv ff_slowp_cold View
==================== ============================ ==== ========= ================= ========= ========= ========= ================== ============ =========== ============= =========
iout_supply          at least -0.25, at most 0.25 %    -0.1637   -0.2179           -0.2011   -0.1384   -0.1805   -0.2178            -0.2044      -0.2302     -0.1378       extracted
line_supply          at least -0.5, at most 0.5   mV   -0.1589   -0.3407           -0.2301   -0.1201   -0.1417   -0.3947            -0.2583      -0.189      -0.1126       extracted
line_supply_mismatch at least -0.5, at most 0.5   mV   not bound -0.3921 to -0.293 not bound not bound not bound -0.4642 to -0.3305 not bound    not bound   not bound     extracted
==================== ============================ ==== ========= ================= ========= ========= ========= ================== ============ =========== ============= =========

.. end of generated part

Start-up
--------

The ``startup`` bench ramps the supply from 0 V to the corner's supply over
10 us. ``t95_us`` is the time from the start of the ramp until the reference
copy (``out1``) reaches 95 % of its final value, and ``iref_final_ua`` is
that final value. The bench prints t95 only when the final value lies within
0.5 to 2 uA, so a reference left at zero current gives no figure.
``startup_residual_ua`` is the current the start-up circuit still draws
after it lets go, and ``sense_peak_v`` the peak of its sense node on the
ramp. At ff from about 50 C up the reference starts on the NMOS pair's
leakage before the start-up can act, so the sense node stays low there.

.. generated by make datasheet: startup

.. image:: startup.png
   :alt: Start-up, generated by make datasheet from efa22d7

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 11:07 UTC.

=========================== ==== ======= ======= ======= ======= ======= ============= ============ =========== ============= =========
Figure                      Unit tt      ss_cold ss_hot  ff_cold ff_hot  ss_fastp_cold ss_fastp_hot ff_hot_lowv ff_slowp_cold View
=========================== ==== ======= ======= ======= ======= ======= ============= ============ =========== ============= =========
startup.t95_us              us   6.762   7.437   14.18   5.197   7.01    7.438         13.76        7.345       5.193         extracted
startup.iref_final_ua       uA   1.012   0.7022  1.088   0.8886  1.403   0.8799        1.374        1.39        0.7103        extracted
startup.startup_residual_ua uA   0.07199 0.05654 0.03819 0.1318  0.09919 0.05654       0.03817      0.06504     0.1318        extracted
=========================== ==== ======= ======= ======= ======= ======= ============= ============ =========== ============= =========

.. end of generated part

Power-down
----------

While ``pd`` is high every current stops: the reference's gates are
clamped and a footer opens under its NMOS sources, the mirrors' diode nodes
are pulled to ``vdd``, and the follower's drain, the line and ``lvf`` are
pulled to ``vss``. The ``wake`` bench holds ``pd`` high through the supply
ramp and releases it at 15 us (``wake_first_us``), powers down for 20 us and
releases again (``wake_us``), and ends with a 200 ns glitch
(``glitch_us``). Each time runs from ``pd`` crossing half of ``vdd`` until
every output stays within 1 % and the line within 1 mV of its running
value. ``idd_off_na`` is the supply current over the last 5 us of the power-down,
read from the transient, and ``wake_sense_peak_v`` the start-up's sense node
after the release at a steady supply. ``wake_peak_pct`` and
``wake_line_peak_mv`` are how far the outputs and the line overshoot their
running values on the way, the worst of the three releases. The note Power-down and start-up
records gives glitches of 20 ns and 2 us, slow edges, a release on the
supply ramp and a 1 ms power-down.

.. generated by make datasheet: powerdown

.. end of generated part

Mismatch
--------

Mismatch runs use fixed seeds. The neighbouring outputs are compared over
50 samples at typical, untrimmed, as the signed difference over the pair's
mean. The line's own mismatch rows run 20 samples at the corners where each
is worst. Each range is mean minus and plus 3 sigma. ``overshoot_mismatch``
is our own 8 % target below the specification's 10 %, and is met at the
four corners where it runs, most narrowly at ss_fastp_cold (Design
failures, sections Overshoot under mismatch and Overshoot read high from a
coarse time step). The output current itself spreads more than the difference of
neighbours, mostly from the copy of the reference's diode in weak inversion
(Design review, RV-6).

.. generated by make datasheet: mismatch

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 11:07 UTC.

============================ =========================== ==== =============== ================= ================ ========= ========= ================== ============== =========== ============== =========
Row                          Limit                       Unit tt              ss_cold           ss_hot           ff_cold   ff_hot    ss_fastp_cold      ss_fastp_hot   ff_hot_lowv ff_slowp_cold  View
============================ =========================== ==== =============== ================= ================ ========= ========= ================== ============== =========== ============== =========
mismatch_12                  at least -5, at most 5      %    -3.29 to 3.184  tt only           tt only          tt only   tt only   tt only            tt only        tt only     tt only        extracted
mismatch_23                  at least -5, at most 5      %    -2.966 to 2.776 tt only           tt only          tt only   tt only   tt only            tt only        tt only     tt only        extracted
mismatch_34                  at least -5, at most 5      %    -2.798 to 3.024 tt only           tt only          tt only   tt only   tt only            tt only        tt only     tt only        extracted
output_resistance_mismatch   at most 500                 ohm  not bound       39.52 to 48.49    72.55 to 98.11   not bound not bound not bound          not bound      not bound   not bound      extracted
overshoot_mismatch           at most 8                   %    not bound       5.95 to 6.93      4.595 to 4.966   not bound not bound 6.307 to 7.248     5.339 to 5.891 not bound   not bound      extracted
line_impedance_1mhz_mismatch at most 1500                ohm  not bound       882.6 to 1275     779.9 to 976.7   not bound not bound not bound          not bound      not bound   not bound      extracted
kick_settle_mismatch         at most 200                 ns   not bound       148.5 to 193.8    128.8 to 147.6   not bound not bound not bound          not bound      not bound   148.8 to 195.2 extracted
line_level_mismatch          at least 0.15, at most 0.55 V    not bound       0.3655 to 0.4171  0.2861 to 0.3351 not bound not bound not bound          not bound      not bound   not bound      extracted
line_supply_mismatch         at least -0.5, at most 0.5  mV   not bound       -0.3921 to -0.293 not bound        not bound not bound -0.4642 to -0.3305 not bound      not bound   not bound      extracted
============================ =========================== ==== =============== ================= ================ ========= ========= ================== ============== =========== ============== =========

.. end of generated part

Current budget by block
-----------------------

The ``budget`` bench measures the supply current of each block at typical.
The level generator draws its current through the mirror's feed, so it is
counted in ``nb_mirror``.

.. generated by make datasheet: budget

Generated by make datasheet from the run of commit efa22d7 (clean tree), values.csv of 2026-12-25 11:08 UTC.

============================== ======================= ======= =========
Block                          Figure                  tt (uA) View
============================== ======================= ======= =========
nb_reference                   budget.idd_reference_ua 4.229   extracted
nb_startup                     budget.idd_startup_ua   0.07192 extracted
nb_mirror, level feed included budget.idd_mirror_ua    6.113   extracted
nb_ssf                         budget.idd_follower_ua  6.925   extracted
total                          budget.idd_total_ua     17.34   extracted
============================== ======================= ======= =========

.. end of generated part

Model against core
------------------

The Verilog-A model of the line is meant for records too long for the
transistors, such as kickback over many switched-capacitor cycles. It
follows the loop's own three nodes. M1's transconductance (g_m1 + g_mb1)
drives the line, the follower's drain x carries its own capacitance and
conductance and the Rz-Cc network (Rz to a third node that carries Cc), and
M2's transconductance sinks from the line. M1's and M2's currents are
clamped at zero so that the one-sided slewing shows, since the line can
source no more than M3's current. The input network, the level generator's
resistance and its bypass, sits ahead of the loop. The parameters are fitted
at each corner from the core's responses at that corner, and never typed
in. The ``model`` bench fits the model to the extracted core at each corner,
then simulates both with the same load and stimuli. In the run below its
bandwidth, input to line, stays within 5.4 % of the core's at every corner against the 15 % of
the specification, and the line impedance at 1 kHz and 1 MHz within 1 %.
The note Line model gives the equations, the fit and where the model
departs from the core, and the note Line under switched-capacitor kickback
its long record.

.. generated by make datasheet: model

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 11:07 UTC.

========================= ==== ====== ======= ====== ======= ====== ============= ============ =========== ============= =========
Figure                    Unit tt     ss_cold ss_hot ff_cold ff_hot ss_fastp_cold ss_fastp_hot ff_hot_lowv ff_slowp_cold View
========================= ==== ====== ======= ====== ======= ====== ============= ============ =========== ============= =========
model.bw_core_mhz         MHz  67.61  50.92   62.08  71.89   87.76  72.44         87.57        86.17       50.31         extracted
model.bw_model_mhz        MHz  65.66  50.47   60.01  70.3    83.02  70.78         83.05        81.86       49.96         model
model.bw_error_pct        %    -2.883 -0.8857 -3.338 -2.208  -5.401 -2.29         -5.158       -5          -0.6997       model
model.z_1khz_core_ohm     ohm  64.58  43.51   84.06  43.99   85.68  38.84         75.23        86.55       49.31         extracted
model.z_1khz_model_ohm    ohm  64.59  43.52   84.06  44      85.68  38.84         75.23        86.55       49.33         model
model.z_1mhz_core_ohm     ohm  756.3  1089    882.8  665.1   535.3  662           538.3        544.3       1098          extracted
model.z_1mhz_model_ohm    ohm  760.3  1091    885.4  669.8   536.7  662.1         539.3        545.8       1106          model
model.overshoot_core_pct  %    5.365  6.471   4.795  6.287   4.498  6.775         5.59         4.538       6.095         extracted
model.overshoot_model_pct %    4.864  5.577   4.52   5.528   4.65   6.031         5.979        4.662       5.129         model
model.kick_peak_core_mv   mV   5.142  6.072   5.236  5.255   4.479  5.287         4.605        4.538       6.06          extracted
model.kick_peak_model_mv  mV   5.144  5.989   5.221  5.21    4.492  5.219         4.599        4.551       5.999         model
========================= ==== ====== ======= ====== ======= ====== ============= ============ =========== ============= =========

.. end of generated part

The drawn core
--------------

``nb_ssf`` and ``nb_level`` are drawn by short Magic Tcl scripts from the
kit's device generators. In ``nb_ssf``, MB, the five M3 units and the line
bias unit are split into two fingers each and placed in one mirror-symmetric
row, so MB shares the centroid of the units it copies. M1C is two fingers
that share their drain on x. Rz is five rppd segments beside the NMOS row,
and Cc sits beside the array. The areas and the extracted wiring
capacitance come from the sign-off runs of the cells' own configurations.

.. generated by make datasheet: core

Generated by make datasheet from the run of commit efa22d7 (clean tree), report.json of 2026-12-25 10:51 UTC.

======== ========== ===========
Cell     Area (um2) Wiring (fF)
======== ========== ===========
nb_ssf   1987       89.65
nb_level 934.9      77.2
======== ========== ===========

.. end of generated part

.. image:: nb_ssf.png
   :alt: Layout of nb_ssf

.. image:: nb_level.png
   :alt: Layout of nb_level

Changes from the published follower
-----------------------------------

The follower is the super source follower of P. R. Gray, P. J. Hurst,
S. H. Lewis and R. G. Meyer, *Analysis and Design of Analog Integrated
Circuits*, 5th ed., section 3.4.4 (The Super Source Follower). The published
design we compare with is the design library page Super source follower
(Amplifier stages, Followers), which builds that topology for SG13G2 at
1.2 V. It feeds five copies of a 10 uA reference into M1, holds its input
at 740 mV from the bench, and compensates the loop with 3 pF on x. We
changed the following, each for a reason of this IP.

- **5 uA in M1.** The published stage puts five copies of its 10 uA
  reference, 50 uA, into M1 and draws 60 uA from the supply. We hold M1 at
  5 uA, five copies of a 1 uA diode, and the follower block draws what the
  budget table gives for ``nb_ssf``. At 5 uA M1 is weakly inverted and the
  plain follower's own resistance rises about ten times, so the loop gain
  has to make up for it.
- **Self-cascode M1.** A plain M1 has too little output resistance at this
  current, and the loop gain g_m2 r_o1 stays near 10, far short of 500 ohm
  (Design failures, section Plain follower too resistive). M1 is a short
  lower half (6 um / 0.3 um) under a wide upper half (20 um / 1 um) with one
  gate. The wide half runs at a lower V_GS, so the short half keeps 80 to
  100 mV of V_DS, and the upper half multiplies its output resistance. x
  needs only about 0.25 V above the line for both.
- **Rz-Cc network.** In place of Cc alone on x, Rz (rppd, 24 kohm) sits in
  series with Cc (1.15 pF). At the same damping the pair raises
  the loop's slow pole by about 1 + g_m2 Rz and shrinks Cc by the square of
  that, so the line stays low-ohmic up to the kickback's frequencies. Rz is
  held low enough that its pole with the capacitance of x stays above the
  loop, and both were chosen on the step and kick benches with the
  extracted core.
- **Level generator that replicates M1.** The published input is a fixed
  bench voltage. ``nb_level`` stacks a 1:5 replica of M1 and its upper half
  (``MU``, ``MUC``) on a diode ``ML`` that sets the line. At 1 uA the
  replica runs at M1's current density, so its V_GS, body effect included,
  cancels M1's over process and temperature. A 7.4 pF MOS capacitor on
  ``lvf``, over 100 times the gate capacitance of M1, keeps the input
  network from hiding the loop's peaking. The feed is a plain copy of the
  follower's diode MB at low overdrive, so it stays saturated with ``lvf``
  close to ``vdd``.
- **Own reference.** The published stage takes its bias current from a pin.
  ``nb_reference`` is a beta multiplier with a K = 8 NMOS pair in weak
  inversion and one rppd resistor (0.5 um / 135 um). Its sinks and the
  pair's MN2 sit under cascodes biased from a replica of MN1, so each copy
  runs at MN1's own V_DS and the current does not follow the supply. It
  also gives the cascode bias ``pc`` from a replica of the cascodes.
- **Line window set by M2's V_GS.** M2 is short and narrow (0.7 um /
  0.13 um), so its V_GS puts x near 0.6 V, leaving the self-cascode its room
  above the line and the M3 cascodes theirs below ``vdd``. The window's top
  is V_GS2 less what M1 needs, and its bottom M2's V_DSAT (Line window and
  output compliance).
- **Line bias and cascodes.** The five M3 units are cascoded from ``pc``,
  and one more unit of MB sources about 1 uA into the line, so that M2
  idles above M1's current. A 2 uA step out of the line otherwise starved M2
  at ss_cold and the line settled too slowly (Design failures, section Step
  out of the line at ss_cold).
