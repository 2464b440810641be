Power-down and start-up records
===============================

These runs are too long or too many for CI and are kept here with the
commands that made them. CI judges the wake-up, the off current and the
start-up through the ``wake`` and ``startup`` rows at every corner and
crossing. Unless a section says otherwise, the runs are of commit 61a6386
with ``nb_ssf`` and ``nb_level`` extracted from their layout.

Start-up across temperature
---------------------------

The start-up senses ``nc``, the sink cascodes' gate, which sits at 0 V while
the reference is off and at two V_GS once it runs, and its kick pulls
``pg`` down through a 50 kohm resistor. We ran ``startup`` and ``wake`` at
ff_hot and ss_hot with the temperature moved to 50, 60 and 70 C
(``signoff sim signoff/nipper_bias.toml startup wake --corner ff_hot,ss_hot
--at temp=T --samples 0``). ``sense_peak_v`` is the sense node's peak on the
10 us supply ramp, ``wake_sense_peak_v`` its peak after the release of
``pd`` at a steady supply that follows a 20 us power-down, and the last two
columns are the wake-up's overshoot (``wake_peak_pct``, outputs, and
``wake_line_peak_mv``, line).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - sense_peak_v (ramp)
     - t95_us
     - wake_sense_peak_v
     - wake_first_us
     - wake_us
     - glitch_us
     - idd_off_na
     - wake_peak_pct
     - wake_line_peak_mv
   * - ff_hot
     - 50 C
     - 0.021
     - 7.79
     - 0.842
     - 3.22
     - 3.22
     - 3.09
     - 32.5
     - 80
     - 1.8
   * - ff_hot
     - 60 C
     - 0.006
     - 7.14
     - 0.826
     - 3.18
     - 3.18
     - 3.03
     - 45.5
     - 70
     - 1.7
   * - ff_hot
     - 70 C
     - 0.006
     - 6.63
     - 0.809
     - 3.13
     - 3.13
     - 2.96
     - 63.1
     - 59
     - 1.5
   * - ss_hot
     - 50 C
     - 0.535
     - 8.78
     - 0.811
     - 3.73
     - 3.73
     - 3.65
     - 3.7
     - 70
     - 0.2
   * - ss_hot
     - 60 C
     - 0.519
     - 8.93
     - 0.801
     - 3.71
     - 3.71
     - 3.63
     - 5.5
     - 62
     - 0.2
   * - ss_hot
     - 70 C
     - 0.497
     - 9.10
     - 0.791
     - 3.67
     - 3.67
     - 3.62
     - 8.1
     - 54
     - 0.2

On a release of ``pd`` at a steady supply the sense node rises to 0.79 to
0.84 V at every temperature, well above the kick device's threshold, and
the reference is kicked out of its zero-current state. On the supply ramp
at ss_hot the node reaches 0.50 to 0.54 V and the kick acts. On the ramp at
ff from 50 C up it stays below 25 mV: the leakage of MN2 and its cascode
pulls ``pg`` low and the reference runs from about 0.4 V of supply, before
either half of the pull-up conducts, so there is no zero-current state left
for the kick to end. The planted fault ``pullup_phase`` shows what the kick
is worth at a steady supply: with the pull-up open the reference does not
come back at ss_cold and takes 6.4 us at ff_hot.

Mode changes
------------

``pd`` can change at any time, so ``make modes`` runs the changes that the
``wake`` bench leaves out, at every corner and crossing: a 20 ns and a 2 us
glitch on ``pd`` (``mode_glitch``), a slow edge that raises ``pd`` over 10 us
and, 20 us later, lowers it over 10 us (``mode_slow``), and ``pd`` released
at 5 us of the 10 us supply ramp (``mode_ramp``). A 1 ms power-down runs at
ff_hot alone (``mode_long``), where the leakage is highest. Each recovery is
the time from ``pd`` crossing half of ``vdd`` on its way down until every
output stays within 1 % and the line within 1 mV of the running values at
the end of the run, which must also equal those before the first change.
The figures come from ``make modes``. Times are in us.

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 ns glitch
     - 2 us glitch
     - slow release
     - release on the ramp
   * - tt
     - 3.13
     - 3.50
     - 4.35
     - 5.43
   * - ss_cold
     - 3.36
     - 4.21
     - 4.76
     - 6.61
   * - ss_hot
     - 2.97
     - 3.64
     - 4.38
     - 6.06
   * - ff_cold
     - 3.12
     - 3.36
     - 4.28
     - 5.52
   * - ff_hot
     - 2.78
     - 2.97
     - 4.00
     - 5.11
   * - ss_fastp_cold
     - 3.00
     - 3.63
     - 4.19
     - 5.95
   * - ss_fastp_hot
     - 2.42
     - 3.34
     - 4.07
     - 5.66
   * - ff_hot_lowv
     - 2.34
     - 2.81
     - 3.87
     - 4.92
   * - ff_slowp_cold
     - 3.48
     - 3.72
     - 4.63
     - 5.73

After 1 ms powered down at ff_hot the chip recovers in 2.95 us and draws
101 nA while off. Every case came back to the values it had before, with the
start-up released. A 20 ns glitch is long enough for the buffer to clamp
``pg`` and ``lvf``, so the reference and the line start over as on a full
wake-up. The slow release takes about 1 us more than a fast one, since the
clamps let go over the middle of the edge. A release on the ramp settles
up to 1.6 us after the ramp ends at 10 us.

After each release the outputs peak at most 3.5 times their running current
(ff_slowp_cold, after a glitch) and the line at most 2.8 mV above its value
(ss_fastp_cold), inside the bounds of the rows ``wake_peak`` and
``wake_line_peak``. Two transients come on the way into power-down, which
no row bounds. In the nanosecond after each rising ``pd`` edge the output
current spikes to 4.7 times its value at ff_slowp_cold. We take it to be
the edge coupled through the clamps' gate capacitance and did not trace it
further. With a slow 10 us edge the line rises by up to 47 mV at ff_hot,
within 2 us before it falls to ``vss``, as ``off`` passes the clamps'
threshold: the x clamp stops M2 a little before the line clamp takes the
line. Both happen while the chip is being stopped. No case failed its
recovery, so none was added as a row.

Wake-up under mismatch
----------------------

Wake-up rests on the reference coming back to within 1 % after the kick, so
we ran ``wake`` over 10 fixed-seed mismatch samples at ss_cold and ss_hot
(``signoff sim signoff/nipper_bias.toml wake --corner ss_hot,ss_cold
--samples 10``). Wake-up read 4.05 to 4.55 us at ss_cold (sigma 0.16 us)
and 3.59 to 3.81 us at ss_hot, the glitch recovery 3.96 to 4.46 us and 3.55
to 3.76 us, the outputs' wake peak 175 to 186 % and 41 to 46 %, and the
off current 0.34 to 0.35 nA and 14.2 to 14.5 nA. The spread at ss_cold is
the reference's own settling after the kick. The ``wake`` row is judged at
the nominal point, where ss_cold reads 4.2 us.
