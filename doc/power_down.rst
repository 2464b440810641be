Power-down and start-up records
===============================

These runs are too long or too many for CI and are kept here with the
commands that made them. CI judges the wake-up, the off current, the
overshoot on wake-up, short pulses on ``pd`` and the start-up through the
``wake``, ``mode_spike`` and ``startup`` rows at every corner and crossing.
Unless a section says otherwise, the runs are of commit 6cb69b0 with
``nb_ssf`` and ``nb_level`` extracted from their layout.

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
     - 0.420
     - 7.31
     - 0.845
     - 3.32
     - 3.32
     - 3.28
     - 37.0
     - 83
     - 1.9
   * - ff_hot
     - 60 C
     - 0.389
     - 7.46
     - 0.829
     - 3.30
     - 3.30
     - 3.25
     - 49.8
     - 73
     - 1.8
   * - ff_hot
     - 70 C
     - 0.325
     - 7.78
     - 0.810
     - 3.27
     - 3.27
     - 3.21
     - 66.9
     - 64
     - 1.7
   * - ss_hot
     - 50 C
     - 0.607
     - 8.82
     - 0.828
     - 3.91
     - 3.91
     - 3.82
     - 3.8
     - 64
     - 0.1
   * - ss_hot
     - 60 C
     - 0.595
     - 8.98
     - 0.817
     - 3.87
     - 3.87
     - 3.79
     - 5.5
     - 57
     - 0.2
   * - ss_hot
     - 70 C
     - 0.582
     - 9.10
     - 0.806
     - 3.85
     - 3.85
     - 3.77
     - 8.0
     - 50
     - 0.2

On a release of ``pd`` at a steady supply the sense node rises to 0.81 to
0.85 V at every temperature, well above the kick device's threshold, and
the reference is kicked out of its zero-current state. On the supply ramp it
reaches 0.58 to 0.61 V at ss_hot and 0.33 to 0.42 V at ff_hot. At ff_hot
and 85 C, ff_hot_lowv and ff_slowp_hot_lowv it stays at 13 to 26 mV (CI run),
because the leakage of MN2 and its cascode pulls ``pg`` low and the
reference runs from about 0.4 V of supply, before either half of the
pull-up conducts, so there is no zero-current state left for the kick to
end. The planted fault ``pullup_open`` shows what the kick is worth at a
steady supply: with the pull-up open the reference does not come back at tt
and the cold corners and takes 6.5 us at ff_hot.

Mode changes
------------

``pd`` can change at any time, so ``make modes`` runs the changes that the
``wake`` bench leaves out, at every corner and crossing: a 20 ns and a 2 us
glitch on ``pd`` (``mode_glitch``), a slow edge that raises ``pd`` over 10 us
and, 20 us later, lowers it over 10 us (``mode_slow``), ``pd`` released at
5 us of the 10 us supply ramp (``mode_ramp``), and pulses of 2 ns and 5 ns
(``mode_spike``, which CI also runs for its rows). A 1 ms power-down runs at
ff_hot alone (``mode_long``), where the leakage is highest. Each recovery is
the time from ``pd`` crossing half of ``vdd`` on its way down until every
output stays within 1 % and the line within 1 mV of the running values at
the end of the run, which must also equal those before the first change.
The last two columns are the worst overshoot after any release of the three
cases. Times are in us.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 us glitch
     - slow release
     - release on the ramp
     - outputs' peak (%)
     - line's peak (mV)
   * - tt
     - 3.59
     - 5.02
     - 5.42
     - 102
     - 0.64
   * - ss_cold
     - 4.48
     - 5.97
     - 7.07
     - 149
     - 0.02
   * - ss_hot
     - 3.84
     - 5.44
     - 6.42
     - 39
     - 0.15
   * - ff_cold
     - 3.42
     - 4.74
     - 5.53
     - 198
     - 1.14
   * - ff_hot
     - 3.13
     - 4.44
     - 5.13
     - 48
     - 1.35
   * - ss_fastp_cold
     - 3.88
     - 5.37
     - 6.40
     - 121
     - 0.04
   * - ss_fastp_hot
     - 3.50
     - 5.11
     - 6.01
     - 22
     - 0.10
   * - ff_hot_lowv
     - 2.91
     - 4.36
     - 5.07
     - 13
     - 0.13
   * - ff_slowp_hot_lowv
     - 3.29
     - 4.74
     - 5.28
     - 29
     - 0.33
   * - ff_slowp_cold
     - 3.78
     - 5.09
     - 5.74
     - 235
     - 0.92

The 20 ns glitch and the pulses of 2 ns and 5 ns no longer reach the clamps:
the power-down buffer filters them, and each reads a recovery of 0 us at
every corner, with the line moving under 0.001 mV after the short pulses.
After 1 ms powered down at ff_hot the chip recovers in 3.13 us and draws
103 nA while off. Every case came back to the values it had before, with the
start-up released, and after each release the overshoot stays inside the
bounds of the rows ``wake_peak`` and ``wake_line_peak``. The slow release
takes about 1 us more than a fast one, since the clamps let go over the
middle of the edge. A release on the ramp settles 0.1 to 2.1 us after the
ramp ends at 10 us. No case failed its recovery, so none was added as a row
beyond the short pulses.

Two transients come on the way into power-down, which no row bounds. As
``pd`` rises the output current spikes for a few nanoseconds, to 3.8 times
its value at most (the 2 us glitch at ff_slowp_cold). We take it to be the
clamps' switching coupled into the mirrors' gates and did not trace it
further. With the slow 10 us edge the line rises by up to 31 mV
(ss_fastp_hot) before it falls to ``vss``, as ``off`` passes the clamps'
threshold: the x clamp stops M2 a little before the line clamp takes the
line. Both happen while the chip is being stopped.

Wake-up under mismatch
----------------------

Wake-up rests on the reference coming back to within 1 % after the kick and
on ``lvf`` settling, so we ran ``wake`` over 10 fixed-seed mismatch samples
at ss_cold and ss_hot (``signoff sim signoff/nipper_bias.toml wake --corner
ss_hot,ss_cold --samples 10``). Wake-up read 4.10 to 4.73 us at ss_cold
(sigma 0.21 us) and 3.65 to 3.90 us at ss_hot, the glitch recovery 4.02 to
4.66 us and 3.59 to 3.84 us, the outputs' wake peak 146 to 172 % and 35 to
44 %, and the off current 0.29 to 0.35 nA and 13.8 to 14.4 nA. The ``wake``
row is judged at the nominal point, where ss_cold reads 4.48 us. At mean
plus 3 sigma of these ten samples ss_cold reaches 5.11 us, past the row's
5 us, so the wake-up at ss_cold does not hold its bound under mismatch at
3 sigma. No row judges it there. The line is the
last to settle there, on the time constant of the level generator's stack
with its bypass.
