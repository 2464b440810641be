Power-down and start-up records
===============================

These runs are too long or too many for CI and are kept here with the
commands that made them. CI judges the wake-up, the off current and the
start-up through the ``wake`` and ``startup`` rows at every corner and
crossing.

Start-up across temperature
---------------------------

The start-up senses ``nc``, the sink cascodes' gate, which sits at 0 V while
the reference is off and at two V_GS once it runs. We ran ``startup`` and
``wake`` at ff_hot and ss_hot with the temperature moved to 50, 60 and 70 C
(``signoff sim signoff/nipper_bias.toml startup wake --schematic --corner
ff_hot,ss_hot --at temp=T --samples 0``), on the schematic of commit
af91dfd. ``sense_peak_v`` is the sense
node's peak on the 10 us supply ramp, ``wake_sense_peak_v`` its peak after
the release of ``pd`` at a steady supply that follows a 20 us power-down.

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
   * - ff_hot
     - 50 C
     - 0.021
     - 7.79
     - 0.643
     - 3.59
     - 3.59
     - 3.32
     - 43.5
   * - ff_hot
     - 60 C
     - 0.006
     - 7.14
     - 0.633
     - 3.60
     - 3.60
     - 3.22
     - 61.3
   * - ff_hot
     - 70 C
     - 0.006
     - 6.63
     - 0.622
     - 3.60
     - 3.60
     - 3.00
     - 85.5
   * - ss_hot
     - 50 C
     - 0.470
     - 7.52
     - 0.661
     - 4.13
     - 4.13
     - 2.81
     - 4.1
   * - ss_hot
     - 60 C
     - 0.457
     - 7.79
     - 0.655
     - 4.15
     - 4.15
     - 2.82
     - 6.2
   * - ss_hot
     - 70 C
     - 0.440
     - 8.16
     - 0.647
     - 4.17
     - 4.17
     - 2.87
     - 9.2

On a release of ``pd`` at a steady supply the sense node rises to 0.62 to
0.66 V at every temperature, well above the kick device's threshold, and
the reference is kicked out of its zero-current state. On the supply ramp
at ss_hot the node reaches 0.44 to 0.47 V and the kick acts. On the ramp at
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
The figures below come from ``make modes`` on commit 3e909cc, with
``nb_ssf`` and ``nb_level`` extracted from their layout. Times are in us.

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 ns glitch
     - 2 us glitch
     - slow release
     - release on the ramp
   * - tt
     - 3.45
     - 3.79
     - 4.64
     - 5.55
   * - ss_cold
     - 3.55
     - 3.95
     - 4.46
     - 6.31
   * - ss_hot
     - 3.69
     - 4.20
     - 4.94
     - 5.69
   * - ff_cold
     - 3.24
     - 3.48
     - 4.39
     - 5.54
   * - ff_hot
     - 3.30
     - 3.58
     - 4.63
     - 5.18
   * - ss_fastp_cold
     - 3.23
     - 3.63
     - 4.14
     - 6.10
   * - ss_fastp_hot
     - 3.28
     - 3.78
     - 4.52
     - 5.37
   * - ff_hot_lowv
     - 3.24
     - 3.53
     - 4.57
     - 4.74
   * - ff_slowp_cold
     - 3.58
     - 3.82
     - 4.74
     - 5.75

After 1 ms powered down at ff_hot the chip recovers in 3.57 us and draws
139 nA while off. Every case came back to the values it had before, with the
start-up released. A 20 ns glitch is long enough for the buffer to clamp
``pg`` and arm the boost, so the reference and ``lvf`` start over as on a
full wake-up, and recovery takes as long as after 20 us. The slow release
takes about 1 us more than a fast one, since the clamps let go over the
middle of the edge. A release on the ramp settles 0.3 to 1.3 us after the
ramp ends at 10 us. No case failed, so none was added as a row.

Wake-up under mismatch
----------------------

The boost's threshold rests on matched copies of ML and of the feed, so we
ran ``wake`` over 10 fixed-seed mismatch samples at ss_cold and ss_hot
(``signoff sim signoff/nipper_bias.toml wake --schematic --corner
ss_hot,ss_cold --samples 10``) on commit 3e909cc's schematic. Wake-up
read 3.91 to 4.02 us at ss_cold and 4.16 to 4.27 us at ss_hot, and the
glitch recovery 3.59 to 3.73 us and 2.74 to 2.97 us. With a 20 ns step
limit one ss_cold sample had stopped with "timestep too small" as the latch
fell, and the bench now runs at 10 ns.
