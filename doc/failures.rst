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
