# NIPPER-BIAS

NIPPER-BIAS is a bias generator for the analog peripherals of a microcontroller on IHP SG13G2 at 1.2 V. It sources four cascoded 1 uA currents into the peripherals' NMOS mirrors and holds their shared low-reference line near 0.3 V at well under 500 ohm, on about 18.5 uA in all, and a power-down pin stops every current for the microcontroller's stop modes. A mode pin `hs` doubles the follower's current while the peripherals clock fast, which lowers the line's impedance at the kickback's frequencies about threefold. The line is the low reference of the peripherals' switched-capacitor loads, so it is held low-ohmic up to the kickback's frequencies (about 1 kohm at 1 MHz at the slow corners) and recovers from a 2 uA load step within 200 ns. It is driven by a super source follower (Gray, Hurst, Lewis and Meyer, *Analysis and Design of Analog Integrated Circuits*, 5th ed., section 3.4.4) biased at 5 uA, whose local loop divides the follower's output resistance by its loop gain. Its input comes from a diode-stack level generator that replicates the follower, so the line tracks the follower's own V_GS over process and temperature.

```
   pd --> nb_powerdown --> on, off (to every block)
   hs -->              --> fast (to nb_ssf and nb_level)

            nb_startup
                | nc, pg
   +------------+---------------------------+
   | nb_reference  beta multiplier, rppd,   |
   |               cascoded sinks, footer   |
   +----+--------------+----------------+---+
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
```

All blocks are hand-written SPICE subcircuits under `cells/`, on sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. The top level `cells/nipper_bias.sp` only joins them. The joins are written once, as `nipper_bias_blocks` with one supply pin per block and the follower's input apart from the level generator's output, and the top level and the benches that open the input or meter each block all use it. The follower and the level generator are drawn (`layout/`) and every bench simulates them from their extracted layout. The other blocks are simulated as schematics with estimated wire loads named `Cw_*`.

| Block | Function | Current at tt |
|---|---|---|
| `nb_powerdown` | A glitch filter on `pd` (a slow stage on a MOS capacitor, then a Schmitt trigger) and two inverters. `off` is high and `on` low while powered down, and pulses on `pd` shorter than about 20 ns do not pass. `hs` passes a slower filter of its own, on a MIM capacitor since `hs` idles low, and a gate with `on`, so `fast` is high only in high-speed mode while the chip runs | leakage only |
| `nb_reference` | Beta multiplier with its K = 8 NMOS pair weakly inverted and one 70 kohm rppd resistor. The sinks `ibm` and `ibs` and the pair's MN2 are cascoded from a replica of MN1, so the sinks copy MN1 at its own V_DS and the current does not follow the supply. Gives the cascode bias `pc` from a replica of the cascodes. A footer switch under the NMOS sources opens while powered down | 4 uA |
| `nb_startup` | Senses the zero-current state on `nc`, the sink cascodes' gate, with a narrow NMOS, pulls the PMOS gates down until the reference runs, then lets go. Its pull-up is opened and its sense node clamped while powered down | 0.07 uA |
| `nb_mirror` | Wide-swing PMOS diode MD on `ibm`, four cascoded 1 uA outputs of 8 um2 each, and a plain low-overdrive PMOS feed of two units for the level generator, copies of the follower's diode MB | 7 uA |
| `nb_level` | Two replicas of the follower's M1 and M1C at a fifth of their width on the 2 uA feed, over a stack of four diodes that sets the line, with a 7.4 pF MOS bypass on `lvf`, clamped to `vss` while powered down. A second stack is switched in with `fast`, so the line keeps its level when the feed doubles | (in the feed) |
| `nb_ssf` | MB diode on `ibs` in two halves, five cascoded M3 units giving 5 uA into x, one more unit biasing the line, the self-cascode follower M1/M1C, the feedback device M2, and the compensation branch from x: Rz1 (15 kohm), Cc (1.09 pF) and Rz2 (9 kohm) to `vss`. In high-speed mode one half of MB is switched out in its drain, so every copy on `ibs` doubles, a second M2 is switched in at its drain, and Rz2 is bypassed | 7 uA, 14 uA with `hs` high |

We departed from the plan in eight places, each kept in `doc/design_review.rst` beside the review's findings with the independent review that followed it.

- A plain M1 has only about 160 kohm of output resistance at 5 uA in this process, which gave 570 ohm at tt. M1 is a self-cascode: a short lower half under a wide upper half with one gate.
- One more unit of MB sources about 1 uA into the line, so that M2 idles above M1's current. A 2 uA step out of the line otherwise cut M2's current by 60 % at ss_cold, where the constant-gm reference gives 0.7 uA, and the line took 200 ns to settle.
- The level generator's feed copies the follower's diode MB at 0.1 V overdrive instead of the mirror's diode MD, so it keeps saturated with `lvf` close to `vdd` and the line holds against the supply. `nb_mirror` takes `ibs` for this.
- The level generator runs two replicas on 2 uA instead of one on 1 uA. The time constant of its resistance with the bypass, about 1 us at ss_cold on 1 uA, set how long the line took to come within 1 mV after a power-down, and a boost of the feed on wake-up was tried and changed no wake time.
- The compensation branch runs x, Rz1, Cc, Rz2, `vss`, where the plan's revision 4 has x, Cc, z, Rz, `vss`. Drawn in the plan's order, Cc's bottom plate put about 10 fF across Rz and the overshoot at ss_fastp_cold rose by 1.2 points in low-power mode and 3 points in high-speed mode. Rz2 still sits at `vss`, so its bypass is an NMOS with full gate drive.
- The bypassed part is 9 of the 24 kohm, not half. The overshoot with `hs` high under mismatch at ss_cold read 8.1 % at 3 sigma with halves.
- The second M2 is switched at its drain, not at its source. Switched at its source, it floated in low-power mode and the line model's fit failed.
- The line's diodes are two stacks of four 12 um / 0.5 um devices, one always in and one switched in with `hs`, so the line keeps its level across modes and the two stacks' mismatch sets the step between modes.

`doc/failures.rst` keeps the failures met on the way, with their causes and fixes.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | ground and substrate |
| `line` | output | shared low reference, 0.21 to 0.40 V over the corners, pulled to `vss` while powered down. The 1 pF of cap_cmim beside the peripherals' gates is part of the follower's compensation and must be placed on the line. The overshoot stays within the specification's 10 % at every corner in both modes from 1 to 1.5 pF, and exceeds it with the gates alone or with 2 pF. The line sources at most the follower's current, which is lowest at ss_cold. It holds within 10 mV up to 3.96 uA drawn out of it at ss_cold and 5.83 uA at tt (7.66 and 11.3 uA with `hs` high), and a steady load beyond that pulls it down |
| `out1` .. `out4` | output | 1 uA at tt, sourced into the peripherals' NMOS mirror diodes, no current while powered down |
| `pd` | input | power-down, CMOS level in the `vdd` domain, high = off |
| `hs` | input | high-speed mode, CMOS level in the `vdd` domain, high = follower at 10 uA; ignored while `pd` is high, and may change at any time. Tie it to `vss` where the mode is not used, because a floating `hs` sets the follower's mode |

The top level's port order is `nipper_bias vdd vss line out1 out2 out3 out4 pd hs`. While `pd` is high the line is pulled to `vss`.

The line's limits of load come from runs of commit 1553940, at every corner and crossing in both modes, of decks that are not benches of the project. The datasheet's section Operating conditions describes them and gives their figures.

The reference is a constant-gm design, so its current follows temperature: the outputs give 0.70 uA at ss_cold and 1.40 uA at ff_hot (`op`). The specification bounds the output current at typical only.

## Power-down

While `pd` is high every current stops. `nb_powerdown` filters `pd` and buffers it into `on` and `off`, which drive PMOS clamps to `vdd` and NMOS clamps to `vss`. The filter keeps pulses up to 20 ns from the clamps, because a clamp pulse of a few nanoseconds resets the reference but not `lvf`, and the kick then lifts the line 5 to 50 mV for about a microsecond. Any pulse that does pass leaves the Schmitt trigger at least 18 ns long.

The buffer delays every edge of `pd` and `hs`. The release of `pd` is slower than its assertion, and the filter on `hs` is slower than the one on `pd`. Most of each delay is in the slow stage and the trigger. `on` and `off` cross 2 to 24 ns after the trigger's output `clean`, and `fast` 5 to 12 ns after its own trigger's. The wake-up and mode-settling figures below are read from the pin, so they include these delays.

| Edge | Output | tt (ns) | Every corner and crossing (ns) |
|---|---|---|---|
| `pd` rises | `on` falls | 57 | 39 to 85 |
| `pd` rises | `off` rises | 69 | 46 to 102 |
| `pd` falls | `on` rises | 88 | 61 to 131 |
| `pd` falls | `off` falls | 93 | 65 to 139 |
| `hs` rises | `fast` rises | 91 | 56 to 146 |
| `hs` falls | `fast` falls | 151 | 98 to 239 |

Each delay runs from the pin crossing half of `vdd` to the output crossing it, from the running state, with the pins driven through 1 kohm with 1 ns edges as the benches drive them. The figures are from a transient of the whole circuit of commit 1553940 with the datasheet's loads and `nb_ssf` and `nb_level` extracted, which is not one of the project's benches. The slowest corners are ss_hot and ss_fastp_hot, the fastest ff_cold and ff_slowp_cold. In the same run a 20 ns pulse on either pin moved `on`, `off` and `fast` by under 0.2 % of `vdd` at every corner.

| Block | Held while powered down |
|---|---|
| `nb_reference` | `pg` and `pc` to `vdd`, `ng` and `nc` to `vss`, and the footer under the sources of MN1, the resistor, MNR, MSC, MSM and MSS opened |
| `nb_startup` | pull-up opened, sense node to `vss`, so the kick device is off |
| `nb_mirror` | `ibm` to `vdd`, so MD and the outputs are off |
| `nb_ssf` | `ibs` to `vdd` (MB, M3, the line bias unit and the level feed off), x and `line` to `vss` |
| `nb_level` | `lvf` to `vss` |

The footer lifts the NMOS sources by tens of millivolts while powered down, so the long NMOS devices above it see a negative V_GS. With the footer held on, the off current read 33.7 nA at tt and 502 nA at ff_hot against 4.4 nA and 101 nA with it (schematic runs of the `wake` bench on commit 0512e1b). `ng` and `nc` are clamped to `vss` itself. The `lvf` bypass is a thin-oxide MOS capacitor whose gate tunnelling (9 nA at ss_cold to 147 nA at ff_hot) would cost off current and droop 6 to 20 mV per microsecond, so `lvf` is let go to `vss` and charged again on wake-up.

On wake-up, once `on` has risen after the filter's delay, the start-up's sense node rises on its pull-up and the kick pulls `pg` down through a 50 kohm resistor, which holds the kick to about 20 uA at every corner, so the reference comes up without driving the outputs past four times their current. The 2 uA feed charges `lvf` again, and the two replicas settle it with a time constant of about 0.5 us at ss_cold. The `wake` bench holds `pd` high through the supply ramp and releases it at a steady supply, powers down for 20 us, releases again and ends with a 200 ns glitch, all in one transient, and measures the off current over the last 5 us of the power-down. Wake-up is the time from `pd` crossing half of `vdd` until every output stays within 1 % and the line within 1 mV of its running value. The bench also prints how far the outputs and the line overshoot on the way. In the CI run below, wake-up took 2.97 to 4.56 us after 20 us powered down and after power-on, the glitch recovery 2.94 to 4.48 us, and the off current was 7.9 nA at tt and at most 131 nA at ff_hot, against 5.2 nA and 103 nA before the high-speed mode (CI run of commit 6cb69b0): the gates of the mode filter's trigger and of `fast`'s driver sit at `vdd` while `hs` is low and tunnel (Design failures, Off current of the mode's filter). On wake-up the outputs peaked at 1.15 to 3.4 times their running current and the line at most 1.3 mV above its value, and pulses of 2 ns and 5 ns on `pd` moved the line by under 0.0003 mV. The mode changes that the bench leaves out (glitches of 20 ns and 2 us, slow edges, a release on the ramp, 1 ms at ff_hot) are recorded, with their figures, in the note Power-down and start-up records (`doc/power_down.rst`).

## High-speed mode

While `hs` is high, `nb_ssf` switches out one half of its diode MB in its drain, so the follower's five M3 units, the line bias unit and the level feed all double their current, with no gate on `ibs` or `pc` switched. A second M2 is switched in at its drain, so M2 keeps its current density and x stays where it is, and XSR bypasses Rz2, since the doubled g_m2 wants less of Rz. `nb_level` switches in a second stack of line diodes for the doubled feed, so the line keeps its level. `fast`, which drives every mode switch, comes from `hs` through a filter built like that on `pd` but slower (its delays are under Power-down) and a gate with `on`, so pulses under about 20 ns never reach the switches, and the switches sit in their low-power state while the chip is powered down. `fast` rises with `on`, so a wake-up with `hs` high runs in high-speed mode from the start, and the line then overshoots its running value by up to about 9 mV (listed in `signoff/pending`).

The two modes side by side over the five corners and five crossings, from the CI runs of commits 67a2d7d and 5b3ab76, whose `values.csv` are identical (the figures of the results table below):

| Figure | Low-power (`hs` low) | High-speed (`hs` high) | Bound |
|---|---|---|---|
| Supply current at tt | 18.45 uA | 26.09 uA | at most 30 uA in both modes |
| Line output resistance at 1 kHz | 38.9 to 98.9 ohm | 24.3 to 62.3 ohm | at most 500 ohm |
| Line impedance at 1 MHz | 517 to 1051 ohm | 175 to 334 ohm | at most 1500 ohm low-power, 350 ohm high-speed (own rows) |
| Overshoot on a 50 mV step | 4.57 to 7.45 % | 5.23 to 9.57 % | at most 10 % |
| Peak of the line for a 2 uA load step | 4.6 to 6.09 mV | 2.57 to 3.31 mV | at most 10 mV low-power, 5 mV high-speed (own rows) |
| Settling within 0.5 mV after a 2 uA load step | 82.4 to 164 ns | 34.3 to 64.7 ns | at most 200 ns low-power, 100 ns high-speed (own rows) |
| Wake-up after 20 us powered down | 2.97 to 4.56 us | 2.77 to 3.91 us | at most 5 us |

An edge of `hs` moves M1's current while its gate sits on `lvf` behind the 7.4 pF bypass, so the line steps and then settles with the level generator. In the same run `mode_hs` read the line back within 1 mV 1.14 to 1.53 us after an edge, its largest move 16.5 to 28.1 mV, the outputs within 0.34 %, and the settled line with `hs` high -0.53 to 0.18 mV from its level with `hs` low (-3 to 2.2 mV at ss_cold under mismatch, 3 sigma of 20 samples). Peripheral designers should change `hs` while their switched-capacitor loads are idle and allow 1.6 us before they rely on the line within 1 mV. The outputs, whose mirror sees none of the mode's switches, move by under 0.6 %, also with 2 uA on the line and for a 20 ns pulse on `hs`, which the filter keeps from the switches but which couples from the pin. The note High-speed mode records (`doc/high_speed.rst`) gives the changes that CI leaves out: `hs` changed while the line carries 2 uA, pulses of 20 ns and 2 us on `hs`, and `hs` held high through power-on, glitches on `pd` and a release on the supply ramp.

## Results

Every row at every corner, from the CI run of commit 67a2d7d on a clean clone with an empty HOME (`signoff run signoff/nipper_bias.toml` inside `.ci/run`). The CI runs of commit 5b3ab76, which added these figures to the docs, and of commit d26e73c, twice (once with a copy of the project's shared folder beside the clone, where signoff's lock check passed), gave the same `values.csv` line for line and the same last lines. Its last lines were SIGNOFF OPEN for the main configuration, whose two failed rows are listed in `signoff/pending`, and SIGNOFF PASS for `nb_ssf` and `nb_level`. The table was made from that run's `build/signoff/nipper_bias/spec/values.csv` by `tclsh scripts/results.tcl values.csv signoff/nipper_bias.limits.toml signoff/nipper_bias.toml`, which reads each figure's view from the run folders beside it. Besides the five locked corners, the configuration adds five crossings: slow transistors with fast passives at 1.08 V, cold and hot (`ss_fastp_cold`, `ss_fastp_hot`), fast transistors at 85 C and 1.08 V (`ff_hot_lowv`), and fast transistors with slow passives at 85 C and 1.08 V (`ff_slowp_hot_lowv`) and at -40 C and 1.32 V (`ff_slowp_cold`). The rows from `line_impedance_1mhz` down are our own: the line at the kickback's frequencies and time scales, against the supply, the start-up, power-down and wake-up, the outputs' compliance, and the line under mismatch.

"extracted" means the whole circuit with `nb_ssf` and `nb_level` extracted from their layout and the other four blocks as schematics. signoff says so in its notes ("nb_powerdown, nb_reference, nb_startup, nb_mirror: simulated from the SPICE netlist, with no layout extracted"), while its `values.csv` and its row lines label every figure "schematic". `model_bandwidth` compares the Verilog-A model, fitted at each corner, with that circuit. A mismatch row shows mean minus and plus 3 sigma of its 20 fixed-seed samples (50 at tt for the output mismatch rows). The stretch rows are printed and gate nothing.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_fastp_cold | ss_fastp_hot | ff_hot_lowv | ff_slowp_hot_lowv | ff_slowp_cold | View |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| supply_current | at most 30 | uA | 18.45 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | extracted |
| output_resistance | at most 500 | ohm | 65.15 | 43.51 | 85.26 | 44.16 | 87.58 | 38.86 | 76.37 | 88.41 | 98.93 | 49.45 | extracted |
| bandwidth | at least 5 | MHz | 68.22 | 51.62 | 62.46 | 72.57 | 86.84 | 73.11 | 87.36 | 85.47 | 61.02 | 51 | extracted |
| peaking | at most 1 | dB | 0.3129 | 0.3709 | 0.2773 | 0.3717 | 0.2375 | 0.4014 | 0.3133 | 0.2408 | 0.2101 | 0.3432 | extracted |
| overshoot | at most 10 | % | 5.977 | 6.965 | 5.439 | 6.863 | 5.435 | 7.452 | 6.604 | 5.45 | 4.571 | 6.484 | extracted |
| low_resistance_span | at least 200 | mV | 419.6 | 481.2 | 422.6 | 413.9 | 333.1 | 488.5 | 436.6 | 327.9 | 312.3 | 399.8 | extracted |
| startup | at most 20 | us | 7.717 | 7.93 | 9.267 | 6.073 | 7.769 | 8.048 | 9.328 | 8.253 | 8.436 | 5.734 | extracted |
| mismatch_12 | at least -5, at most 5 | % | -2.99 to 2.847 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | extracted |
| mismatch_23 | at least -5, at most 5 | % | -2.828 to 2.707 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | extracted |
| mismatch_34 | at least -5, at most 5 | % | -3.071 to 3.226 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | extracted |
| main_typical | at least 0.9, at most 1.1 | uA | 1.015 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | extracted |
| main_corners | at least 0.15, at most 0.55 | V | 0.303 | 0.3916 | 0.3157 | 0.2941 | 0.2212 | 0.3984 | 0.327 | 0.2204 | 0.2093 | 0.287 | extracted |
| model_bandwidth | at least -15, at most 15 | % | -3.827 | -1.81 | -4.232 | -3.215 | -5.854 | -3.336 | -5.878 | -5.494 | -3.749 | -1.535 | model |
| supply_current_stretch | at most 20 (stretch) | uA | 18.45 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | extracted |
| output_resistance_stretch | at most 200 (stretch) | ohm | 65.15 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | extracted |
| line_impedance_1mhz | at most 1500 | ohm | 724.6 | 1043 | 846.9 | 636.9 | 519.7 | 634 | 516.6 | 527.9 | 859.4 | 1051 | extracted |
| kick_peak | at most 10 | mV | 5.206 | 6.091 | 5.292 | 5.303 | 4.601 | 5.338 | 4.681 | 4.657 | 5.272 | 6.071 | extracted |
| kick_settle | at most 200 | ns | 113.6 | 162.9 | 131.5 | 100.4 | 82.77 | 100 | 82.4 | 83.55 | 132.8 | 163.6 | extracted |
| overshoot_design | at most 8 | % | 5.977 | 6.965 | 5.439 | 6.863 | 5.435 | 7.452 | 6.604 | 5.45 | 4.571 | 6.484 | extracted |
| iout_supply | at least -0.25, at most 0.25 | % | -0.1656 | -0.2224 | -0.2021 | -0.1404 | -0.1644 | -0.2226 | -0.2087 | -0.2122 | -0.2286 | -0.1396 | extracted |
| line_supply | at least -0.5, at most 0.5 | mV | -0.1699 | -0.3396 | -0.2447 | -0.1281 | -0.1454 | -0.3882 | -0.2765 | -0.1953 | -0.1873 | -0.1198 | extracted |
| startup_kick | at least 0.45 | V | 0.8801 | 0.9099 | 0.788 | 0.9658 | 0.7771 | 0.8946 | 0.7736 | 0.6482 | 0.6629 | 0.9902 | extracted |
| startup_residual | at most 0.13 | uA | 0.06524 | 0.05136 | 0.03419 | 0.1197 | 0.08403 | 0.05136 | 0.03419 | 0.05356 | 0.05369 | 0.1197 | extracted |
| off_current_typical | at most 10 | nA | 7.901 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | extracted |
| off_current | at most 300 | nA | 7.901 | 0.5697 | 14.95 | 13.37 | 131.3 | 0.5695 | 14.9 | 107.8 | 107.5 | 13.26 | extracted |
| wake | at most 5 | us | 3.596 | 4.561 | 3.928 | 3.429 | 3.204 | 3.953 | 3.592 | 2.969 | 3.337 | 3.783 | extracted |
| wake_first | at most 10 | us | 3.596 | 4.523 | 3.927 | 3.43 | 3.207 | 3.919 | 3.592 | 2.969 | 3.337 | 3.784 | extracted |
| wake_peak | at most 300 | % | 102.7 | 159.6 | 39.77 | 201 | 49.95 | 129.6 | 22.59 | 15.18 | 31.12 | 238.2 | extracted |
| wake_line_peak | at most 5 | mV | 0.5761 | 0.01933 | 0.1265 | 1.091 | 1.338 | 0.04164 | 0.08473 | 0.1417 | 0.3339 | 0.8659 | extracted |
| spike_line_peak | at most 5 | mV | 0.0002336 | 8.616e-5 | 0.0001861 | 0.0002361 | 0.0003241 | 0.0001489 | 0.0002726 | 0.0002641 | 0.0001935 | 0.0001539 | extracted |
| spike_peak | at most 300 | % | 0.702 | 2.353 | 0.5331 | 0.9891 | 0.4781 | 1.912 | 0.4287 | 0.4813 | 0.5961 | 1.214 | extracted |
| wake_glitch | at most 5 | us | 3.529 | 4.476 | 3.851 | 3.421 | 3.119 | 3.871 | 3.519 | 2.944 | 3.207 | 3.774 | extracted |
| out1_headroom | at most 0.6 | V | 0.2477 | 0.1879 | 0.2813 | 0.208 | 0.3055 | 0.2026 | 0.3047 | 0.3006 | 0.278 | 0.1928 | extracted |
| output_resistance_hs | at most 500 | ohm | 40.15 | 26.65 | 53.7 | 27.57 | 56 | 24.3 | 49.78 | 56.99 | 62.34 | 30.21 | extracted |
| bandwidth_hs | at least 5 | MHz | 136.8 | 103.6 | 124.2 | 144.9 | 169.6 | 144.2 | 168.8 | 166.3 | 121.8 | 103.6 | extracted |
| peaking_hs | at most 1 | dB | 0.2764 | 0.3346 | 0.2419 | 0.3376 | 0.2046 | 0.3752 | 0.2924 | 0.208 | 0.17 | 0.3014 | extracted |
| overshoot_hs | at most 10 | % | 7.077 | 7.406 | 6.561 | 7.829 | 7.814 | 8.99 | 9.572 | 7.653 | 5.234 | 6.443 | extracted |
| low_resistance_span_hs | at least 200 | mV | 422.5 | 485.8 | 427.2 | 419.1 | 336.9 | 492.8 | 438.7 | 330.1 | 315.5 | 407.2 | extracted |
| supply_current_hs | at most 30 | uA | 26.09 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | tt only | extracted |
| line_impedance_1mhz_hs | at most 350 | ohm | 232.8 | 333.9 | 278.4 | 202.1 | 175.6 | 204.2 | 174.6 | 179.1 | 283.1 | 331.1 | extracted |
| line_impedance_1mhz_hs_stretch | at most 250 (stretch) | ohm | 232.8 | 333.9 | 278.4 | 202.1 | 175.6 | 204.2 | 174.6 | 179.1 | 283.1 | 331.1 | extracted |
| kick_peak_hs | at most 5 | mV | 2.879 | 3.312 | 2.939 | 2.901 | 2.574 | 2.954 | 2.635 | 2.607 | 2.911 | 3.264 | extracted |
| kick_settle_hs | at most 100 | ns | 46.42 | 64.7 | 54.71 | 40.4 | 34.28 | 40.74 | 34.43 | 34.8 | 55.12 | 64.35 | extracted |
| wake_hs | at most 5 | us | 3.596 | 3.905 | 3.719 | 3.429 | 3.133 | 3.541 | 3.195 | 2.774 | 3.335 | 3.783 | extracted |
| mode_level | at least -5, at most 5 | mV | -0.216 | -0.3704 | -0.4681 | 0.1728 | -0.1602 | -0.338 | -0.527 | -0.02956 | 0.03013 | 0.1761 | extracted |
| mode_settle | at most 2 | us | 1.316 | 1.304 | 1.519 | 1.153 | 1.292 | 1.135 | 1.318 | 1.333 | 1.533 | 1.333 | extracted |
| mode_line_peak | at most 30 | mV | 22.23 | 16.54 | 25.92 | 18 | 28.1 | 17.48 | 27.63 | 27.85 | 26.19 | 17.06 | extracted |
| mode_out_peak | at most 1 | % | 0.2132 | 0.2374 | 0.344 | 0.2518 | 0.1393 | 0.1913 | 0.1286 | 0.1163 | 0.1331 | 0.289 | extracted |
| output_resistance_mismatch | at most 500 | ohm | not bound | 38.54 to 48.33 | 73.17 to 97.05 | not bound | 73.29 to 101.6 | not bound | not bound | not bound | not bound | not bound | extracted |
| overshoot_mismatch | at most 8 | % | not bound | 6.489 to 7.444 | 5.311 to 5.592 | not bound | not bound | 7.046 to 7.953 | 6.101 to 7.226 | not bound | not bound | not bound | extracted |
| line_impedance_1mhz_mismatch | at most 1500 | ohm | not bound | 822.4 to 1254 | 734.8 to 952.4 | not bound | 456.4 to 580.7 | not bound | not bound | not bound | not bound | not bound | extracted |
| kick_settle_mismatch | at most 200 | ns | not bound | 138.7 to 186.8 | 121.1 to 141.8 | not bound | 76.67 to 88.95 | not bound | not bound | not bound | not bound | 139.1 to 188.2 | extracted |
| line_level_mismatch | at least 0.15, at most 0.55 | V | not bound | 0.3726 to 0.406 | 0.298 to 0.3292 | not bound | not bound | not bound | not bound | not bound | not bound | not bound | extracted |
| line_supply_mismatch | at least -0.5, at most 0.5 | mV | not bound | -0.3745 to -0.2986 | not bound | not bound | not bound | -0.4353 to -0.333 | not bound | not bound | not bound | not bound | extracted |
| output_resistance_mismatch_hs | at most 500 | ohm | not bound | 23.46 to 29.95 | not bound | not bound | not bound | not bound | not bound | not bound | not bound | not bound | extracted |
| line_impedance_1mhz_mismatch_hs | at most 350 | ohm | not bound | 281.3 to 390.4 | not bound | not bound | not bound | not bound | not bound | not bound | not bound | not bound | extracted |
| overshoot_mismatch_hs | at most 8 | % | not bound | 6.535 to 8.271 | not bound | not bound | not bound | 7.731 to 10.23 | 8.294 to 11.06 | not bound | not bound | not bound | extracted |
| kick_settle_mismatch_hs | at most 100 | ns | not bound | 58.1 to 72.01 | not bound | not bound | not bound | not bound | not bound | not bound | not bound | not bound | extracted |
| mode_level_mismatch | at least -5, at most 5 | mV | not bound | -2.97 to 2.178 | not bound | not bound | not bound | not bound | not bound | not bound | not bound | not bound | extracted |

Two rows are open, both our own rows under mismatch with `hs` high, each listed in `signoff/pending` with its best figure after three recorded attempts (Design failures): `line_impedance_1mhz_mismatch_hs` reads 390 ohm at ss_cold against 350 ohm (nominal 334 ohm), and `overshoot_mismatch_hs` 8.27 % at ss_cold, 10.2 % at ss_fastp_cold and 11.1 % at ss_fastp_hot against 8 %, where the nominal overshoot with `hs` high reads up to 9.57 %, under the specification's 10 %. The stretch row `line_impedance_1mhz_hs_stretch` (250 ohm) is missed at four corners (ss_cold, ss_hot, ff_slowp_hot_lowv and ff_slowp_cold) and gates nothing. `signoff/pending` also holds the stack devices that keep less than the plan's 50 mV beyond saturation while every row holds, the line's overshoot on a wake-up with `hs` high (`wake_line_peak_hs`), two findings of the plan's review that belong with the drawing of the power-down buffer and the wake-up (R5-1 and R5-2), and a `tool:` row for signoff's view tags. The seven planted faults of the main configuration and the one of `nb_ssf` all failed their checks in the same run. In low-power mode the rows with least room are our own mismatch rows at the slow cold corners, `kick_settle_mismatch` (188.2 ns at ff_slowp_cold against 200 ns) and `overshoot_mismatch` (7.95 % at ss_fastp_cold against 8 %), which Cc trades against each other (Design failures, Kick settling under mismatch at its bound). The `wake` row is judged at the nominal point, where ss_cold reads 4.56 us; over 10 fixed-seed mismatch samples outside CI, on an earlier circuit, it read 5.11 us at mean plus 3 sigma there, past its 5 us (note Power-down and start-up records; R5-2 in `signoff/pending`). `doc/datasheet.rst` carries the same figures with the benches' other figures, plots and the model against the core, generated by `make datasheet` from this run.

## Set-up and use

The project needs these tools, which no package registry serves: `signoff` (the project's sign-off command), ngspice 45, Magic, KLayout, OpenVAF and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs Tcl, make, git, patch and gnuplot (Debian's `gnuplot-nox`, which draws the datasheet's plots and which the tests call) from Debian where they are missing, and stops with a clear error if one of the others is absent.

On a fresh machine two commands do the set-up and the checking:

```
make sim CORNER=tt   # main job: draws the core, runs every bench at typical (the line model's fit too), prints the row verdicts and every figure
make test            # the tests of our scripts (bash .ci/run runs them, then the whole sign-off)
```

`bash .ci/run` runs `make test`, `make layout` and `make rules`, then `signoff run` on every configuration in `signoff/`. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason, and CI prints that list.

While designing:

| Command | What it does |
|---|---|
| `make sim CORNER=tt` | draws the core, then every bench at that corner with the row verdicts as `signoff sim` prints them and each figure tagged schematic, extracted or model (`CORNER` is tt, ss, ff or a corner name; `TEMP=` and `VDD=` move it, and `HS=1` runs the benches in high-speed mode, the model and `mode_hs` left out). The margin bench runs on the schematic, since it probes devices by name |
| `make mc` | the mismatch bench over the rows' 50 fixed-seed samples at tt, then `ac`, `step`, `kick` and `op` over 20 fixed-seed samples at ss_cold, ss_hot and ff_hot, `ac`, `step` and `kick` with `hs` high and `mode_hs` over 20 samples at ss_cold, with mean, sigma and mean plus and minus 3 sigma of the line figures |
| `make modes` | the mode-change benches outside CI: glitches of 20 ns and 2 us on `pd`, slow 10 us edges both ways and a release during the supply ramp at every corner, and a 1 ms power-down at ff_hot, each with its recovery time; then pulses of 20 ns and 2 us on `hs`, `hs` changed while the line carries 2 uA either way, and the start-up, the glitches and the release on the ramp with `hs` high from power-on, at every corner |
| `make layout` | draws `nb_ssf` and `nb_level` with Magic into `build/gds/` and adds the EXTBlock layer over rppd |
| `make drc`, `lvs`, `pex` | that group of `signoff run` on `signoff/nb_ssf.toml` and `signoff/nb_level.toml`, after `make layout` |
| `make rules` | our own LU.b and wide-metal spacing checks on every drawn cell |
| `make layout-png` | the layout pictures `doc/nb_ssf.png` and `doc/nb_level.png`, generated by `doc/layout_png.py` |
| `make signoff` | `signoff run` on the main configuration |
| `make model CORNER=tt` | compiles `model/nb_line.va` with OpenVAF into `build/model/`, then runs the `model` bench at that corner: fits the line model to the extracted core and prints the model's figures beside the core's |
| `make fault-model FAULT=cc_four_units CORNER=tt` | the same on a copy of the tree with a planted fault applied, to show how far the fault moves the model |
| `make record` | the long record: the line model under 300 cycles of switched-capacitor kickback from four peripherals at tt and ss_cold, checked against the extracted core over the first 10 cycles (about 2 minutes) |
| `make datasheet` | fills the generated parts of `doc/datasheet.rst` and its plots from `RUN` (default `build/signoff/nipper_bias`, made by `signoff run signoff/nipper_bias.toml --only spec` when it is missing) and the drawn cells' reports beside it (made by `signoff run` of `signoff/nb_ssf.toml` and `signoff/nb_level.toml` when missing), runs `budget` at every corner into `build/datasheet/extra` when the run has none, and fails naming each part it could not fill |

`make sim` is a design command, not the sign-off. Its exit status says whether every bench ran and printed its figures. It fails when ngspice reports an error, when a post script fails or prints no figure, when a bench prints no figure, or when `signoff sim` itself stops. A missed row does not fail it. `scripts/check_runs.tcl` makes this check from the run folders and the lines that `signoff sim` prints for each run, since a run folder keeps no status of its own and the log of a failed ngspice run can still hold figures. `make mc` fails in the same cases.

### Rows and corners

`signoff sim` judges every row at whatever corner it is given. The rows bind as follows.

| Rows | Bind at |
|---|---|
| `supply_current`, `main_typical`, `mismatch_12`, `mismatch_23`, `mismatch_34` | tt only |
| `supply_current_stretch`, `output_resistance_stretch` | tt only, and gate nothing |
| `off_current_typical` | tt only |
| `output_resistance_mismatch`, `line_impedance_1mhz_mismatch` | ss_cold, ss_hot and ff_hot, 20 fixed-seed samples, 3 sigma |
| `line_level_mismatch` | ss_cold and ss_hot, 20 fixed-seed samples, 3 sigma |
| `overshoot_mismatch` | ss_cold, ss_hot, ss_fastp_cold and ss_fastp_hot, 20 samples, 3 sigma |
| `kick_settle_mismatch` | ss_cold, ss_hot, ff_slowp_cold and ff_hot, 20 samples, 3 sigma |
| `line_supply_mismatch` | ss_cold and ss_fastp_cold, 20 samples, 3 sigma |
| `supply_current_hs` | tt only, with `hs` high |
| `output_resistance_mismatch_hs`, `line_impedance_1mhz_mismatch_hs`, `kick_settle_mismatch_hs` | ss_cold, with `hs` high, 20 samples, 3 sigma |
| `overshoot_mismatch_hs` | ss_cold, ss_fastp_cold and ss_fastp_hot, with `hs` high, 20 samples, 3 sigma |
| `mode_level_mismatch` | ss_cold, 20 samples of `mode_hs`, 3 sigma |
| every other row | every corner and crossing, the rows ending in `_hs` with `hs` high |

A tt-only row that misses at another corner is therefore not a failure of `make sim`. `make sim CORNER=ss`, for example, shows `main_typical` missed, because the outputs give 0.70 uA at ss_cold by design, and still exits 0. Pass `--samples 0` to `signoff sim` by hand to run a bench at its nominal point alone.

## Benches

| Bench | Prints |
|---|---|
| `op` | supply current, the four output currents, line voltage, feed current, line move and output 1's change in percent for 50 mV less supply |
| `ac` | output resistance at 1 kHz, bandwidth, peaking, input shelf, line impedance at 1 MHz, lowest frequency at which the impedance passes 500 ohm |
| `step` | overshoot of 50 mV steps up and down, the worse of the two, and the least x minus line during each step and overall |
| `span` | span of line voltage with output resistance at 500 ohm or less |
| `startup` | t95 from the start of a 10 us supply ramp, start-up residual current, peak of the start-up's sense node on the ramp |
| `wake` | wake-up with `pd` held high through the supply ramp (`wake_first_us`), after 20 us powered down (`wake_us`) and after a 200 ns glitch (`glitch_us`), the off current (`idd_off_na`) and the start-up's sense peak after the release at a steady supply |
| `mode_spike` | pulses of 2 ns and 5 ns on `pd`: recovery after each, and how far the outputs and the line rise over their running values (rows `spike_peak` and `spike_line_peak`) |
| `mode_glitch`, `mode_slow`, `mode_ramp`, `mode_long` | recovery and overshoot after each release of `pd` in the mode changes of `make modes` (and the off current after 1 ms at ff_hot); no row uses them |
| `mode_hs` | `hs` raised at 30 us and lowered at 45 us while running: for each edge the time until the line stays within 1 mV of its new level, the line's largest move and the outputs' largest change in percent, the worst of both edges, and the settled line with `hs` high less the settled line with `hs` low (`line_step_mv`). `iload` puts a steady current on the line |
| `mode_hs_pulse` | the same figures for a 20 ns and a 2 us pulse on `hs`; run by `make modes`, no row uses it |
| `mismatch` | signed difference of neighbouring outputs |
| `kick` | peak, settling time and shift of the line for 2 uA load steps into and out of the line, each step and the worse of the two |
| `margin` | V_DS - V_DSAT of every stack device, in either mode (`--at hs=1`) |
| `compliance` | the highest voltage on `out1` at which its current stays within 1 % of its value at the peripheral diode's voltage, and the headroom below `vdd` that leaves |
| `budget` | supply current of each block (the level generator's is metered with the mirror's); run by `make datasheet`, no row uses it |
| `model` | command bench (`model/bench.tcl`): fits the line model to the core at the corner, then prints the model's bandwidth error against the core, and each view's line impedance at 1 kHz and 1 MHz, overshoot and 2 uA kick peak, with the fitted parameters |
| `block_ssf`, `block_level` | the drawn cells alone, extracted, in their own configurations |

The line exists so that kickback from the peripherals' switched-capacitor loads settles fast, so `ac` and `kick` judge it at those frequencies and time scales as well as at 1 kHz. `ac` writes the impedance from 1 kHz to 1 GHz at 40 points a decade to `zout.dat`. `z_500_khz` is interpolated on log scales, and when the impedance does not pass 500 ohm within the sweep the post script says so and prints no value. In `kick` the load current steps from rest to 2 uA into the line at 0.5 us, back to rest at 2.5 us and to 2 uA out of the line at 3.5 us, with 1 ns edges and a 1 ns step limit, in a transient that starts from the operating point. The peak is the largest deviation from the line's value at the edge. The settling time runs from the edge until the line stays within 0.5 mV of its final value, the mean over the last tenth of the step's window. A line that has not settled by half the window fails the post script rather than give a number. A load that swings from 2 uA in straight to 2 uA out, a 4 uA step, is not a case of the benches. The first independent review measured it at 10.2 mV and 206 to 208 ns at ss_cold and ff_slowp_cold, on the revision before the level feed moved to MB.

`step`, `ac` and `kick` read only nets, such as `v(xdut.xfollower.x)`, and the currents of the bench's own sources, because the core's devices are renumbered once it is extracted. Every bench that starts from an operating point also prints the reference copy (`iref_ua`), so a reference left at zero current shows. Every bench drives `pd` and `hs` through 1 kohm with 1 ns edges, `pd` held low unless the bench is about power-down and `hs` from the deck parameter `hs` (default 0), so a row in high-speed mode is the same bench with `at = {hs = 1}`. Idle and off currents come from a transient. The post-processing scripts (`benches/post_*.tcl`, `benches/measure.tcl`) and the scripts that `make sim` and `make mc` use have their tests in `tests/`, with their inputs in `tests/cases/`.

## Line model

`model/nb_line.va` is a continuous-time Verilog-A model of the follower and the level generator's output, compiled with OpenVAF, for records too long for the transistors. It follows the loop's three nodes (the line, the follower's drain x, and the node between Rz and Cc), with M1's and M2's currents clamped at zero and the level generator's resistance and bypass ahead of the input. The `model` bench (`model/bench.tcl`) fits every parameter at each corner from the extracted core's own responses at that corner (`model/fit.tcl`), simulates core and model with the same load and stimuli, and prints the bandwidth error that `model_bandwidth` bounds, with each view's line impedance at 1 kHz and 1 MHz, overshoot and kick peak. It compiles the model from source in its own run folder, so CI does too. `doc/model.rst` gives the equations, the fit and where the model departs from the core, and `doc/model_record.rst` the long record under switched-capacitor kickback (`make record`). `doc/datasheet.rst` is the datasheet, with its tables and plots generated by `make datasheet`.

## Drawn core

`layout/nb_ssf.tcl` and `layout/nb_level.tcl` are short Magic Tcl scripts that place the kit's device generators and wire them by hand, with each device's size in a table at the top. `layout/draw.tcl` holds their shared drawing procedures. In `nb_ssf`, the five M3 units and the line bias unit are split into two fingers each and placed in one mirror-symmetric row (dummy, f, a to e, MBa, MBb, e to a, f, dummy), so MB's two halves, one finger each, share the centroid of the units they copy, with each cascode finger under its unit. MB's switch sits above the row over MBb's drain. M1C is two 10 um fingers that share their drain on x, and M2 and M2b are the two fingers of one device that share their source, so the mode adds only M2b's gate to x. Rz is eight straight rppd segments of 5.875 um beside the NMOS row, three for Rz2, whose top end r meets XSR, and five for Rz1, whose top end meets x. Cc sits beside the array with its bottom plate on z, where its capacitance to the substrate stands beside Cc, and its top plate strapped on TopMetal1 to r. Substrate ties ring the NMOS devices, Rz and Cc, and the PMOS well has its own ring of n+ ties. The power-down switches sit in spare room: the x and line clamps between M1 and M1C under their tracks, and the `ibs` clamp in the well above the mirror row's centre. The ports and the nets x and z are labelled on metal in the top cell.

In `nb_level` the NMOS devices stand in one row beside the MOS bypass: the `lvf` clamp, the two copies of each replica device side by side on a shared gate bar, and the mode switch, with `mu` and `mid` on Metal3 tracks. The two stacks of line diodes sit above them, each one strip of eight 6 um fingers on one gate bar with its columns in the order mid, a, b, c, foot, c, b, a, mid, so that every device of the stack has one finger on each side of the centre. Substrate ties ring the cell. The ports and the nets `mid` and `ml` are labelled on metal in the top cell.

![nb_ssf](doc/nb_ssf.png)
![nb_level](doc/nb_level.png)

The pictures are generated by `make layout-png`. In the CI run above signoff measured `nb_ssf` at 1921 um2 and `nb_level` at 1108 um2. Each cell has a configuration of kind analog of its own (`signoff/nb_ssf.toml`, `signoff/nb_level.toml`) with a typical and two extreme corners, where DRC, LVS and C extraction run and one row judges the extracted cell alone (`block_ssf.rout_ohm` at most 500 ohm, `block_level.lvf_v` within its window). In the main configuration both cells are simulated from their layout, with `parasitics = "c"`, and a run without `build/gds/CELL.gds` gives no figure for any row, so it fails. signoff extracts the GDS afresh in every run and keeps no extracted netlist between runs, and CI and `make sim` rebuild the GDS from the scripts first.

## Own rule checks

`layout/rules.py` measures two of the kit's rules on one drawn cell in KLayout (`klayout -b -r layout/rules.py -rd gds=FILE -rd cell=NAME`). It exits with 1 when a rule is broken and with 2 when the layout can't be read: a missing file, a file that is not GDS, a missing or empty cell, or a cell with no shape on Activ or on any metal layer the rules read.

LU.b asks that every part of an N+ area outside NWell lie within 20 um of a substrate tie. N+ is Activ outside pSD and nSD block, and a tie is Activ inside pSD, both outside NWell and PWell block, as the kit's deck derives them. The kit's own LU.b only asks that some part of each N+ area be within reach, so ours is stricter. The ties are grown by a 360-sided disc, and the worst distance is the radius, bisected to 1 nm, at which they first cover all N+.

A line is wide where it survives shrinking and regrowing by half the width limit, as in the kit's deck, so a line of exactly the limit is not wide. Its space to every other shape of the layer is checked where the two run side by side for longer than the run limit.

| Class | Layers | Wider than | Run above | Space at least | Kit rule |
|---|---|---|---|---|---|
| `wide` | metal1 | 0.3 um | 1 um | 0.22 um | M1.e |
| `wide` | metal2 to metal5 | 0.39 um | 1 um | 0.24 um | M2.e to M5.e |
| `wide10` | metal1 to metal5 | 10 um | 10 um | 0.6 um | M1.f to M5.f |
| `wide` | topmetal2 | 5 um | 50 um | 5 um | TM2.bR |

The kit holds Metal1 to the 1 um run and to the 10 um class as well, and we follow it. TM2.bR is only a recommended rule in the kit's deck, but it counts here, and inductor areas (IND) are left out of the wide part as the kit does.

| Figure | Meaning |
|---|---|
| `lub_worst_um` | largest distance from any point of N+ outside NWell to the nearest tie; not printed when the cell has no such N+ or no tie |
| `lub_violations` | N+ areas with a part more than 20 um from every tie |
| `LAYER_CLASS_space_min_um` | least space beside a wide line, sought out to four times the rule; not printed when the layer has no wide line or nothing that near, with a line saying which |
| `LAYER_CLASS_violations` | spaces under the rule, one for each pair of facing edges |
| `violations` | total of all the counts above |

Every broken rule is also listed with its place in um. The tests in `tests/rules.test` draw small layouts with known answers at test time (`tests/cases/make_rule_layouts.py`).

## Planted faults

Planted faults in `tests/faults/` are applied to a copy by `signoff run`, each a slip that a designer could make:

| Fault | Configuration | Must fail |
|---|---|---|
| `cc_damping_one.patch`: Cc sized for a damping of 1 (0.32 pF), schematic and layout | `nipper_bias` | `overshoot` and `peaking` |
| `weak_release.patch`: start-up release device drawn at minimum width | `nipper_bias` | `main_typical` |
| `cc_four_units.patch`: Cc split into four units in parallel, each left at the single unit's size (4.6 pF), schematic and layout | `nipper_bias` | `line_impedance_1mhz`; it also moves the model (`make fault-model`) |
| `pc_bar_short.patch`: the pc bar over the cascode gates stops one finger short | `nb_ssf` | `lvs` |
| `pullup_open.patch`: the gate of the start-up's pull-up switch wired to `vdd` instead of `off`, so the pull-up is open while the chip runs | `nipper_bias` | `startup_kick` |
| `sense_clamp_open.patch`: the gate of the start-up's sense clamp wired to `vss` instead of `off`, so the clamp never closes | `nipper_bias` | `off_current` |
| `mode_gate_off.patch`: the mode gate in the power-down buffer takes `off` instead of `on`, so `fast` never rises and the line stays in low-power mode with `hs` high | `nipper_bias` | `line_impedance_1mhz_hs` |

With the pull-up open the kick never acts, and after a release of `pd` the reference stays at zero current at tt and the cold corners and comes back in 6.5 us at ff_hot, where leakage starts it. The `wake` bench then withholds its wake figures, which signoff counts as a run with no value rather than a failed figure, so the fault is aimed at the sense node's peak, which the bench prints in any case (below 6 mV at every corner tried). With the sense clamp open the sense node floats up while powered down, the kick device turns on against the `pg` clamp, and the chip draws 8 to 12 uA while off at tt and the cold corners (schematic runs of the wake bench).

The power-down and mode pins are driven by filters, inverters and one NAND gate, which are circuits like the rest and have no logic description, so there is no logic bench, no OpenROAD flow and no logic fault. `mode_gate_off` is a slip in that gate, and `ac` with `hs` high catches it at every corner.

## CI

A whole `.ci/run` took 1282 s (21.4 minutes) on a clean clone of commit 5b3ab76 with an empty HOME, on this 8-core machine, and 1274 s on commit 67a2d7d. On commit d26e73c, which changed no simulation, it took 1854 s and 1930 s (the main configuration's rows 1465 s and 1527 s, its faults 297 s and 306 s), past our aim of 30 minutes; no cause was found. In the run of 5b3ab76 the main configuration's rows took 1001 s, most of it the 20-sample mismatch rows of the line in both modes, whose step runs at a 0.5 ns limit, and its seven planted faults 207 s. Each drawn cell's configuration took under 10 s. CI compiles the line model from source in every run of the `model` bench. The long record (`make record`), the mode changes (`make modes`) and the datasheet (`make datasheet`) are not part of CI.
