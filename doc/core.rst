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

The node A source (xtop) is cascoded by an lvt pfet of W 96, L 1 (xtopc), whose gate has a line of
its own (vtc): an lvt pfet diode at the cascode's current density and body (xtcd) on 208 kOhm of
poly (xtcr1 to xtcr8), fed by a tenth of the local reference (xtcn, about 1.45 uA) and bypassed to
vss by 0.8 pF. topc then sits the resistor's drop below vdd, 0.24 to 0.36 V over the corners, so
xtop, whose V_DSAT reaches 0.19 V at ss and 85 C, keeps at least 51 mV of saturation, and the
cascode at L 1 holds topc within about 4 mV over node A's full swing. Near triode, xtop's
gate-drain capacitance (0.82 pF at 36 mV from triode) put each step onto pref, which recovers
through its diode for some 300 ns (Design failures, Slow tail from the node A source near triode).
When dark, node A sits highest and the cascode keeps at least 95 mV of saturation at the corners
of Headroom. The line's capacitor goes to vss rather than vdd, so that a fast step of the supply
lands on xtop's V_SD; with it on vdd the held value after the disturb bench's supply pulse moved
more at tt and at ss_cold, the worst corner (Supply disturbance, below).

The pfet reference line (pref) carries about 30 pF of gate, which 15 uA alone slews in about 2 us. A start-up
circuit pulls it down while its sensor copy (xsts) is off: a weak sink (xstk) then holds ``st`` low,
an inverter (xsti, xstu) lifts ``st2``, and xstc discharges the line. Once the sensor carries more
than the sink, ``st2`` falls to within 3 mV of ground and xstc is off.

The line is bypassed to vdd by 10 pF of MIM (four capacitors of 35 x 35 um, drawn over the local
reference). Without it, each step disturbed the line, which recovered through its diode with a time
constant of about 110 ns, and the node A source turned that into a tail of 0.1 to 0.2% of the step at
OUT (Design failures, Slow tail after each step). The capacitor also holds the node A source's gate
to vdd under a fast supply disturbance.

The booster compares the bus with VBUS and drives M1's gate. It is a native nfet pair (four units of
W 5, L 0.5 a side, 20 uA tail) with poly loads beside pfet sources of about 10 uA a side: 27 kOhm on
its output, for a gain of about 8 by hand calculation (0.3 mS times 27 kOhm), and 40 kOhm on the
other drain, which sets no gain. The plan's gain of 16 left the booster loop 40 degrees at ss_cold
(see Design failures). With 40 kOhm on both drains (a gain of about 12) the loop kept 42.2 and 43.6
degrees on the extracted core at the two cold crossings at 1.89 V with the passives high
(Crossings). The output node's pole, the load resistance against M1's gate and the wiring, lies
below the loop's crossing, so the lower resistance returns phase while the crossing moves little
(60.2 to 62.9 MHz with 40 kOhm, 54.0 to 56.9 MHz now, at ss_cold). Booster loop margins on the
schematic (aux bench, ``signoff sim crossings/crossings.toml aux --corner C --schematic``):

====================================== ============ ================ =======
Loads (output, other drain)            ss_cold_high ff_passives_high ss_cold
====================================== ============ ================ =======
40 and 40 kOhm (commit 8284522)        54.7         58.5             61.8
32 and 32 kOhm                         61.8                          65.5
27 and 27 kOhm (commit e9aace7)        64.1         64.8             67.5
27 and 40 kOhm (commit 35d3d91)        67.5         68.4             69.3
====================================== ============ ================ =======

With 27 kOhm on both drains the other drain's pfet sources ran out of saturation by up to 44 mV
(Headroom at ss_hot_rlow_chigh), so that side went back to 40 kOhm, which also raised the margin. The
extracted core of the new loads was not run, since the drawn core still carries 40 kOhm; on the old
loads extraction cost the loop 12.5, 14.9 and 16.4 degrees at these three corners, which would leave
about 55, 53 and 53 degrees. The main loop pays about 3 degrees (59.6 against 62.1 at
ss_hot_rhigh_clow, 60.4 against 63.3 at ff_cold, loop bench, commits 35d3d91 and 8284522) and the
settled bus shift rises by up to 0.38 mV.

An nfet sink on the booster's output carries the load current that the pair does not, so the output
can sit wherever M1 needs its gate. That sink's gate (``level``) comes from a
replica of the booster at a quarter of its size and of M1 and the bus sink at a sixth, whose bus
node an integrator holds at VBUS. Every device of the booster is four units of its replica's, and M1
runs at its replica's density, so the two run at the same current
density and the bus sits within 10 mV of VBUS at every corner and crossing. The replica is outside
the signal path.

Node A carries the dominant pole: a MIM capacitor of 12.5 x 12.5 um (about 0.33 pF) in series with
a poly resistor of about 8 kOhm (16 um), whose zero sits near 60 MHz and takes back the phase of
the bus pole and of the pfet feedback stack's channel transit.

The poly resistors and the MIM capacitors are made in separate steps, so the network is sized for
them apart. In the kit, res_high_po moves by 14% and the MIM capacitance by 11% from their typical
values, and with the two apart the product R C moves by less than 5%, so the zero holds. What moves
is the crossing: the loop gain is gm / (s C) below the zero and gm R above it, so the unity-gain
frequency follows 1 / C while the phase that the zero returns there, about atan(gm R), does not
depend on C. A small C therefore costs margin where the transistors are fast and C is low (ff_cold) and
buys speed where C is high (ss_hot_rlow_chigh). The least margin is at ff, 1.89 V, 85 C with the
passives low (crossing ff_hot_high_low), where the loop's crossing rises with the supply: with the
core extracted the network keeps 55.9 degrees there and 61.3 degrees at ff_cold. A longer resistor
or a larger capacitor buys margin there but moves the held value after a supply pulse at ss_cold
(Design failures, Booster off its replica in the drawing).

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
comparator (nfet pair xcma, xcmr of W 4, L 0.5 on a 20 uA tail, pfet mirror load) compares node A
with ``clr``, the level of node A near 24 uA, made by a quarter pfet mirror stack at 7.5 uA (node
``cl1``) and a follower-unit copy at the follower's density above it. Below that level the
comparator turns on the clamp pfet xacl, which feeds node A, so the pfet mirror stops at 23.5 to
25.6 uA and M1 carries the excess into the bus. With a 40 uA pixel the bus stays within 15 to 26 mV
of its dark level and OUT at 0.90 to 0.96 V, inside the output's compliance (operating points at 20,
24, 26 and 40 uA, tt, ss_hot, ss_cold, ff_cold). At 20 uA the comparator output sits within 0.2 V of
VDD and the clamp pfet is off at every corner.

The clamp cannot be a linear loop. Broken at the clamp pfet's gate (a scratch deck with 1 H from
``cmx`` to the gate and 1 F from the gate to the source of the test signal, the column at 40 uA,
ss_cold, schematic, commit f63b61a), the loop gain is 43 dB from 1 to 5 MHz and its phase passes
-180 degrees near 100 MHz with some 20 dB left, so the loop crosses at 200 MHz with about -60
degrees. The gain is the comparator's (about 100) times the clamp pfet's gm times node A's own
impedance, about 10 kOhm from 1 to 60 MHz, whereas the main loop itself has only some 60 uS of
transconductance at node A. A clamp that is stable without a dominant pole therefore needs a
transconductance of the same order, and would take 16 uA only some 160 mV below its onset, while
node A at 20 uA lies only 26 mV above the clamp level at ss_cold, where the clamp must leak under 20
nA. A dominant pole on ``cmx`` instead has to slew ``cmx`` from VDD to the pfet's threshold first (a
100 fF capacitor there gave 0.286% on an earlier core, below). The clamp therefore runs as a limit
cycle while an overload is read, and the comparator's speed sets its swing: with a 2.5 uA tail,
``cmx`` slews rail to rail in about 10 ns, the clamp pfet pushes several hundred uA, and node A
swings from 0.61 to 1.14 V with a period near 16 ns at ss_cold. After it, the pixel that follows is
still settling at the hold, and two slow nodes are off: the gap (``gn`` against ``sn``, 0.1 to 0.6
mV) and the gap integrator (``ctl``, 0.3 to 1 mV), which recover with the gap's time constant of
about 0.7 us. A ``ctl`` capacitor three times larger gained only 0.01%, so most of the error is the
step out of the overload state. The 20 uA tail shortens the comparator's delay, so each swing is
shorter and the next pixel reads within 0.05% at ss_cold. The pair at L 0.5 in place of 1 keeps the
tail's V_DS up, yet at 20 uA the tail runs out of saturation by up to 38 mV at the slow corners
(Headroom), where the comparator idles, and it carries somewhat less than 20 uA while node A sits at
the clamp level.

Attempts on the clamp (overload bench on the schematic, error of the worst judged pixel,
scratch copies of commit f63b61a unless noted):

========================================================== ========= ==================
Clamp                                                      ss_cold   ss_hot_rlow_chigh
========================================================== ========= ==================
2.5 uA tail, as drawn (commit f63b61a)                     0.133%    0.116%
10 uA tail                                                 0.088%    0.101%
20 uA tail (commit e9aace7, with the 27 kOhm booster)      0.070%    0.077%
20 uA tail, pair L 0.5 (commit 35d3d91)                    0.050%    0.078%
20 uA tail, comparator mirror W 4, L 0.5                   0.101%    0.102%
10 uA tail, clamp pfet W 2, L 0.5                          0.113%
10 uA tail, clamp pfet W 4, L 1                            0.136%
10 uA tail, 20 fF from ``cmx`` to node A                   0.112%
10 uA tail, 50 fF from ``cmx`` to node A                   0.125%
2.5 uA tail, 40 kOhm poly in the clamp pfet's source       0.247%
10 uA tail, 5, 10, 20 and 40 kOhm in the clamp pfet's      0.078 to  0.114 to
source                                                     0.236%    0.117%
2.5 uA tail, ``ctl`` capacitor 35 um a side                0.125%
10 uA tail, ``ctl`` capacitor 35 um a side                 0.078%    0.099%
========================================================== ========= ==================

A source resistor bounds the clamp's current, but the clamp then saturates with ``cmx`` near ground
(20 and 40 kOhm) and node A 60 to 140 mV below its level, and the pfet mirror carries 26 to 32 uA,
so ``gn`` stays further below its 20 uA level for the whole pixel. The capacitors from ``cmx`` to
node A made ``cmx`` move linearly but left a limit cycle of 150 mV on node A. The clamp loop broken
at the clamp pfet's gate stays unstable with each of them (10 uA tail: -59 degrees, with 20, 50 and
100 fF from ``cmx`` to node A -30, -12 and +9 degrees at 160, 120 and 97 MHz, with a clamp pfet of W
2 -44 degrees). The overload bench's figures on the present core are under Loops.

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
is 389.6 uA at tt with the core extracted and the sequencer on its extracted cells (same run as the
transient rows below, commit 7e78d9a), of
which the node A source cascode's gate line takes 1.45 uA; on the schematic it was 386.9 uA at
commit 35d3d91 and 363.1 uA at commit 2e286b5, the clamp comparator's tail adding 17.5 uA and the
booster's lower output load about 5 uA.

Loops
-----

The main loop runs from the bus through M1, node A, the followers and the feedback devices back to
the bus. The booster loop lies inside it. The output cascodes' loops lie outside it, on the output
copy. Margins from the loop and aux benches with the core extracted (``signoff sim
crossings/crossings.toml loop aux --corner C`` and the signoff run, commit 7e78d9a). The main loop is taken at pixel
currents of 0, 1, 5, 10, 12, 15, 18 and 20 uA, with its unity-gain frequency range and its ratio
lowest over highest, the others at 0, 1, 10 and 20 uA, worst margin (degrees) and crossing range
(MHz):

====================== ========================= ================== ================== ================== ==================
Corner                 main (deg, MHz, ratio)    booster            aux_p              aux_n              VREFL
====================== ========================= ================== ================== ================== ==================
tt                     65.7, 19.8 to 21.5, 0.92  73.8, 44.4 to 46.4 75.9, 13.6 to 13.8 70.0, 8.3 to 8.3   72.7, 57.7 to 75.3
ss_hot_rhigh_clow      62.4, 18.2 to 19.4, 0.94  79.8, 35.9 to 37.0 74.0, 13.2 to 13.6 68.4, 8.1 to 8.2   70.2, 58.3 to 77.6
ss_hot_rlow_chigh      65.0, 15.6 to 16.8, 0.93  90.0, 31.0 to 32.5 77.1, 11.0 to 11.2 72.4, 6.6 to 6.7   65.1, 44.4 to 54.4
ss_cold                70.8, 19.0 to 22.1, 0.86  69.5, 50.0 to 51.9 77.1, 12.9 to 13.1 72.2, 8.0 to 8.1   81.5, 57.7 to 82.1
ff_cold                61.3, 22.2 to 24.3, 0.92  71.9, 46.5 to 49.6 74.6, 16.1 to 16.2 67.6, 9.7 to 9.7   66.4, 67.1 to 85.4
ss_hot_high_rlow_chigh 65.5, 16.3 to 17.2, 0.95  87.0, 33.1 to 34.1 76.8, 11.3 to 11.4 72.3, 6.7 to 6.8   65.1, 45.1 to 55.3
ff_hot_high_low        55.9, 21.0 to 22.3, 0.94  81.1, 33.8 to 35.3 75.9, 13.6 to 13.8 68.7, 8.0 to 8.1   62.6, 55.3 to 68.7
====================== ========================= ================== ================== ================== ==================

The specification's 55 and 45 degrees hold at every corner and crossing (Crossings). The plan's 60
to 70 degrees for the main loop hold at the five corners but not at the crossings ff_hot_high_low,
ff_hot_low and ss_passives_low (55.9, 58.9 and 59.1). The plan's 22 MHz is missed at every corner
but ff_cold (15.6 to 22.1 MHz elsewhere); a smaller capacitor that reaches 22 MHz leaves too little
margin at ff_hot_high_low (Node A, above). The auxiliary crossings (6.6 to 16.3
MHz) are not three times the main loop's, as the plan budgets.

Transient rows with the core extracted (``signoff run signoff/coolcolumn.toml`` on commit 7e78d9a),
settling the worst of OUT and hold on both edges, the overload error of the worst judged pixel and
the depth to which the bus falls while the 40 uA pixel is read:

================== ============= ======== =========== ============ ============== =============
Corner             settling (ns) THD (dB) readout (%) overload (%) bus depth (mV) bus shift (mV)
================== ============= ======== =========== ============ ============== =============
tt                 55.6          -55.5    0.036       0.029        29.3           1.44
ss_hot_rhigh_clow  64.3          -55.5    0.036       0.045        34.0           1.90
ss_hot_rlow_chigh  58.2          -53.0    0.026       0.022        36.2           2.09
ss_cold            69.3          -52.3    0.055       0.082        26.8           1.40
ff_cold            50.4          -56.5    0.032       0.028        28.3           1.32
================== ============= ======== =========== ============ ============== =============

On the core as drawn (commit f63b61a) the overload bench gave 0.047, 0.115, 0.116, 0.133 and 0.015%
at the five corners in this order on the schematic, so the row was missed at both ss_hot corners on
the schematic too, not only at ss_cold extracted. With the 20 uA clamp tail and the booster's 40 kOhm
loads (commit 8284522) it gave 0.035, 0.069, 0.081, 0.070 and 0.023%, settling 44.6, 54.1, 58.0,
56.8 and 41.7 ns, and the main loop at least 62.1 degrees; with the 27 kOhm loads (commit 35d3d91,
schematic) settling at ss_hot_rlow_chigh was 60.6 ns. The cascode bench's figures in Output stage
are those of commit 2e286b5; at commit 7e78d9a, extracted, the cascode floor is 1.50 to 1.56 uA.

At commit 2e286b5, before the pref capacitor and with the settle bench's earlier 200 ns segments,
settling was 48.5, 51.6, 54.4, 58.5 and 46.9 ns, readout 0.047, 0.032, 0.078, 0.031 and 0.064% at
the five corners in the same order.

Readout with five mismatch samples, outside CI (``make readout-mismatch``, core extracted, commit
6817a4b): 0.049, 0.055, 0.049, 0.046 and 0.044% at tt (0.036% without mismatch) and 0.054, 0.044,
0.064, 0.056 and 0.055% at ss_cold (0.051% without mismatch). Before, on the schematic
(``signoff sim signoff/coolcolumn.toml readout --corner C --schematic --samples 5 --seed 1 -j 1``,
commit 2e286b5): 0.047, 0.043, 0.064, 0.036 and
0.054% at tt (0.047% without mismatch) and 0.036, 0.030, 0.030, 0.026 and 0.030% at ss_cold (0.031%
without mismatch).

The layout's wiring budget (node A and the compensation node 30 fF together, gp, gn, in_sense and
sn 40 fF each) was checked on a scratch copy of the schematic with those capacitances added to coa
as plain capacitors to vss (settle and loop, each corner, commit 2e286b5). Settling is then 50.5,
53.2, 56.1, 61.8 and 48.3 ns at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and ff_cold, the
main loop's margin at least 62.2 degrees, and its crossing 5 to 6% lower than the schematic's, inside
the 10% that the plan allows between schematic and extraction. The extracted core of the compact
floorplan was not run here.

On commit 2e286b5 a 100 fF MIM capacitor on the comparator's output (``cmx``) made the overload
error 0.286% at ss_cold with the bus falling 89 mV, since the clamp then turns on late (overload
bench on a copy, schematic). Node A clamp, above, has the clamp loop's analysis.

The settled bus shift from 0 to 20 uA was 1.22, 1.63, 1.82, 1.17 and 1.12 mV at the five corners
with the booster's 40 kOhm loads (bus bench, schematic, commit 2e286b5). Start-up from a 1 us supply
ramp takes 1.935 us at tt and 2.135 us at ss_cold (startup bench, schematic, commit 35d3d91),
against 1.835 and 1.935 us at commit 2e286b5; it was not run at the other corners.

At the ten crossings of Crossings, with the core extracted (commit 7e78d9a), settling is 38.9 to
70.3 ns, the main loop keeps at least 55.9 degrees (ff_hot_high_low) and the auxiliary and booster
loops at least 59.9 degrees (ss_passives_low).

The headroom of every device at 0, 10 and 20 uA is tabled in Headroom.

Supply disturbance
------------------

The disturb bench puts a 30 mV, 10 ns pulse on VDD (1 ns edges, through 1 Ohm) 40 ns into the track
window of a 20 uA pixel, and judges the held value against VREFL at 0.3 mV. With the core extracted
(commit 7e78d9a) it reads 0.72, 0.41, 0.29, 2.09 and 1.98 mV at tt, ss_hot_rhigh_clow,
ss_hot_rlow_chigh, ss_cold and ff_cold; on the drawing before the booster's units (commit 25acbae)
it read 0.43, 1.46, 0.68, 1.97 and 1.90 mV. On the schematic it read 0.023, 1.43, 0.074, 2.31 and 2.22
mV at commit 35d3d91 and 0.21, 0.81, 0.22, 2.21 and 1.94 mV at commit e9aace7. VBUS and the VREFL
target move by at most 0.38 mV. The figure swings from one commit to the next because the hold
samples OUT while it still rings. Where the node A source cascode's gate line is bypassed to vdd
instead of vss, the extracted figures are 0.91, 0.91, 0.24, 3.04 and 1.22 mV (commit fd1bc4d, with
the zero resistor at 36 um).

The figures below are from scratch copies of commit e9aace7 at ss_cold with more nodes saved. The
pulse enters through the feedback pfet mirror. Its gate (gp) follows node A through an nfet
follower and stays put against vss, so the pulse raises both mirror devices' V_SG by 30 to 45 mV, and
the feedback device's extra 2 to 3 uA lifts the bus by 9 mV. The main loop moves node A by up to 60 mV
to take it back, the output copy follows gp, and OUT rings by up to 46 mV and is still 2 to 4 mV off
when track ends, 29 ns after the pulse. On a scratch copy with both pfet mirror devices fed from a
separate quiet supply (a diagnostic, not a circuit) the shift at ss_cold falls to 0.55 mV; with only
the output device on the quiet supply it stays at 2.18 mV. So the output device's own V_SG is not the
path, and the feedback device, through the loop's recovery, is. The rest (0.55 mV) shows on the
booster's ``level`` (1.8 mV at the end of track, recovering slowly) and on vbnc (6 mV during the pulse).

The compensation capacitor's bottom plate on vdd in place of vss, so that node A follows a part of the
pulse, gave 1.28 mV at ss_cold, 0.18 mV at tt, 0.93 mV at ss_hot_rhigh_clow and 2.01 mV at ff_cold
(scratch copies of commit e9aace7, schematic), better at the first two and worse at the others, so it
was not kept. A fix has to keep the feedback mirror's V_SG through the pulse, for example by feeding
both mirror devices' sources from a local supply node behind a resistor and a MIM capacitor to vss
sized for a time constant well above 10 ns, which costs the pfet stack the drop across the resistor
at full scale.
