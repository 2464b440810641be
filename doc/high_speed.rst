High-speed mode records
=======================

These runs change ``hs`` in the ways that CI leaves out, at every corner and
crossing. They are of commit b5fa089 with ``nb_ssf`` and ``nb_level``
extracted from their layout, made by ``make modes`` on a clean clone with an
empty HOME (324 s), and every bench ran and printed its figures. CI judges
``hs`` raised and lowered with no load on the line (``mode_hs``), the
wake-up with ``hs`` held high (``wake`` with ``hs = 1``) and every line row in
both modes.

The peripherals' designers should allow 1.6 us after an edge of ``hs``
before they rely on the line within 1 mV, and expect the line to move by up
to 30 mV meanwhile. The step comes from M1's current doubling while its gate
sits on ``lvf`` behind the 7.4 pF bypass, so it is the same on both edges
and in every case below.

Edges under load
----------------

``mode_hs`` with a steady 2 uA into the line and then out of it
(``signoff sim signoff/nipper_bias.toml mode_hs --corner ... --at
iload=2u``, and ``-2u``). ``hs`` rises at 30 us and falls at 45 us with 1 ns
edges. Settling is the time from the edge until the line stays within 1 mV of
its new level, the line peak is its largest move from the level before the
edge, the outputs' figure is the largest change of any output during either
edge, and the level step is the settled line with ``hs`` high less the
settled line with ``hs`` low. Each pair is into / out of the line, the worse
edge of the two.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (us)
     - Line peak (mV)
     - Outputs (%)
     - Level step (mV)
   * - tt
     - 1.32 / 1.32
     - 22.6 / 21.7
     - 0.22
     - -0.26 / -0.15
   * - ss_cold
     - 1.3 / 1.3
     - 16.9 / 15.8
     - 0.23
     - -0.40 / -0.32
   * - ss_hot
     - 1.52 / 1.52
     - 26.3 / 25.3
     - 0.18
     - -0.52 / -0.38
   * - ff_cold
     - 1.15 / 1.15
     - 18.3 / 17.5
     - 0.53
     - +0.15 / +0.22
   * - ff_hot
     - 1.29 / 1.29
     - 28.4 / 27.7
     - 0.14
     - -0.21 / -0.08
   * - ss_fastp_cold
     - 1.14 / 1.13
     - 17.8 / 17
     - 0.19
     - -0.36 / -0.30
   * - ss_fastp_hot
     - 1.32 / 1.32
     - 27.9 / 27.3
     - 0.13
     - -0.57 / -0.46
   * - ff_hot_lowv
     - 1.33 / 1.33
     - 28.1 / 27.5
     - 0.12
     - -0.08 / +0.05
   * - ff_slowp_hot_lowv
     - 1.53 / 1.53
     - 26.6 / 25.6
     - 0.14
     - -0.03 / +0.13
   * - ff_slowp_cold
     - 1.33 / 1.33
     - 17.5 / 16.3
     - 0.29
     - +0.15 / +0.24

Every case holds the budgets that ``mode_hs`` rows set without load: the
line back within 1 mV in 2 us, its peak within 30 mV, the outputs within
1 % and the level within 5 mV.

Pulses on hs
------------

``mode_hs_pulse`` gives a 20 ns pulse at 30 us and a 2 us pulse at 45 us.
The power-down buffer's filter on ``hs``, which is slower than the one on
``pd`` (the README's section Power-down gives both delays), keeps the 20 ns
pulse from the switches. Its line figure is the larger move over its two
edges, and the outputs move through the chip's coupling from the pin. The
2 us pulse is a full mode change and back.

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 ns: line (mV)
     - 20 ns: outputs (%)
     - 2 us: settling (us)
     - 2 us: line peak (mV)
     - 2 us: outputs (%)
   * - tt
     - 0.0021
     - 0.33
     - 1.32
     - 22.3
     - 0.19
   * - ss_cold
     - 0.0013
     - 0.34
     - 1.3
     - 16.6
     - 0.23
   * - ss_hot
     - 0.0014
     - 0.32
     - 1.52
     - 26.2
     - 0.18
   * - ff_cold
     - 0.0028
     - 0.45
     - 1.15
     - 18.1
     - 0.25
   * - ff_hot
     - 0.0037
     - 0.14
     - 1.29
     - 28.2
     - 0.14
   * - ss_fastp_cold
     - 0.0017
     - 0.27
     - 1.14
     - 17.5
     - 0.19
   * - ss_fastp_hot
     - 0.0019
     - 0.25
     - 1.32
     - 27.7
     - 0.15
   * - ff_hot_lowv
     - 0.0028
     - 0.14
     - 1.33
     - 28
     - 0.12
   * - ff_slowp_hot_lowv
     - 0.002
     - 0.21
     - 1.53
     - 26.4
     - 0.14
   * - ff_slowp_cold
     - 0.002
     - 0.53
     - 1.33
     - 17.2
     - 0.29

hs held high from power-on
--------------------------

``startup``, ``mode_glitch`` and ``mode_ramp`` with ``hs`` high from
power-on (``--at hs=1``). ``mode_glitch`` gives glitches of 20 ns and 2 us
on ``pd``, and its recovery here is after the 2 us one. In ``mode_ramp``
``pd`` is released during the supply ramp. The figures in brackets are the
same benches in low-power mode from the same run. The 20 ns glitch does not
reach the clamps in either mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up t95 (us)
     - 2 us glitch: recovery (us)
     - Glitch: line peak (mV)
     - Release on the ramp: recovery (us)
     - Glitch: outputs peak (%)
   * - tt
     - 7.72
     - 3.59 (3.59)
     - 5.9 (0.57)
     - 5.42 (5.42)
     - 101 (102)
   * - ss_cold
     - 7.93
     - 3.9 (4.55)
     - 2.1 (0.017)
     - 6.01 (7.15)
     - 148 (149)
   * - ss_hot
     - 9.27
     - 3.71 (3.94)
     - 2.1 (0.12)
     - 5.28 (6.53)
     - 38.5 (38.5)
   * - ff_cold
     - 6.07
     - 3.42 (3.42)
     - 9.3 (1.1)
     - 5.53 (5.53)
     - 197 (198)
   * - ff_hot
     - 7.77
     - 3.11 (3.16)
     - 5.7 (1.2)
     - 5.13 (5.13)
     - 47.4 (48)
   * - ss_fastp_cold
     - 8.11
     - 3.54 (3.95)
     - 2.2 (0.036)
     - 5.76 (6.47)
     - 120 (120)
   * - ss_fastp_hot
     - 9.33
     - 3.18 (3.6)
     - 1.3 (0.082)
     - 5.21 (6.11)
     - 21.6 (22.2)
   * - ff_hot_lowv
     - 8.25
     - 2.69 (3.01)
     - 1.1 (0.11)
     - 4.77 (5.13)
     - 13.7 (13.1)
   * - ff_slowp_hot_lowv
     - 8.44
     - 3.29 (3.29)
     - 2.4 (0.28)
     - 4.81 (5.37)
     - 28.2 (28.6)
   * - ff_slowp_cold
     - 5.73
     - 3.78 (3.78)
     - 9.4 (0.84)
     - 5.74 (5.74)
     - 234 (234)

Recovery is as fast as in low-power mode or faster. The line overshoots its
running level by up to 9.4 mV after a release with ``hs`` high, against
1.2 mV in low-power mode, because the follower comes up at twice the current
while ``lvf`` is still charging. The ``wake`` bench with ``hs`` high in CI
reads the same overshoot (``wake_line_peak_mv``). Our own ``wake_line_peak``
row, 5 mV, binds in low-power mode only, and this is stated in the README.
