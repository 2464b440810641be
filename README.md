# NIPPER-BIAS

NIPPER-BIAS is a bias generator for the analog peripherals of a microcontroller on IHP SG13G2 at 1.2 V. It sources four cascoded 1 uA currents into the peripherals' NMOS mirrors and holds their shared low-reference line near 0.35 V at well under 500 ohm, on about 15 uA in all. The line is driven by a super source follower (Gray, Hurst, Lewis and Meyer, *Analysis and Design of Analog Integrated Circuits*, 5th ed., section 3.4.4) biased at 5 uA, whose local loop divides the follower's output resistance by its loop gain. Its input comes from a diode-stack level generator that replicates the follower, so the line tracks the follower's own V_GS over process and temperature.

```
            nb_startup
                | ng, pg
   +------------+---------------------------+
   | nb_reference  beta multiplier, rppd    |
   +----+--------------+----------------+---+
        | ibm          | pc             | ibs
        v              v (both)         v
   +-----------+                 +---------------------+
   | nb_mirror |--> out1..out4   | nb_ssf              |
   | MD, 4 x MU|                 | MB, 5 x M3, M1/M1C, |--> line
   | feed MF   |                 | M2, Cc              |
   +-----+-----+                 +----------^----------+
         | lvf    +----------+              | in
         +------->| nb_level |--------------+
                  +----------+   (lvf = in at the top level)
```

All blocks are hand-written SPICE subcircuits under `cells/`, on sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim, with estimated wire loads named `Cw_*`. The top level `cells/nipper_bias.sp` only joins them.

| Block | Function | Current at tt |
|---|---|---|
| `nb_reference` | Beta multiplier with its K = 8 NMOS pair weakly inverted and one 104 kohm rppd resistor. Gives the 1 uA sinks `ibm` and `ibs` and the cascode bias `pc`, which comes from a replica of the cascodes | 3 uA |
| `nb_startup` | Senses the zero-current state through a copy of the NMOS diode, pulls the PMOS gates down until the reference runs, then lets go | 0.07 uA |
| `nb_mirror` | Wide-swing PMOS diode MD on `ibm`, four cascoded 1 uA outputs of 8 um2 each, and a plain PMOS feed for the level generator | 6 uA |
| `nb_level` | Replica of the follower's M1 and M1C at a fifth of their width on the feed, over a diode that sets the line, with a 7.4 pF MOS bypass on `lvf` | (in the feed) |
| `nb_ssf` | MB diode on `ibs`, five cascoded M3 units giving 5 uA, the self-cascode follower M1/M1C, the feedback device M2 and Cc of 4.5 pF on its drain x | 6 uA |

We departed from the original architecture in one place. A plain M1 has only about 160 kohm of output resistance at 5 uA in this process, which gave 570 ohm at tt. M1 is therefore a self-cascode: a short lower half under a wide upper half with one gate, so the lower half keeps about 0.13 V of V_DS while x needs only 0.3 V above the line. `doc/design_review.rst` keeps this change beside the review's findings, and `doc/failures.rst` keeps the failures met on the way.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | ground and substrate |
| `line` | output | shared low reference, 0.26 to 0.43 V over the corners, for 1 pF plus the peripherals' gates |
| `out1` .. `out4` | output | 1 uA at tt, sourced into the peripherals' NMOS mirror diodes |

The reference is a constant-gm design, so its current follows temperature: the outputs give 0.59 uA at ss_cold and 1.51 uA at ff_hot (`op`). The specification bounds the output current at typical only.

## Results

Every locked row at every corner, from the CI run of commit 889a635 on a clean clone (`signoff run signoff/nipper_bias.toml` inside `.ci/run`). The table was made from that run's `build/signoff/nipper_bias/spec/values.csv` by `tclsh scripts/results.tcl`. Besides the five locked corners, the configuration adds three crossings: slow transistors with fast passives at 85 C and 1.08 V (`ss_fastp_hot`), fast transistors at 85 C and 1.08 V (`ff_hot_lowv`) and fast transistors with slow passives at -40 C and 1.32 V (`ff_slowp_cold`). Every figure is from the schematic. The core is not drawn yet, so the rows that the specification places on the extracted core (output resistance, bandwidth, peaking, overshoot) are met on the schematic only and stay open in `signoff/pending`, as does the model row.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_fastp_hot | ff_hot_lowv | ff_slowp_cold | View |
|---|---|---|---|---|---|---|---|---|---|---|---|
| supply_current | at most 30 | uA | 14.77 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | schematic |
| output_resistance | at most 500 | ohm | 74.03 | 59.96 | 106.9 | 46.83 | 93.78 | 98.26 | 100.2 | 51.56 | schematic |
| bandwidth | at least 5 | MHz | 20.34 | 14.65 | 15.79 | 26.18 | 26.4 | 21.86 | 23.88 | 18.8 | schematic |
| peaking | at most 1 | dB | 0.2753 | 0.3346 | 0.2826 | 0.2697 | 0.1506 | 0.2761 | 0.1572 | 0.2746 | schematic |
| overshoot | at most 10 | % | 3.837 | 4.412 | 3.913 | 3.868 | 2.823 | 3.876 | 2.94 | 3.786 | schematic |
| low_resistance_span | at least 200 | mV | 451.9 | 477.1 | 446.3 | 449.6 | 376.3 | 455.4 | 355.3 | 435.1 | schematic |
| startup | at most 20 | us | 9.312 | 9.393 | 9.363 | 9.254 | 9.209 | 9.388 | 9.264 | 9.211 | schematic |
| mismatch_12 | at least -5, at most 5 | % | 3.285 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | schematic |
| mismatch_23 | at least -5, at most 5 | % | 2.674 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | schematic |
| mismatch_34 | at least -5, at most 5 | % | 3.02 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | schematic |
| main_typical | at least 0.9, at most 1.1 | uA | 0.998 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | schematic |
| main_corners | at least 0.15, at most 0.55 | V | 0.3432 | 0.4236 | 0.3583 | 0.3292 | 0.272 | 0.3682 | 0.262 | 0.3218 | schematic |
| model_bandwidth | at least -15, at most 15 | % | not run | not run | not run | not run | not run | not run | not run | not run | none yet |
| supply_current_stretch | at most 20 | uA | 14.77 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | schematic |
| output_resistance_stretch | at most 200 | ohm | 74.03 | tt only | tt only | tt only | tt only | tt only | tt only | tt only | schematic |

Mismatch rows are the 3-sigma spread of 50 fixed-seed samples at tt. The stretch rows are printed and gate nothing.

## Set-up and use

The project needs these tools, which no package registry serves: `signoff` (the project's sign-off command), ngspice 45, KLayout (for `make rules` and its tests) and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs Tcl, make, git and patch from Debian where they are missing, and stops with a clear error if one of the three is absent.

On a fresh machine two commands set up and check the work:

```
make sim CORNER=tt   # main job: every bench at typical, the row verdicts and every figure
make test            # the tests of our scripts (bash .ci/run runs them too)
```

`bash .ci/run` runs `make test` and then `signoff run` on every configuration in `signoff/`. `signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason, and CI prints that list.

While designing:

| Command | What it does |
|---|---|
| `make sim CORNER=tt` | every bench at that corner, with the row verdicts as `signoff sim` prints them and each figure tagged schematic, extracted or model (`CORNER` is tt, ss, ff or a corner name; `TEMP=` and `VDD=` move it) |
| `make mc` | the mismatch bench over the rows' 50 fixed-seed samples at tt, then `ac`, `step`, `kick` and `op` over 20 fixed-seed samples at ss_cold and ss_hot, with mean, sigma and mean plus and minus 3 sigma of the line figures |
| `make signoff` | `signoff run` on the main configuration |
| `make rules` | our own LU.b and wide-metal spacing checks on every cell in `RULE_CELLS` (nb_ssf and nb_level), read from `build/gds/CELL.gds`; fails if a file is missing |
| `make layout`, `drc`, `lvs`, `pex`, `model`, `datasheet` | not built yet; each fails with a message |

`make sim` is a design command, not the sign-off. Its exit status says whether every bench ran and printed its figures. It fails when ngspice reports an error, when a post script fails or prints no figure, when a bench prints no figure, or when `signoff sim` itself stops. A missed row does not fail it. `scripts/check_runs.tcl` makes this check from the run folders and the lines that `signoff sim` prints for each run, since a run folder keeps no status of its own and the log of a failed ngspice run can still hold figures. `make mc` fails in the same cases.

### Rows and corners

`signoff sim` judges every row at whatever corner it is given. The rows bind as follows.

| Rows | Bind at |
|---|---|
| `supply_current`, `main_typical`, `mismatch_12`, `mismatch_23`, `mismatch_34` | tt only |
| `supply_current_stretch`, `output_resistance_stretch` | tt only, and gate nothing |
| every other row | every corner |

A tt-only row that misses at another corner is therefore not a failure of `make sim`. `make sim CORNER=ss`, for example, shows `main_typical` missed, because the outputs give 0.59 uA at ss_cold by design, and still exits 0.

### Mismatch of the line figures

`make mc` runs the line benches with seeds 1 to 20 at ss_cold and ss_hot and prints, per corner, the mean, the sample standard deviation and mean plus and minus 3 sigma of `ac.rout_ohm`, `step.overshoot_pct`, `ac.z_1mhz_ohm`, `kick.kick_settle_ns` and `op.vline_v` (`scripts/mc_summary.tcl`). The whole target took 7 min on this 8-core machine while other simulations shared it.

## Benches

| Bench | Prints |
|---|---|
| `op` | supply current, the four output currents, line voltage, feed current, line move and output 1's change in percent for 50 mV less supply |
| `ac` | output resistance at 1 kHz, bandwidth, peaking, input shelf, line impedance at 1 MHz, lowest frequency at which the impedance passes 500 ohm |
| `step` | overshoot of 50 mV steps up and down, the worse of the two, and the least x minus line during each step and overall |
| `span` | span of line voltage with output resistance at 500 ohm or less |
| `startup` | t95 from the start of a 10 us supply ramp, start-up residual current |
| `mismatch` | signed difference of neighbouring outputs |
| `kick` | peak, settling time and shift of the line for a 2 uA load step into the line and then out of it, each step and the worse of the two |
| `margin` | V_DS - V_DSAT of every stack device |

The line exists so that kickback from the peripherals' switched-capacitor loads settles fast, so `ac` and `kick` judge it at those frequencies and time scales as well as at 1 kHz. `ac` writes the impedance from 1 kHz to 1 GHz at 40 points a decade to `zout.dat`. `z_500_khz` is interpolated on log scales, and when the impedance does not pass 500 ohm within the sweep the post script says so and prints no value. In `kick` the load current steps from 0 to 2 uA into the line at 40 us and to 2 uA out of it at 45 us, with 1 ns edges and a 1 ns step limit. The peak is the largest deviation from the line's value at the edge. The settling time runs from the edge until the line stays within 0.5 mV of its final value, the mean over the last tenth of the step's 5 us window. A line that has not settled by half the window fails the post script rather than give a number. The step out of the line swings the load by 4 uA, from 2 uA in to 2 uA out.

`step`, `ac` and `kick` read only nets, such as `v(xdut.xfollower.x)`, and the currents of the bench's own sources, because the core's devices are renumbered once it is extracted. Every bench that starts from an operating point also prints the reference copy (`iref_ua`), so a reference left at zero current shows. The post-processing scripts (`benches/post_*.tcl`, `benches/measure.tcl`) and the scripts that `make sim` and `make mc` use have their tests in `tests/`, with their inputs in `tests/cases/`.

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

## CI

A whole `.ci/run` took 37 s on a clean clone with an empty HOME, in the run above, on this 8-core machine. In that run the rows took 20 s and the three planted faults 16 s. Planted faults in `tests/faults/` are applied to a copy by `signoff run`: Cc sized for a damping of 1 must fail the overshoot and peaking rows, and a start-up release device drawn too weak must fail `main_typical`.
