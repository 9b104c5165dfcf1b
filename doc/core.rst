Current amplifier core
======================

The core (``coa``) holds the column bus at VBUS through a low input resistance and delivers a copy
of the pixel current to OUT. It is one hand-written subcircuit in ``cells/coa.spice`` with three
leaf blocks: the input booster (``cells/booster.spice``) and the two auxiliary amplifiers of the
output cascodes (``cells/aux_p.spice``, ``cells/aux_n.spice``). The reasons for the device sizes are
beside the devices.

Ports
-----

============= ========= ==============================================================
Port          Direction Function
============= ========= ==============================================================
in_sense      inout     bus, at M1's source, the bus sink and the booster's input
in_force      inout     bus, at the drains of the feedback cascodes
out           output    copy of the pixel current, into the load at about 0.52 to 0.86 V
bst_out       output    booster output (loop-break port)
m1_gate       input     gate of M1 (loop-break port)
auxp_out      output    aux_p output (loop-break port)
casp_gate     input     gate of the pfet output cascode (loop-break port)
auxn_out      output    aux_n output (loop-break port)
casn_gate     input     gate of the nfet output cascode (loop-break port)
vbn, vbnc     input     nfet mirror and cascode lines from bias
vbp, vbpc     input     pfet mirror and cascode lines from bias
vbus          input     bus reference, VDD/3
vdd, vss      supply
============= ========= ==============================================================

The level above (``cells/column.spice``) joins in_sense with in_force and each loop-break pair with
a wire. The loop and aux benches open them. A comment line in coa marks the place of the bus clamp,
on in_sense.

Input stage
-----------

The pixel sinks its current from the bus. M1 (nfet W 6, L 0.3) is a common-gate stage from the bus
to node A, and carries 15 uA from a pfet source at node A. A 15 uA nfet sink holds the other end of
the bus. Both sources are copies of a local 15 uA reference inside coa, so their ratio error is the
only input-stage offset that does not depend on matching of a local pair. The nfet copies are 648
um2 each and the pfet diode and node A source 1728 um2 each. The node A source also sets how fast
node A rises on the step to dark, when M1 is cut off (Design failures, Settling with the core
extracted), which is why it carries 15 uA and not the 10 uA of the first column.

That pfet line carries about 30 pF of gate, which 15 uA alone slews in about 2 us. A start-up
circuit pulls it down while its sensor copy (xsts) is off: a weak sink (xstk) then holds ``st`` low,
an inverter (xsti, xstu) lifts ``st2``, and xstc discharges the line. Once the sensor carries more
than the sink, ``st2`` falls to within 3 mV of ground and xstc is off.

The line is bypassed to vdd by 10 pF of MIM (four capacitors of 35 x 35 um, drawn over the local
reference). Without it, each step disturbed the line, which recovered through its diode with a time
constant of about 110 ns, and the node A source turned that into a tail of 0.1 to 0.2% of the step at
OUT (Design failures, Slow tail after each step). The capacitor also holds the node A source's gate
to vdd under a fast supply disturbance.

The booster compares the bus with VBUS and drives M1's gate. It is a native nfet pair (four units of
W 5, L 0.5 a side, 20 uA tail) with 40 kOhm poly loads beside pfet sources of about 10 uA a side, for
a gain of about 12 by hand calculation (0.3 mS times 40 kOhm). The plan's gain of 16 left the booster
loop 40 degrees at ss_cold (see Design failures). An nfet sink on its output carries the load current that the pair does not,
so the output can sit wherever M1 needs its gate. That sink's gate (``level``) comes from a
replica of the booster at a quarter of its size and of M1 and the bus sink at a sixth, whose bus
node an integrator holds at VBUS. Every device of the booster is four units of its replica's, and M1
runs at its replica's density, so the two run at the same current
density and the bus sits within 10 mV of VBUS at every corner and crossing. The replica is outside
the signal path.

Node A carries the dominant pole: a MIM capacitor of 11 x 11 um (about 0.26 pF) in series with a
poly resistor of about 17 kOhm (36 um), whose zero sits near 36 MHz and takes back the phase of the
bus pole and of the pfet feedback stack's channel transit.

The poly resistors and the MIM capacitors are made in separate steps, so the network is sized for
them apart. In the kit, res_high_po moves by 14% and the MIM capacitance by 11% from their typical
values, and with the two apart the product R C moves by less than 5%, so the zero holds. What moves
is the crossing: the loop gain is gm / (s C) below the zero and gm R above it, so the unity-gain
frequency follows 1 / C while the phase that the zero returns there, about atan(gm R), does not
depend on C. A small C therefore costs margin where the transistors are fast and C is low (ff_cold) and
buys speed where C is high (ss_hot_rlow_chigh). At 12 um a side the loop had 66.5 to 73.9 degrees
at ff_cold and ss_hot_rlow_chigh and settled in 61.2 ns at ss_hot_rlow_chigh, where the loop is
overdamped at 20 uA. At 11 um the worst margin is 60.6 degrees and the slowest settling at the hot
corners 54.4 ns. At 10 um the margin falls to 55.5 degrees with no gain in settling, and a resistor
of 30 or 42 um instead of 36 gave no better settling (``signoff sim signoff/coolcolumn.toml settle``
and ``loop`` at ss_hot_rlow_chigh, ss_hot_rhigh_clow and ff_cold, schematic, on copies of commit
1768d3e with only the network changed).

Class AB driver
---------------

Two nfet followers turn node A into the two gate drives of the output stage: three units at 20 uA
each to the pfet mirror gates (gp), three lvt units at 10 uA each to ``sn``. Between ``sn`` and the
nfet mirror gates (gn) sits the gap resistor, three segments of res_high_po (about 75 kOhm), bypassed
by 9.8 pF of MIM. Three pfets (xcor) push a gap current of 0 to 6 uA up through it, so gn sits I R
above ``sn``. V_SG of the pfet mirror plus V_GS of the nfet mirror equals VDD plus the follower gap
plus I R, so I R absorbs the supply and the process. The follower currents stay as they are; the
gap current only moves the nfet follower's sink share by up to 20%.

The gap current comes from a replica outside the signal path: one follower unit of each kind, the
gap resistor three times as long with one xcor unit (so the same I R), and the pfet and nfet
feedback stacks at half scale, whose drains meet at ``ra``, the replica's node A. That node is
self-biased at balance, where the pfet and nfet currents are equal, as in the real stage when dark.
A copy of the replica's pfet stack feeds ``ctl`` against a quarter copy of the local reference
(2.5 uA), and the MIM capacitor on ``ctl`` integrates the difference. ``ctl`` drives every xcor, main
and replica alike, so the quiescent current I_Q of the real stage is twice the replica's, 5 uA.

The bleed on the nfet cascodes (Output stage) is not copied into the replica. With it, the real stage
balances where the pfet current exceeds the nfet current by the bleed, and with the gap held the
square law keeps sqrt(I_P) + sqrt(I_N), and so the summed gm, where the replica sets it. The quiescent
current is therefore given as I_Q = ((sqrt(I_P) + sqrt(I_N)) / 2) squared. I_P, I_N, I_Q, the gap
current and the follower sinks' margins are tabled in Headroom from operating points (``make
headroom``, schematic, commit 9cc9b72): I_P is 5.65 to 5.80 uA, I_N 4.18 to 4.32 uA and I_Q 4.89 to
5.01 uA at the five corners and at the crossings ff 85 C 1.71 V and ss 0 C 1.89 V, the gap current
0.65 to 3.66 uA. The follower sinks keep at least 75 mV of V_DS - V_dsat at 0, 10 and 20 uA at
every corner but ss_cold, where the gp sinks (xfolps) keep 43 mV at 20 uA against the 50 mV that the
plan asks. The bleed costs them 15 mV there, since the pfet mirror now carries 21.4 uA at full scale
and gp sits lower. Lower-density sinks, on a bias line of their own, would restore it.

Output stage
------------

The output stage is two cascoded mirrors. In each, the feedback device (pfb, nfb) drives the bus
through a plain cascode, and the output device (pout, nout) shares its gate and source and drives OUT
through a cascode whose gate an auxiliary amplifier drives. aux_p and aux_n force the output
device's drain to the feedback device's drain.

Each mirror device is a stack of two segments with a common gate, as drawn: pfet_01v8 W 12, L 2 + 2
and nfet_01v8 W 4, L 2 + 2. The current factors match: the quiescent point splits as a square law,
sqrt(I_p) + sqrt(I_n) stays at 2 sqrt(I_Q) within 2% from 0 to 10 uA (11.2 and 1.2 uA at 10 uA,
ss_cold operating point), so the summed gm stays flat until the nfet turns off near 20 uA = 4 I_Q.
The stacks show the channel transit delay to every transient and AC bench.

The nfet output device turns off near full scale, which left its cascode and aux_n without current
(Design failures, Open: readout at tt). A matched bleed keeps both nfet cascodes on: a long nfet
(W 5.4, L 12, a tenth of the local reference unit, about 1.4 uA) from each cascode's source node
(dnfb, dnout) to vss. Both lie outside the loop and carry the same current, so OUT sees only their
mismatch. The output devices keep their square law and the summed gm stays flat. The cascode bench
sweeps the pixel current from 0 to 20 uA and prints the least current of the two nfet cascodes
(cascode_floor row, at least 1 uA), read from copies of the cascodes driven by buffered copies of the
core's node voltages, so that the same deck reads the schematic and the extracted core. It also
prints I_Q 100 ns, 300 ns and 1 us after a step from 20 uA to dark:

================== ========== ======== ======== ======== ========== ========== ==========
Corner             floor (uA) I_P (uA) I_N (uA) I_Q (uA) I_Q 100 ns I_Q 300 ns I_Q 1 us
================== ========== ======== ======== ======== ========== ========== ==========
tt                 1.43       5.72     4.22     4.94     4.86       4.88       4.92
ss_hot_rhigh_clow  1.46       5.78     4.29     5.01     4.92       4.95       4.99
ss_hot_rlow_chigh  1.46       5.83     4.25     5.01     4.94       4.96       4.99
ss_cold            1.40       5.74     4.28     4.98     4.91       4.93       4.96
ff_cold            1.42       5.68     4.15     4.88     4.79       4.82       4.86
================== ========== ======== ======== ======== ========== ========== ==========

(``signoff sim signoff/coolcolumn.toml cascode --corner C --schematic``, commit 2e286b5.) After the
step to dark I_Q is within 2% of its dark value from 100 ns on, since the bleed leaves the gap and its
bypass capacitor untouched.

Node A clamp
------------

An overload (up to 40 uA) would drive node A toward the bus and the pfet mirror gates to ground. A
comparator (nfet pair xcma, xcmr on a 2.5 uA tail, pfet mirror load) compares node A with ``clr``,
the level of node A near 24 uA, made by a quarter pfet mirror stack at 7.5 uA (node ``cl1``) and a
follower-unit copy at the follower's density above it. Below that level the comparator turns on the
clamp pfet xacl, which feeds node A, so the pfet mirror stops at 23.5 to 25.6 uA and M1 carries the
excess into the bus. With a 40 uA pixel the bus stays within 15 to 26 mV of its dark level and OUT at
0.90 to 0.96 V, inside the output's compliance (operating points at 20, 24, 26 and 40 uA, tt,
ss_hot, ss_cold, ff_cold). At 20 uA the comparator output sits within 0.2 V of VDD and the clamp
pfet is off at every corner. The overload bench's figures are under Loops.

Operating point
---------------

Operating points of the column with the pixel dark, from the schematic (the deck of
``scripts/headroom.py`` printing node voltages, commit 2e286b5):

================== ======= ======= ======= ======= ======= ======= ======== ======== ======== ========
Corner             VBUS    bus     node A  gp      sn      gn      I_P (uA) I_N (uA) I_Q (uA) gap (uA)
================== ======= ======= ======= ======= ======= ======= ======== ======== ======== ========
tt                 0.600   0.600   1.252   0.534   0.619   0.752   5.69     4.25     4.94     1.76
ss_hot_rhigh_clow  0.570   0.568   1.197   0.502   0.575   0.753   5.75     4.32     5.01     2.05
ss_hot_rlow_chigh  0.570   0.571   1.196   0.501   0.575   0.752   5.80     4.27     5.01     2.72
ss_cold            0.570   0.581   1.127   0.398   0.476   0.780   5.71     4.31     4.99     3.66
ff_cold            0.630   0.626   1.334   0.604   0.700   0.742   5.65     4.18     4.89     0.65
================== ======= ======= ======= ======= ======= ======= ======== ======== ======== ========

Voltages are in volts. The supply current of the column with the sequencer, pixel dark and DAC off,
is 363.1 uA at tt (``signoff sim signoff/coolcolumn.toml supply --corner tt --schematic``, commit
2e286b5).

Loops
-----

The main loop runs from the bus through M1, node A, the followers and the feedback devices back to
the bus. The booster loop lies inside it. The output cascodes' loops lie outside it, on the output
copy. Margins from the loop and aux benches on the schematic (``signoff sim signoff/coolcolumn.toml
loop --corner C --schematic`` and ``aux``, commit 2e286b5). The main loop is taken at pixel currents
of 0, 1, 5, 10, 12, 15, 18 and 20 uA, with its unity-gain frequency range and its ratio lowest over
highest, the others at 0, 1, 10 and 20 uA, worst margin (degrees) and crossing range (MHz):

================== ========================= ================== ================== ================== ==================
Corner             main (deg, MHz, ratio)    booster            aux_p              aux_n              VREFL
================== ========================= ================== ================== ================== ==================
tt                 65.2, 26.2 to 28.5, 0.92  63.6, 55.5 to 59.1 82.7, 16.6 to 16.8 77.8, 9.4 to 9.5   72.1, 58.6 to 76.2
ss_hot_rhigh_clow  60.6, 23.8 to 25.4, 0.94  68.6, 45.0 to 46.6 81.4, 16.4 to 16.9 76.7, 9.3 to 9.4   69.6, 59.4 to 78.8
ss_hot_rlow_chigh  67.8, 19.9 to 21.1, 0.94  77.7, 42.2 to 43.8 83.6, 13.0 to 13.3 79.6, 7.4 to 7.5   64.5, 45.3 to 55.2
ss_cold            67.7, 26.8 to 31.6, 0.85  58.6, 61.2 to 63.9 83.6, 15.6 to 15.8 79.3, 9.0 to 9.1   80.9, 58.3 to 83.1
ff_cold            61.7, 28.3 to 31.1, 0.91  64.0, 58.2 to 62.9 81.7, 20.2 to 20.4 76.0, 11.1 to 11.2 65.8, 68.6 to 86.8
================== ========================= ================== ================== ================== ==================

The specification's 55 and 45 degrees hold at every corner, and the plan's 60 to 70 degrees for the
main loop too. The plan's 22 MHz is missed at ss_hot_rlow_chigh (19.9 MHz), where the MIM capacitance
is high and the transistors slow and hot; a smaller capacitor that reaches 22 MHz there leaves
about 55 degrees at ff_cold (Node A, above). With the bleed, aux_n has 76 to 80 degrees, against 51 to
53 before it: its nfet cascode no longer turns off at 20 uA. The auxiliary crossings (7.4 to 20 MHz)
are not three times the main loop's, as the plan budgets, and aux_n, the slowest, could take a
smaller capacitor now that its margin is large.

Transient rows on the schematic (``signoff sim signoff/coolcolumn.toml BENCH --corner C
--schematic``, commit 2e286b5, before the pref capacitor, with the settle bench's earlier 200 ns
segments), settling the worst of OUT and hold on both edges:

================== ============= ======== =========== ============
Corner             settling (ns) THD (dB) readout (%) overload (%)
================== ============= ======== =========== ============
tt                 48.5          -57.8    0.047       0.023
ss_hot_rhigh_clow  51.6          -57.6    0.032       0.088
ss_hot_rlow_chigh  54.4          -56.1    0.078       0.056
ss_cold            58.5          -54.8    0.031       0.099
ff_cold            46.9          -59.0    0.064       0.069
================== ============= ======== =========== ============

Readout with five mismatch samples, outside CI (``signoff sim signoff/coolcolumn.toml readout
--corner C --schematic --samples 5 --seed 1 -j 1``, commit 2e286b5): 0.047, 0.043, 0.064, 0.036 and
0.054% at tt (0.047% without mismatch) and 0.036, 0.030, 0.030, 0.026 and 0.030% at ss_cold (0.031%
without mismatch).

The layout's wiring budget (node A and the compensation node 30 fF together, gp, gn, in_sense and
sn 40 fF each) was checked on a scratch copy of the schematic with those capacitances added to coa
as plain capacitors to vss (settle and loop, each corner, commit 2e286b5). Settling is then 50.5,
53.2, 56.1, 61.8 and 48.3 ns at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and ff_cold, the
main loop's margin at least 62.2 degrees, and its crossing 5 to 6% lower than the schematic's, inside
the 10% that the plan allows between schematic and extraction. The extracted core of the compact
floorplan was not run here.

The overload row holds at every corner on the schematic, but at ss_cold with 0.099% against 0.1%.
While the 40 uA pixel is read, the node A clamp and node A oscillate (a period of about 16 ns at
ss_hot_rhigh_clow and ss_cold, the bus moving by 15 to 20 mV), and the pixel after it reads 0.3 mV
low with an error that is still flat 20 ns before the hold, so a slow node is disturbed by the
oscillation. The clamp loop has the comparator's gain times the clamp pfet's gm times the zero
resistor (on the order of a hundred) above node A's own pole near 60 MHz. A 100 fF MIM capacitor
on the comparator's output (cmx) made it worse, 0.286% at ss_cold with the bus falling 89 mV, since
the clamp then turns on late (overload bench on a copy, schematic).

The settled bus shift from 0 to 20 uA is 1.22, 1.63, 1.82, 1.17 and 1.12 mV at the five corners (bus
bench, schematic, commit 2e286b5). Start-up from a 1 us supply ramp with the
bleed in place takes 1.835 us at tt and 1.935 us at ss_cold (startup bench, schematic, commit
2e286b5); it was not run at the other corners.

The headroom of every device at 0, 10 and 20 uA is tabled in Headroom.
