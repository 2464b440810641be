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
