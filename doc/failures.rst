Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
went into the circuit, bench or script. Figures come from single-bench runs
(``signoff sim``) at the corner named.

Plain follower too resistive
----------------------------

With a plain M1 (20 um / 1 um) the line read 570 to 725 ohm at tt in ``ac``.
At 5 uA and 0.2 V of V_DS, M1's output resistance is only about 160 kohm
(gds/I_D near 1.2 /V), so the loop gain g_m2 r_o1 was about 9, not the 30 of
the plan. A longer M1 helped little (445 ohm at 80 um / 4 um) and multiplies
the gate capacitance that the ``lvf`` bypass must exceed a hundredfold.

Fix: M1 is a self-cascode, a short lower half (6 um / 0.3 um) under a wide
upper half (20 um / 1 um) with one gate. The short half's higher (halo)
threshold leaves it about 0.13 V of V_DS while the upper half multiplies its
output resistance. The level generator's replica is the same pair at a fifth
of the width. The line now reads 47 to 107 ohm over the corners.

Self-cascode with a short upper half
------------------------------------

With the upper half at 0.5 um the lower half's V_DS collapsed to 20 to 40 mV
and the line read 600 to 860 ohm at ss_hot. The short upper half has the
higher threshold, which works against the self-cascode. Fix: upper half at
1 um, lower half at 0.3 um.

Cascode bias moving the wrong way
---------------------------------

``pc`` first came from one narrow, long PMOS diode (0.5 um / 8 um at 0.5 uA).
Its V_SG rose with temperature and current while the cascodes' fell, so
vdd - pc was 0.63 V at ss_cold and 0.73 V at ff_hot. The margin bench read
3 mV on MD at ss_cold and -119 mV on MB's cascode at ff_hot.

Fix: ``pc`` comes from a replica of the 4 um / 1 um cascodes on top of a
narrow PMOS (1 um / 4 um) at 1 uA, so it follows the cascodes' threshold.
The mirror's cascodes are 12 um / 1 um, which leaves MD its 0.2 V overdrive
from the shared ``pc``, and MB became a plain diode, because no single ``pc``
kept both MB's cascode and MD saturated at ff_hot. MD and MU now keep 24 to
53 mV.

Reference resistor from the weak-inversion formula
--------------------------------------------------

n U_T ln 8 gives about 70 mV and 70 kohm, but 36 kohm of rppd gave 2.86 uA.
At 1 uA and 2 um the K = 8 pair is only moderately inverted and its drains
sit 0.4 V apart, so the pair's difference is about 104 mV. Fix: rppd
0.5 um / 200 um (about 104 kohm), 1.00 uA at tt.

Start-up pull-up too strong
---------------------------

The first pull-up (0.15 um / 10 um, gate on vss) drew 0.58 uA at tt and
1.06 uA at ff_cold after start. Fix: two 0.15 um / 40 um devices in series,
0.06 to 0.13 uA over the corners, as the ``startup`` bench prints.

Output resistance read from a scalar
------------------------------------

``ac`` first indexed the one-point 1 kHz result as a vector (``rout[0]``),
and the run gave no output-resistance figure. Fix: the bench takes
``abs(v(line))`` of that point directly.

Figures lost when a bench failed
--------------------------------

``make sim`` stopped when ``signoff sim`` exited non-zero, so no figure of
the other benches was printed. Fix: the target prints every figure, then
returns the simulator's status.

Feed current read as zero
-------------------------

``op`` read the level feed's current as exactly 0, because a device's
current is not kept in a transient unless it is saved. Fix: the bench saves
that current before the transient.

Device names in a control loop
------------------------------

The margin bench's loop over device names first wrote ``x$dev`` inside the
``@n...`` vector name, and ngspice found no such device, because it does not
substitute a variable in the middle of a word. Fix: ``x{$dev}``, in the echo
label too.

Outputs following the supply
----------------------------

In the first circuit the sinks copied MN1 at about 0.6 V of V_DS against its
own 0.21 V, and MN2's drain followed pg. The outputs moved 3.7 % at tt and
5.1 % at ss_cold for 50 mV less supply (``op``, ``iout_supply_pct``).

Fix, in three steps, each run with ``signoff sim`` at the corners named:

- The sinks and MN2 got NMOS cascodes biased from a replica of MN1 under a
  replica of the cascode, and rppd went from 200 um to 135 um to put MN1
  back at 1 uA. The outputs then moved -0.35 % at tt.
- Cascodes of 1 um length gave only about 30 of gain, and the sink sources
  still moved 1.4 mV for 50 mV of supply. Longer pair and sink devices
  (10 um / 4 um) and a 16 um / 16 um PMOS mirror brought the worst corner to
  -0.264 % (ff_hot_lowv) and -0.251 % (ss_cold).
- Cascodes of 4 um length (MCM, MCS, MCP and their replica) gave -0.23 % at
  ff_hot_lowv and -0.22 % at ss_cold, inside the 0.25 % target at every
  corner and crossing.

Line against the supply
-----------------------

The line moves for 50 mV less supply by the change in the level feed's
current against the follower's. The target is 0.5 mV at every corner and
crossing. Each attempt used the same ``op`` measurement (50 mV supply step
after start-up):

1. Cascoded sinks and pair, the feed MF at 2 um / 4 um, the line diode ML at
   0.8 um. The line moved -1.22 mV at ss_cold, -0.62 mV at ss_hot, -2.70 mV
   at ss_fastp_cold and -1.36 mV at ss_fastp_hot (schematic).
2. MF at 4 um / 8 um, so lvf moves its current less, and ML at 1.4 um, which
   lowers lvf and leaves MF more V_SD. The worst corner became -0.94 mV at
   ss_fastp_cold (-0.46 mV at ss_cold, schematic). ML at 2.0 um gave
   -0.57 mV but left M2 only 5 mV beyond saturation at ff_hot, so it was not
   kept.
3. ML at 1.7 um with M2 at 0.7 um, and the longer sink cascodes. The worst
   corner was -0.70 mV at ss_fastp_cold on the extracted core. There the
   50 mV drop takes the supply to 1.03 V, and MF, a copy of the mirror's
   diode MD at MD's 0.2 V overdrive, lost 1.3 % of its current against the
   follower's 0.4 %.
4. MF became a plain copy of the follower's diode MB (16 um / 4 um, MB's W/L)
   at about 0.1 V overdrive, which is the low-overdrive feed the plan asks
   for. MF keeps 124 mV beyond saturation at ss_fastp_cold, and the line
   moves -0.43 mV there and -0.37 mV or less elsewhere (extracted core).
   nb_mirror takes ``ibs`` as a port for this. The independent review then
   found -0.52 mV at mean minus 3 sigma over 20 mismatch samples, since a
   higher line leaves MF less room. ML at 2.1 um lowers the line, and the
   row holds at 3 sigma at ss_fastp_cold and ss_cold, where it is now a
   mismatch row as well.

Overshoot under mismatch
------------------------

At ss_fastp_cold the load and Cc are 10 % smaller and the loop is least
damped. Over 20 fixed-seed mismatch samples the design's own 8 % target is
missed at mean plus 3 sigma:

1. Rz 26 kohm, Cc 1.08 pF, no line bias: 8.37 % (mean 7.79 %, sigma 0.19 %).
2. Rz 24 kohm, Cc 1.15 pF and the line bias unit: 8.23 %, and 8.42 % once
   the feed came from MB (mean 7.6 %, sigma 0.27 %, largest sample 8.15 %).
3. Cc 1.18 pF left the nominal overshoot at ss_fastp_cold at 7.55 % while
   the settling at ss_cold rose to 177 ns. Two line bias units with Cc
   1.25 pF gave 7.14 % at ss_fastp_cold but 7.64 % at ss_fastp_hot, for 1 uA
   more, and were not kept.
4. The independent review of the line bias unit found that the spread follows
   how far x comes down to the line during the rising step (r = -0.89 over
   the samples), not the reference current, and that without the unit the
   row reads 7.79 % while the kick settling misses 200 ns outright. ML at
   2.1 um lowers the line and gives M1C room: 8.13 % at ss_fastp_cold and
   8.06 % at ss_fastp_hot, which is now also a corner of the row.

The figures of attempt 1 and the first of attempt 2 come from the
independent review's runs, the others from ours, each ``signoff sim`` with 20
samples. The locked 10 % row holds in every sample. All four attempts were
read with the step bench's 2 ns step limit, which put the overshoot too high
(next entry). With the limit at 0.5 ns the design of attempt 4 meets the row.

Overshoot read high from a coarse time step
-------------------------------------------

The model bench's core run, with a 1 ns step limit, read 5.45 % overshoot at
tt where the ``step`` bench read 5.99 % on the same circuit and stimulus.
The ``step`` bench ran with a 2 ns limit on a 1 ns edge, and the gear
integration's error pushed the peak up. At tt the rising overshoot reads
5.99 % at 2 ns, 5.45 % at 1 ns, 5.36 % at 0.5 ns and 5.36 % at 0.25 ns, and
the falling one 4.88, 3.35, 2.99 and 2.94 %. Fix: the ``step`` bench and the
model bench's response run at 0.5 ns. ``signoff sim ... step --samples 20``
then read ``overshoot_mismatch`` at 7.25 % at ss_fastp_cold, 5.89 % at
ss_fastp_hot, 6.93 % at ss_cold and 4.97 % at ss_hot (mean plus 3 sigma), and
the nominal overshoot at those corners at most 6.77 %. The ``kick`` bench's 1 ns limit was
checked the same way at tt: 0.5 ns moves its peak by 0.04 mV and its
settling time by 0.1 ns.

Load step swinging through zero
-------------------------------

The first ``kick`` bench stepped the load from 2 uA into the line straight to
2 uA out of it, a 4 uA step, and read 20 mV and 420 ns at tt on the first
circuit. The step out of the line is meant to start from rest like the step
into it. Fix: the load returns to rest for 2 us between the two steps, and
the post script finds the return as a third edge and refuses a record
without it.

Rz-Cc network against the parasitic pole on x
---------------------------------------------

With Rz at 40 kohm and above, overshoot rose with Rz at fixed Cc (8.7 %,
16 % and 22 % at 40, 60 and 80 kohm with 1 pF at tt, schematic), because the
pole of Rz with x's own capacitance moved into the loop. Two changes gave
room: the M3 cascodes and M1C are drawn in two fingers that share their
drain on x, and the schematic says so with ``ng=2``, which roughly halves
their drain junctions. Rz was then chosen on the step and kick benches at
24 kohm with 1.15 pF.

Step out of the line at ss_cold
-------------------------------

With the follower's current at 3.5 uA at ss_cold (the reference gives
0.7 uA there), a 2 uA step out of the line cuts M2's current by 60 %, and
the line took 190 to 200 ns to settle on the extracted core, with 215 ns at
3 sigma over 20 mismatch samples. Fix: one more unit of MB sources about
1 uA into the line, so M2 idles higher, and Rz and Cc were re-chosen at
24 kohm and 1.15 pF for overshoot margin. The settling fell to 172 ns at
ss_cold and 194 ns at 3 sigma, for 1 uA more supply current.

Follower cascodes short of room hot
-----------------------------------

At ss_fastp_hot (1.37 uA reference) the M3 cascodes kept 5 mV beyond
saturation, and a falling input step overshot 11 %, since x rises towards
vdd as M1 turns off. Fix: the cascodes went from 4 um to 2 um wide, which
shifts room from the M3 units to the cascodes, and M2 went from 0.3 um to
0.7 um, which lowers x. ML went from 0.8 um to 1.7 um so M1C keeps its room.

Wider mirror cascode, less room
-------------------------------

A 24 um mirror cascode MDC, meant to give MD more V_SD at ss_cold, gave it
less (15 mV instead of 43 mV): its V_SG rose with width past about 12 um.
MDC stays at 12 um / 1 um.

Instance names differing in case
--------------------------------

A cascode named ``XMN2C`` beside ``XMN2c`` stopped ngspice with "device
already exists", since instance names are not case sensitive. Fix: the
cascodes are named ``XMCP``, ``XMCM`` and ``XMCS``.

Finger count missing from the schematic
---------------------------------------

Drawing MB, the M3 units and their cascodes in two fingers each raised the
extracted line resistance from 77 to 96 ohm at tt against a one-finger
schematic. Fix: the schematic gives ``ng`` as drawn, and both views agree.

Model gain of one
-----------------

The first cut of the line model drove M1's current from the gate-to-line
voltage alone, i1 = G1 (v_in - v_line). It gave a gain of one where the
core gives 0.893 at tt, since M1's body sits at ground and the line sees
g_m1 + g_mb1 while the input sees g_m1 only. Fix: the model takes both,
``gin`` for the input and ``g1`` for the line, and the fit reads their
ratio from the core.

Follower and line conductance not separable
-------------------------------------------

Fitted from the line's equation alone, G1 and the line's own conductance
came out equal at every band (67.7 uS each at tt), since both multiply the
line voltage. Fix: the fit takes G1/g_m1 from the x node, whose admittance
must be the same in the input run and the line run, and only then solves
the line's equation. The ratio holds at 1.12 within 0.1 % up to 30 MHz at
tt.

Model output resistance 10 % high
---------------------------------

With the x node's conductance left to the least-squares fit, the model read
71.5 ohm at 1 kHz against the core's 64.6 ohm at tt. The conductance is a
rounding error beside the capacitive terms over most of the band. Fix: it
is set from the core's output resistance at 1 kHz, and the fit keeps the
other terms.

Rz-Cc network on a coarse grid
------------------------------

The Rz-Cc network's time constant was first taken from a grid of 240 points
over five decades. On a known network a decade faster than the core's, the
fit read C_x 9 % high. Fix: a golden-section search between the best grid
point's neighbours, after which the test networks come back within 0.01 %.

Kickback record sampled on the switches' own charge
---------------------------------------------------

The long record first sampled the line halfway down the connect clock's
falling edge and read -1.4 to -2.3 mV at tt in every cycle, whichever way
the kick went. That was the connect switches' channel charge and overlap
pulling the line down by about 2.6 mV, not settling. Fix: the sample is
taken where the clock has fallen 10 % of its swing (note Line under
switched-capacitor kickback, section Failures on the way).

Results table labelled schematic
--------------------------------

The results table script printed the view that signoff's ``values.csv``
gives, "schematic" for every figure, although ``nb_ssf`` and ``nb_level``
run extracted. Fix: the view is read from each run folder's netlist, where
signoff marks the cells it extracted.

Line slow to wake on the level generator
----------------------------------------

With the clamps in place and the level generator as drawn (one 1:5 replica
on a 1 uA feed), the first ``wake`` runs on the schematic took 3.9 us at tt
and 6.3 us at ss_cold, and the line was the last figure to settle at most
corners. ``lvf`` charges the 7.4 pF bypass from 0 V, and once near its level
it settles with the time constant of the bypass and the stack's own
resistance, about 1 us at ss_cold. A boost that charges faster still leaves
that tail to reach 1 mV. Fix: two copies of the replica on a 2 uA feed,
which halves the stack's resistance for 1 uA more supply current. A boost
was added as well and later removed (Wake boost that changed nothing).

Replica at twice the width
--------------------------

The first 2 uA stack used one replica of twice the width. The line fell by
17 mV at tt (0.281 V against 0.298 V), because the 1.2 um and 4 um devices
had set the line through their narrow-width threshold, and at ff_hot the
lower line would take M2's last 15 mV beyond saturation. Fix: two copies of
the narrow devices in parallel, which give the line of the drawn design
within 0.1 mV.

Wake boost chattering at ss_cold
--------------------------------

The first boost ran while a copy of ML carried less than 60 % of the feed,
with no latch. At ss_cold and ss_fastp_cold the line never settled in
30 us, and it moved +1.2 mV for 50 mV less supply. Once the comparator
flipped, the copy of ML sat in triode, so its current fell and the working
threshold crept past the feed, where the boost could never let go. Fix at
the time: a latch armed by a power-down, which fell once the stack took
75 % of the feed and cut the boost and its own current.

Wake boost that changed nothing
-------------------------------

To plant a fault in the boost we wired its arming switch to the latch's
output, so the boost never ran. Every wake time stayed within 0.04 us of the
design's at every corner (schematic runs). The independent review of the
change found the same with the boost switch opened, and also that the latch
fell with ``lvf`` 75 to 178 mV past its level and disarmed itself at ff_hot
before the reference ran (note Design review, RX-4). Below its threshold the
MOS bypass is in depletion and holds little charge, so the 2 uA feed alone
brings ``lvf`` up in time, and the tail that remains is set by the stack's
resistance, which no boost shortens. Fix: the boost and its latch were
removed. ``nb_level`` is the two replicas, the bypass and the ``lvf`` clamp,
and the wake-up still takes 2.8 to 4.2 us over the corners.

Start-up pull-up over its budget
--------------------------------

With its first switch on ``off`` the pull-up read 0.132 uA after start at
ff_cold, over the 0.13 uA budget. Fix: both halves 44 um long, 0.120 uA at
ff_cold and ff_slowp_cold.

No kick on the supply ramp at ff from 50 C
------------------------------------------

Sensing ``nc`` with a 1 um / 4 um device, the sense node peaked at 7 mV on
the 10 us ramp at ff_hot and 4 mV at ff_hot_lowv. At ff from about 50 C up,
the leakage of MN2 and its cascode pulls ``pg`` low below 0.5 V of supply
and the reference runs before either pull-up half conducts. ``nc`` is at
0.13 V at 0.46 V of supply, where the sense device already outpulls the
pull-up. A weaker sense device (0.5 um / 8 um) raised the peak only to
25 mV, and it left the sense node higher after start, so the kick device
leaked 19 nA into ``pg`` and ``iout_supply`` read -0.32 % at ff_hot. It was
taken back. On a release of ``pd`` at a steady supply the kick acts at every
corner (0.52 to 0.73 V in those runs, 0.64 to 0.98 V once the kick ran
through its resistor), so the own row ``startup_kick`` bounds the sense
peak there.

Kick bench over the supply ramp
-------------------------------

With the line's mismatch rows at ff_hot too, the first whole CI run took
1447 s for the main configuration's rows alone, 7256 s of it in 89 runs of
``kick`` at about 81 s each. Its 1 ns step limit ran over the 10 us supply
ramp and 30 us of settling before the first load step. Fix: ``kick`` starts
from the operating point, as ``step`` does, with the same 5 us windows from
2 us. A run takes about 17 s, and at tt, ss_cold, ff_hot and ff_slowp_cold
the peak and settling time agree with the ramped bench within 0.01 mV and
2 ns.

Boost latch deciding on the supply ramp
---------------------------------------

The first whole CI run stopped one mismatch sample of ``op`` at
ss_fastp_cold with "timestep too small" at 4.8 us, with the supply at
0.52 V. The boost latch was settling its power-up state in weak inversion,
with ``starved`` at 0.12 V and ``bg`` at 0.31 V, and the solver stalled on
that slow regeneration. A smaller step limit ran through, but the latch had
no defined state at power-on. A skewed inverter (PMOS 1 um / 0.5 um, NMOS
0.3 um / 2 um) gave it one, and the same sample and 20 samples of ``op`` at
ss_cold and ss_fastp_cold ran through. The latch then went with the boost
(Wake boost that changed nothing).

Kick overdriving the reference on wake-up
-----------------------------------------

The independent review of the power-down change found that the kick device
(1 um / 1 um) pulled ``pg`` down to 0.2 to 0.55 V on every release of
``pd`` and let go only after the reference had overshot: the outputs peaked
at 2.2 to 12.3 times their running current and the line up to 27 mV above
its value (82 mV with the boost), for about 1 us (note Design review,
RX-3). No row saw it, since the wake time only asks when the figures settle.
We tried, on the schematic at every corner:

- a weaker kick device, 0.3 um / 4 um: outputs 1.0 to 3.9 times, line 1.7 mV
  at most, wake-up 4.3 us at ss_cold;
- a wider sense device (2 um / 4 um) to let go earlier: little change (3.6
  times, 4.4 us);
- a diode-connected device under the kick device: ss_cold then woke in 5.2
  to 6.1 us, while ff_slowp_cold still reached 2.4 to 4.1 times, because
  slow transistors need a strong kick and fast ones a weak one;
- an rppd resistor under the kick device, 50 kohm (0.5 um / 96 um) and
  100 kohm: 1.1 to 3.5 times and 4.2 us at worst with 50 kohm, 1.0 to
  2.5 times but 4.7 us at ss_cold with 100 kohm.

Fix: the 50 kohm resistor, which sets the kick's current nearly apart from
the transistors' corner. Own rows ``wake_peak`` (the outputs at most four
times their running current) and ``wake_line_peak`` (5 mV) bound it.

Short glitches on pd lifting the line
-------------------------------------

The second independent review drove ``pd`` high for 2 to 10 ns. That was
long enough for the clamps to reset the reference, x and the line, but the
0.5 um / 0.13 um clamp took only 25 to 110 mV off the 7.4 pF on ``lvf``.
The kick then drove the 2 uA feed to three times its current and pumped
``lvf``, and the line, up to 53 mV high for about 1 us (2 ns at ff_hot_lowv),
with 5 to 14 mV at every corner for 5 ns, past the 5 mV of
``wake_line_peak`` (note Design review, RY-1). From 20 ns on, ``lvf`` is
cleared and the peak stays under 3 mV. Fix: the power-down buffer filters
``pd`` with a slow first stage (0.3 um / 10 um and 0.3 um / 20 um) on a MOS
capacitor, followed by a Schmitt trigger. Pulses up to 20 ns never reach
``on`` and ``off`` at any corner, and the hysteresis keeps any pulse that
does get through at least 18 ns long. The trigger's first feedback devices
(0.5 um / 0.3 um) snapped so fast that the solver stopped the ``wake`` run
at tt with "timestep too small" as ``pd`` rose, and the ``kick`` run at
ff_cold found no operating point for its transient. With feedback devices
of 0.3 um / 2 um both run through, and the shortest pulse let through went
from 33 to 18 ns.

Kick device leaking at fast transistors, slow passives, hot
-----------------------------------------------------------

The same review ran ``op`` at ff with slow passives, 85 C and 1.08 V, a
crossing the configuration lacked, and read ``iout_supply`` -0.264 %,
against its 0.25 % bound. About a quarter of it was the 1 um / 1 um kick
device, which leaked 10 nA into ``pg`` after release, and the leakage fell
with the supply. A 1 um / 0.13 um device read -0.214 % but slowed the
wake-up at ss_cold from 4.24 to 4.46 us. Fix: 2 um / 0.13 um, which reads
-0.229 % there and wakes in 4.37 us at ss_cold (schematic runs), and the
crossing is a corner of the configuration (``ff_slowp_hot_lowv``).

Planted faults on a net the cell lacks
--------------------------------------

The first power-down faults drove the start-up's pull-up switch and sense
clamp from ``on``, which ``nb_startup`` has no port for, so the patched gate
was a floating net of its own. The faults were still caught, but not as the
slips their first lines described, and the sense clamp's patch applied only
with fuzz. Fix: ``pullup_open`` wires the pull-up switch's gate to ``vdd``
and ``sense_clamp_open`` wires the sense clamp's gate to ``vss``, both nets
the cell has, and each patch applies without fuzz.


Kick settling under mismatch at its bound
-----------------------------------------

``kick_settle_mismatch`` at ff_slowp_cold read 195.2 ns at mean plus 3 sigma
in the last signed-off design, 199.96 ns in the CI run of commit 0512e1b and
200.94 ns in that of d2fe84b, against its own 200 ns target. The nominal
settling stayed at 171 ns. The step out of the line sets it, with a sigma of
10 ns over the 20 samples against 4 ns for the step into it, and every
device added anywhere in the netlist draws the samples afresh, so the row
had no margin. The ramped ``kick`` bench gives the same figure on the same
samples. Fix: Cc 1.09 pF (27 um square) in place of 1.15 pF. On the
schematic the step out of the line then settles 8 ns sooner at ff_slowp_cold
and ss_cold, and the overshoot at ss_fastp_cold rises from 6.72 to 7.11 %,
which trades between this row and ``overshoot_mismatch`` (8 % at 3 sigma
at ss_fastp_cold, 7.35 % in the run of d2fe84b). Rz moves both the other
way: 52 um of rppd in place of 47 um gave 6 ns slower settling and 0.37
points less overshoot.

High-speed mode: a slow edge on the mode switches
-------------------------------------------------

The first ``mode_hs`` runs read the line's peak on the rising edge of
``hs`` at 28.8 mV at ff_hot, close to the 30 mV budget. We tried slowing
``fast`` with a weak driver and a MOS capacitor, so that the switches would
hand the current over gradually. The peak rose to 37 mV at ff_hot instead
of falling, and we did not keep it. ``fast`` keeps its sharp edge, and the
peak stays under 30 mV at every corner (``mode_hs`` in CI).

High-speed mode: damping with half of Rz bypassed
-------------------------------------------------

The plan bypasses half of Rz in high-speed mode, since g_m2 doubles. With
two equal halves of 23.5 um of rppd the overshoot with ``hs`` high under
mismatch at ss_cold read 8.10 % at mean plus 3 sigma over 20 fixed-seed
samples, past the 8 % of ``overshoot_mismatch_hs``, while the 1 MHz
impedance and the kick settling had room. The damping wants more of Rz left
in high-speed mode. Trials on the schematic, with the branch then ordered
x, Cc, z, Rz, ``vss`` (see Compensation order as drawn, below), each ``signoff sim`` of ``step``,
``ac`` and ``kick`` with ``hs`` high at ss_cold over the same 20 samples:

1. 19 um kept and 28 um bypassed: 8.63 % at the nominal point and 9.32 % at
   3 sigma, the wrong way.
2. 28 um kept and 19 um bypassed: 6.73 % nominal and 7.20 % at 3 sigma, with
   the kick settling at 70.7 ns at 3 sigma against 100 ns.
3. 29.4 um kept and 17.6 um bypassed, the drawn string of eight equal
   segments split five to three, which is what the circuit now uses.

The low-power mode keeps the whole 47 um, so its rows do not move.

The independent review of the mode then ran ``step`` with ``hs`` high at
ss_fastp_cold, where the smaller load and Cc leave the loop least damped,
and read 7.62 % at the nominal point and 8.92 % at mean plus 3 sigma over
10 samples. More of Rz kept in high-speed mode made it worse, as the pole
of Rz with x's own capacitance comes down (nominal, schematic):

.. list-table::
   :header-rows: 1

   * - Rz kept in high-speed mode
     - ss_cold
     - ss_fastp_cold
     - ss_fastp_hot
   * - 29.4 um (15 kohm)
     - 6.63 %
     - 7.62 %
     - 7.09 %
   * - 32.9 um
     - 6.86 %
     - 8.35 %
     - 8.93 %
   * - 35.3 um
     - 7.36 %
     - 9.04 %
     - 10.44 %
   * - 41.1 um
     - 9.05 %
     - 10.98 %
     - 14.32 %

So 29.4 um stays, and ``overshoot_mismatch_hs`` runs at ss_fastp_cold and
ss_fastp_hot as well as ss_cold, as the low-power row does.

High-speed mode: line impedance at 1 MHz under mismatch
-------------------------------------------------------

``line_impedance_1mhz_mismatch_hs`` bounds the 1 MHz impedance with ``hs``
high at ss_cold at 350 ohm, mean plus 3 sigma of 20 fixed-seed samples. The
nominal figure there is 332 ohm and the samples spread with a sigma of
21 ohm (6.3 %), so the row reads 399 ohm. At 1 MHz the impedance is about
C_c / (G1 g_m2), and both transconductances follow the follower's current,
so the spread is that of the current copied onto ``ibs``. Three attempts,
each ``ac`` with ``hs`` high at ss_cold over the same 20 samples (schematic):

1. The Rz split of the previous entry moved nothing (400 and 399 ohm),
   since Rz enters only through 1 + g_m2 Rz, small against
   g_m2 / (w C_c).
2. MB's halves at four times the area (4 um / 2 um each): sigma 19.9 ohm,
   no better, and the nominal figure rose to 364 ohm from the longer
   devices' threshold. Not kept.
3. The reference's MN1, MN2 units, replica and sinks at four times the area
   (20 um / 8 um): sigma 16.9 ohm and 390 ohm at 3 sigma, still missed, and
   four times the gate area on ``ng`` would slow the wake-up. Not kept.

A sensitivity run on the nominal ss_cold netlist (each device's gate moved
by 3 mV in turn, scaled by the kit's V_T mismatch for its area) puts the
largest parts on the reference's MN1 (16 ohm of sigma), on MB's kept half
(12.5 ohm) and on the follower's sink MSS (7.5 ohm), with the M3 units at
1.7 ohm each, which adds up to the 21 ohm seen. No single device in the
follower carries it, and meeting the row would take the reference and MB
together at a much larger area. The row stays open with its best figure in
``signoff/pending``. The nominal row ``line_impedance_1mhz_hs`` (350 ohm) is
met at every corner and crossing.

Mode devices in the drawn follower
----------------------------------

The first redraw of ``nb_ssf`` with the mode's devices failed DRC in two
places. The gate bars now joining M2 to M2b and XS2 to XSR left a notch of
0.08 um beside each via that takes the gate down (M1.b), because the 0.26 um
riser was narrower than the via's 0.3 um pad, and the free ends of the Rz
string kept Metal2 pads of 0.13 um2 (M2.d) once z left on Metal3 instead of
a Metal2 run. Fix: risers as wide as the pads, and the two end pads grown to
0.16 um2. ``signoff run signoff/nb_ssf.toml`` then passed DRC and LVS.

Margin bench after MB was split
-------------------------------

The ``margin`` bench probed MB by its old name and stopped with "no such
device or model name" at every corner once MB became two halves. It now
reads MB's kept half, MBa, and the second feedback device M2b, whose figure
means nothing in low-power mode, where its source floats.

Compensation order as drawn
---------------------------

The plan puts the high-speed bypass at ``vss`` by ordering the compensation
branch x, Cc, z, Rz, ``vss``, the same as x, Rz, z, Cc, ``vss`` in small
signal. Drawn that way, Cc's bottom plate carried 9.8 fF to the substrate on
z, across the whole of Rz, and the extracted overshoot at ss_fastp_cold rose
to 8.42 % in low-power mode (7.13 % on the schematic, 7.21 % as drawn before
the mode) and 10.61 % in high-speed mode, past ``overshoot_design`` and
``overshoot_hs``. Taking that capacitance off z in a copy of the extracted
netlist gave 7.69 %, and moving it to x 8.28 %. Neither Rz nor Cc buys it
back in both modes: with 40 um of Rz and Cc at 28 um square the low-power
figure came to 7.66 %, which leaves ``overshoot_mismatch`` no room, and more
Cc slows the kick settling past its own mismatch row.

Fix: the branch is x, XRz1, z, Cc, r, XRz2, ``vss``. XRz2 still sits at
``vss``, so XSR bypasses it with full gate drive, and Cc's bottom plate is on
z, where its capacitance stands beside Cc. The extracted overshoot at
ss_fastp_cold reads 7.54 % in low-power mode and 9.07 % in high-speed mode
(``signoff sim`` of ``step`` on the circuit of commit 5a85fbe). The CI run
gives the figures at every corner.

Second feedback device switched at its source
---------------------------------------------

With XM2b switched in at its source, its source floated in low-power mode.
The line model's fit then took the follower's gate-to-line capacitance as
-22 fF on the schematic and -54 fF as drawn at ss_fastp_cold, and the
``model`` bench stopped, while the same circuit without XM2b fitted 7.8 fF.
Fix: XM2b is switched at its drain by XS2, from the line, and its source is
on ``vss``. In low-power mode it pulls its own drain to ``vss`` and is off.

Line model without the x-to-line capacitance
--------------------------------------------

Drawn with XM2b switched at its drain, x and the line couple by 2.8 fF
(1.8 fF before the mode), and the fit's gate-to-line capacitance came out at
-0.5 fF at ss_fastp_cold and -1.2 fF at ss_cold. The fit had no term for
that coupling, so it pulled cgs down to stand in for it. Fix: the model and
its fit carry a capacitance cxl from x to the line. The fit then reads cgs
6.0 to 9.8 fF and cxl 2.4 to 3.0 fF at ss_cold, ss_fastp_cold, tt and
ff_hot, with the bandwidth within 6 % of the core's (``signoff sim`` of
``model``). The fit's tests gained a case with x and the line coupled by
3 fF.

Off current of the mode's filter
--------------------------------

The ``signoff run`` of the main configuration on commit 965767e read
``off_current_typical`` at 11.9 nA at tt against its 10 nA, where the
low-power circuit before the mode read 5.2 nA, and ``off_current`` rose at
every corner (27.0 nA at ff_cold against 4.6 nA). An operating point of the
whole circuit powered down, with each block on a supply of its own, put
7.7 nA at tt and 25.7 nA at ff_cold on the power-down buffer. While ``hs`` is
low the filter's node ``hlag`` sits at ``vdd``, and with it the gate of the
filter's NMOS capacitor (9 um2 of thin oxide, 3.9 nA of gate tunnelling at
tt) and of the trigger's two input devices (0.8 nA each); ``fastb`` at
``vdd`` held the gate of the ``fast`` driver's NMOS (0.8 nA).

A first fix made the capacitor a MIM capacitor and cut the three NMOS gates
to 0.15 um by 2 um, the same stack per width with a quarter of the gate
area. The powered-down buffer then drew 2.3 nA at tt and 6.8 nA at ff_cold,
and ``wake`` at tt read 6.5 nA off. But the ``signoff run`` of that circuit
(commit 4d5f0ca) lost nine figures: the operating point of ``kick`` at
ss_cold and of four mismatch samples there failed in ngspice's transient
fallback, and one sample of ``mode_hs`` stopped with the time step too small
at an edge of ``fast``. The same runs with the three devices at their old
size all completed. Fix: the capacitor alone is a MIM capacitor, 8 um
square, which rejects pulses on ``hs`` of up to 50 ns at tt, ss_cold and
ff_hot and passes 60 ns at tt and ss_cold and 70 ns at ff_hot, as the NMOS
capacitor did (a bench of the power-down buffer alone with 60 fF on
``fast``). ``signoff sim`` of ``wake`` at tt reads 8.0 nA off with ``hs`` low
and 6.3 nA with it high. Every operating point and transient of ``ac``,
``step``, ``kick``, ``mode_hs`` and ``op`` at ss_cold, nominal and over the 20
fixed-seed samples, and of ``ac``, ``step``, ``kick`` and ``span`` at
ss_fastp_cold then completed but one sample of ``mode_hs``, which again
stopped at the falling edge of ``fast``. ``mode_hs`` now puts 1 pA per volt
from every node to ground (``rshunt``); its 30 runs then complete, and the
failing sample's figures agree with a run at a 2 ns step limit.
The CI run of commit a7ff2c5 then lost ``compliance`` at ss_cold, which
stopped on the supply ramp with the time step too small at the supply node.
``compliance`` got the same shunts; that run then completes and reads the
compliance within 0.01 mV of a run at a 20 ns step limit.

Filter delays in the documents
------------------------------

The README and the note on short glitches gave the power-down buffer as
adding 31 to 77 ns to each edge of ``pd``, from standalone runs of the
buffer at six corners, and said that ``hs`` passes a filter of the same
delay. Neither holds for the buffer as it stands. A transient of the whole
circuit of commit 1553940 reads 57 ns for ``on`` to fall at tt and 88 ns for
it to rise, up to 139 ns for ``off`` to fall at ss_hot, and 56 to 239 ns
from ``hs`` to ``fast``. No record says which node or edge the old figure
was read from. The wrong figure moved no row, since the wake-up and
mode-settling rows are read from the pin. Fix: the README's section
Power-down gives each edge from that run.
