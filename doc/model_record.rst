Line under switched-capacitor kickback
======================================

The line is the low reference of four switched-capacitor peripherals. We
record it over 300 clock cycles on the line model and check the model
against the extracted core over the first 10 cycles, at tt and at ss_cold.
``make record`` runs the model bench's fit, then both records at each
corner, and prints the figures below.

Setup
-----

Each peripheral (``sc_sampler`` in ``model/kickback.sp``) charges a 200 fF
cap_cmim to its own input in phase 1 through an sg13_lv_nmos switch
(1 um / 0.13 um) and connects it to the line in phase 2 through a second
one. The four share two non-overlapping clocks at 5 MHz with 1 ns edges and
10 ns between phases, each through 1 kohm. The inputs come through 1 kohm
from a fixed pattern, uniform in 0.15 to 0.45 V, drawn with the minimal
standard generator from seed 1 and changed in the middle of every connect
phase, so every peripheral sees its own level in every cycle. The line keeps
its usual load of 1 pF and four gates.

The input range stops at 0.45 V because the NMOS switch barely conducts
above it at ss_cold. With a 1.08 V gate it measured 3.2 kohm at 0.3 V, 19 kohm at
0.45 V and 62 kohm at 0.5 V.

``model/record.sp`` is one deck for both views. The model run uses the
parameters that the model bench fitted at the same corner, the core run uses
the whole circuit with ``nb_ssf`` and ``nb_level`` extracted, and both get
the same clocks and pattern. The figures are:

- rest, the line's mean before the clocks start
- the settling error, the line less rest where phase 2 starts to fall (90 %
  of its swing), which is what the peripherals hold
- the peak, the largest deviation from rest within a cycle, with its sign
- the drift, the mean of the last 20 cycles less that of the first 20
- the largest difference, model less core, of the settling errors and of the
  peaks over the first 10 cycles

Results
-------

``make record`` ran at commit 1d34bbd on 25 December 2026, in a clean clone
after ``make layout``, in 2 min 6 s of wall time. The fit gave a bandwidth
error of -2.96 % at tt and -1.23 % at ss_cold. Each model record of 300
cycles took 22 to 23 s and each core record of 10 cycles 10 to 13 s. At both
corners the core and the model came to rest within 5 uV of the fitted
operating point.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Figure
     - tt
     - ss_cold
   * - Line at rest, V
     - 0.2980
     - 0.3904
   * - Settling error, worst of 300 cycles, model, mV
     - -1.39
     - 4.31
   * - Peak, worst of 300 cycles, model, mV
     - 47.8
     - -75.2
   * - Drift, last 20 cycles less first 20, model, mV
     - -0.0006
     - 0.015
   * - Settling error, worst of first 10 cycles, core, mV
     - -0.87
     - 3.84
   * - Settling error, worst of first 10 cycles, model, mV
     - -0.94
     - 2.73
   * - Peak, worst of first 10 cycles, core, mV
     - 26.2
     - -54.1
   * - Peak, worst of first 10 cycles, model, mV
     - 25.7
     - -57.1
   * - Settling error, model less core, largest, mV
     - -0.09
     - -1.12
   * - Peak, model less core, largest, mV
     - -0.45
     - -2.97

The peaks are set by charge sharing between the samples and the line's
load during the 1 ns connect edge, before the follower can act, so they
follow the pattern more than the line. At tt the inputs straddle the line
and the kicks go both ways (153 of 300 peaks negative). At ss_cold the line
rests at 0.39 V, above most of the input range, and 298 of 300 connects pull
it down, so the line must source current in nearly every cycle. Neither
corner drifts. The line's mean over a cycle stays within 1 mV of rest, and
the mean of the last 20 cycles lies within 0.02 mV of the first 20.

What agrees and what does not
-----------------------------

At tt the model follows the core closely. Over the first 10 cycles the
settling errors agree within 0.09 mV and the peaks within 0.45 mV of about
26 mV.

At ss_cold the model reads the settling error low. In the cycle with the
largest kick the line dips 54.1 mV on the core and 57.1 mV on the model,
then overshoots to 9.4 mV above rest on the core but only 7.4 mV on the
model, and both decay with a time constant near 55 ns. What is left at the
sampling instant is 3.84 mV on the core and 2.73 mV on the model. The
difference sits in the large-signal recovery after the line has been
pulled well below rest, and we have not traced it to a parameter or a
clamp of the model.

To see whether the first 10 cycles are representative, we ran the core deck
once by hand over all 300 cycles at ss_cold, with the same fit and pattern
(2 min 47 s). This run is not part of ``make record``. The core's worst
settling error was 6.17 mV against the model's 4.31 mV, and its worst peak
-69.9 mV against -75.2 mV. In every one of the 198 cycles where the core's
settling error exceeded 1 mV, the model's was 0.69 to 0.71 of it. The model's
long-record settling error at ss_cold is therefore low by about 30 %, and
consistently so, and its peaks run up to 5 mV deeper. The core drifted
0.09 mV over the same record.

Failures on the way
-------------------

- Sampling at the middle of phase 2's falling edge read -1.4 to -2.3 mV at
  tt in every cycle, on both views and whichever way the kick went. This
  was the connect switches' own overlap and channel charge, which pulls the
  line down by about 2.6 mV as phase 2 falls, not settling. The sample is
  now taken where phase 2 crosses 90 % of its swing. The glitch still shows
  in the peaks.
- The test record's generator computed equal times along different paths,
  which differed in the last bits and printed as two rows with one time, so
  the reader refused the file as not monotonic. Times are now rounded as
  they are written, and equal ones merge.
