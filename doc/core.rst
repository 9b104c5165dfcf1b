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
out           output    copy of the pixel current, into the load at about 0.55 to 0.85 V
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
a wire. The loop and aux benches open them.

Signal path
-----------

The pixel sinks its current from the bus. M1 (nfet W 8, L 0.3) is a common-gate stage from the bus
to node A, and carries 10 uA from a pfet source at node A. A 10 uA nfet sink holds the other end of
the bus. Both sources are copies of a local 10 uA reference inside coa, so their ratio error is the
only input-stage offset that does not depend on matching of a local pair.

The booster compares the bus with VBUS and drives M1's gate. It is a native nfet pair (W 20, L 0.5,
20 uA tail) with 28 kOhm poly loads, for a gain of about 8 by hand calculation. An nfet sink on its output carries the load
current that the pair does not, so the output can sit wherever M1 needs its gate. That sink's gate
(``level``) comes from a quarter-size replica of the booster, M1 and the bus sink, whose bus node an
integrator holds at VBUS. The replica is outside the signal path.

Node A carries the dominant pole: a MIM capacitor of 14 x 14 um in series with an 8.7 kOhm poly
resistor, whose zero sits near the bus pole. Two nfet followers turn node A into the two gate drives
of the class AB output stage: three units at 20 uA each to the pfet mirror gates (gp), three lvt
units at 10 uA each to the nfet mirror gates (gn). The gap between their gate-source voltages sets
the quiescent current I_Q of the output stage.

The output stage is two cascoded mirrors. In each, the feedback device (pfb, nfb) drives the bus
through a plain cascode, and the output device (pout, nout) shares its gate and source and drives OUT
through a cascode whose gate an auxiliary amplifier drives. aux_p and aux_n force the output device's
drain to the feedback device's drain. The pfet mirror devices are pfet_01v8 W 12, L 4 and the nfet
ones nfet_01v8 W 4, L 4, sized for offset.

Devices whose drains swing with the signal take their gates from quiet copies of the bias lines made
inside coa (vbnk, vbpk, each a diode with a MIM capacitor), so their drain capacitance does not kick
the shared lines.

Operating point
---------------

Operating points of the column with the pixel dark, from the schematic:

======== ======= ======= ======= ======= ======= ======= ======== =========
Corner   VBUS    bus     M1 gate node A  gp      gn      I_Q (uA) I(VDD) uA
======== ======= ======= ======= ======= ======= ======= ======== =========
tt       0.600   0.595   1.364   1.343   0.560   0.733   4.5      270
ss_cold  0.570   0.563   1.362   1.326   0.515   0.679   1.6      261
ff_cold  0.630   0.623   1.398   1.368   0.585   0.763   6.5      281
======== ======= ======= ======= ======= ======= ======= ======== =========

I(VDD) is the column's without the sequencer. I_Q follows the supply because the follower gap is
fixed: V_SG of the pfet plus V_GS of the nfet equals VDD plus that gap. The plan held it with replicas
instead; see Design review.

Loops
-----

The main loop runs from the bus through M1, node A, the followers and the feedback devices back to
the bus. The booster loop lies inside it. The output cascodes' loops lie outside it, on the output
copy. Margins from the loop and aux benches on the schematic, worst over pixel currents of 0, 1, 10
and 20 uA:

======== =================== ============ ============ ============ ============
Corner   main (deg, MHz)     booster      aux_p        aux_n        VREFL
======== =================== ============ ============ ============ ============
tt       67.7, 20.5 to 22.8  72.8         82.7         55.4         72.0
ss_hot   72.0, 15.7 to 16.9  81.9         83.4         58.6         75.4
ss_cold  79.2, 10.8 to 20.1  71.4         81.9         62.0         80.9
ff_cold  58.1, 26.4 to 31.2  66.5         81.9         51.6         65.7
======== =================== ============ ============ ============ ============

The headroom of every device at 0, 10 and 20 uA is tabled in Headroom. The tightest entries are the
gp follower sinks at ss_cold and 20 uA (8 mV), where gp falls to 0.19 V, and the booster
integrator's input pair (3 to 9 mV at the slow corners), which runs in weak inversion at about
0.3 uA a side.
