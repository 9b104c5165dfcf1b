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

Node A carries the dominant pole: a MIM capacitor of 12 x 12 um in series with a poly resistor
of about 17 kOhm (36 um), whose zero sits near 32 MHz and takes back the phase of the bus pole and
of the pfet feedback stack's channel transit.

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

I_Q, the gap current and the follower sinks' margins are tabled in Headroom from operating points
(``make headroom``, schematic): I_Q is 4.98 to 5.09 uA at tt, ss_cold, ss_hot, ff_cold and at the
crossings ss 0 C 1.89 V and ff 85 C 1.71 V, the gap current 0.7 to 3.7 uA, and every follower sink
has at least 58 mV of V_DS - V_dsat at 0, 10 and 20 uA.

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
pfet is off at every corner. A transient overload bench was not run.

Operating point
---------------

Operating points of the column with the pixel dark, from the schematic (the deck of
``scripts/headroom.py`` printing node voltages, at commit c82292e):

================== ======= ======= ======= ======= ======= ======= ======== ========
Corner             VBUS    bus     node A  gp      sn      gn      I_Q (uA) gap (uA)
================== ======= ======= ======= ======= ======= ======= ======== ========
tt                 0.600   0.598   1.269   0.548   0.634   0.768   5.03     1.77
ss_cold            0.570   0.579   1.143   0.412   0.490   0.795   5.07     3.69
ss_hot             0.570   0.566   1.217   0.519   0.592   0.772   5.08     2.07
ff_cold            0.630   0.625   1.350   0.618   0.715   0.758   4.97     0.66
ff, 85 C, 1.71 V   0.570   0.560   1.212   0.546   0.634   0.733   4.98     1.47
ss, 0 C, 1.89 V    0.630   0.629   1.355   0.591   0.673   0.795   5.08     1.47
================== ======= ======= ======= ======= ======= ======= ======== ========

Voltages are in volts. The supply current of the column with the sequencer, pixel dark and DAC off,
is 337.9 uA at tt (``signoff sim signoff/coolcolumn.toml supply --corner tt``, schematic).

Loops
-----

The main loop runs from the bus through M1, node A, the followers and the feedback devices back to
the bus. The booster loop lies inside it. The output cascodes' loops lie outside it, on the output
copy. Margins from the loop and aux benches on the schematic (``signoff sim signoff/coolcolumn.toml
loop --corner C`` and ``aux``), worst over pixel currents of 0, 1, 10 and 20 uA, with the main loop's
unity-gain frequency range and its ratio lowest over highest:

======== ========================= =========== ========= ========= =========
Corner   main (deg, MHz, ratio)    booster     aux_p     aux_n     VREFL
======== ========================= =========== ========= ========= =========
tt       62.1, 25.4 to 27.6, 0.92  61.5        82.6      52.0      72.0
ss_hot   65.1, 20.8 to 23.0, 0.91  67.8        83.4      53.4      75.4
ss_cold  64.0, 25.7 to 31.3, 0.82  55.7        83.5      53.4      80.7
ff_cold  58.1, 27.2 to 29.6, 0.92  61.4        81.6      51.2      66.0
======== ========================= =========== ========= ========= =========

The plan's speed budget asks for at least 22 MHz at every corner; ss_hot reaches 20.8 MHz. A zero
resistor of 20 kOhm gave 22.3 MHz there, but 73.3 ns of settling at ss_hot, and was not kept (see
Design failures). The phase margin at ff_cold is 58.1 degrees against the plan's 60 to 70 and the
specification's 55; the booster loop has 55.7 degrees at ss_cold and aux_n 51.2 to 53.4 degrees at every corner, against
the plan's 60 and the specification's 45. The auxiliary and booster crossings (13 to 67 MHz) are not
three times the main loop's, as the plan budgets.

These margins are from aux_n with a 10 um compensation capacitor. With the core extracted, aux_n fell
to 36.0 to 39.3 degrees at 20 uA, and its capacitor is now 18 um a side, which gives 50.9 to 56.9
degrees worst on the extracted core at the four corners (Design failures).

Transient rows on the schematic (``signoff sim signoff/coolcolumn.toml BENCH --corner C``):

======== ================= ======== =============
Corner   settling (ns)     THD (dB) bus shift (mV)
======== ================= ======== =============
tt       48.1 to 53.5      -55.8    1.16
ss_hot   63.0 to 64.5      -54.3    1.52
ss_cold  63.5 to 64.2      -53.5    1.09
ff_cold  35.2 to 59.0      -57.1    1.08
======== ================= ======== =============

The bus shifts were run at commit c82292e; the compensation change after it does not move a settled
operating point. Start-up from a 1 us supply ramp takes 1.835, 1.935, 1.935 and 1.735 us at tt,
ss_hot, ss_cold and ff_cold (startup bench), and the readout bench at ss_cold gives 0.039% (``signoff
sim signoff/coolcolumn.toml readout --corner ss_cold``), both on the schematic at commit 5611c1c.
Readout was not run at the other corners.

The headroom of every device at 0, 10 and 20 uA is tabled in Headroom.
