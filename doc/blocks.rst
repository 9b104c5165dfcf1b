Plain blocks of the column
==========================

The pixel, the bias generator, the sample-and-hold and the test DAC are the
plain blocks around the current amplifier. Each is one hand-written SPICE
subcircuit in ``cells/``. The bench models in ``benches/models/`` are not IP.
They stand for the bus wiring, the photodiode and the tester. Every figure
below comes from a schematic simulation in ngspice with the kit's models,
with junction areas on every device and no wire loads. The corners are tt
(1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C), ss_cold (ss, 1.71 V, 0 C) and
ff_cold (ff, 1.89 V, 0 C), with the resistor and capacitor corners that the
project's corner table gives them.

Pixel
-----

A common-source readout nfet (gate ``pd``) sinks the pixel current from
the bus through a row-select nfet. The bus sits near 0.6 V and the pixel
sinks 0 to 20 uA.

======== ========= ==============================================
Port     Direction Function
======== ========= ==============================================
bus      inout     column bus, near 0.6 V
row_sel  input     row select, VDD logic levels, high selects
pd       input     photodiode node, gate of the readout device
vss      supply    ground
======== ========= ==============================================

============ ====================== ================================================
Device       Size (um)              Reason
============ ====================== ================================================
xread        nfet_01v8 W 4, L 0.5   V_dsat near 0.13 V at 20 uA, so the drain keeps
                                    0.38 V of margin with the bus at 0.55 V
xselect      nfet_01v8 W 4, L 0.15  about 10 mV drop at 20 uA
============ ====================== ================================================

With the bus at 0.55 V, the photodiode model at its bright level and
20 uA, the drain of the readout device stays 0.38 to 0.43 V above its
V_dsat:

========= ================= =============== ============ ===========
Corner    I at 0.6 V (uA)   I at 0.55 V     select drop  dark (pA)
========= ================= =============== ============ ===========
tt        20.00             19.87           7.0 mV       2
ss_hot    20.00             19.88           11.0 mV      13
ss_cold   20.00             19.87           9.6 mV       2
ff_cold   20.00             19.86           4.7 mV       2
========= ================= =============== ============ ===========

Bias
----

The bench pushes IREF = 10 uA into ``iref``, the drain of a wide-swing
cascoded nfet diode. Four bias lines leave the block, and the amplifier
core builds every current source from them with exactly these devices:

====== ========================================== ================================
Line   Mirror device it biases                    Cascode it biases
====== ========================================== ================================
vbn    nfet_01v8, L 4, 1.25 uA/um, unit W 2       nfet_01v8_lvt, L 0.5, same W,
       (2.5 uA), drain held at 0.25 V             gate vbnc
vbp    pfet_01v8, L 4, 0.3125 uA/um, unit W 8     pfet_01v8_lvt, L 0.5, same W,
       (2.5 uA), drain 0.2 V below vdd            gate vbpc
====== ========================================== ================================

The kit's threshold depends on the drawn width, so the densities hold
exactly for the unit widths (W 2 for the nfet, W 8 for the pfet). A wider
source must be built from repeated unit instances. Against a W 8 reference,
a single W 4 nfet carried 7% less than half of it.
The reference side is four units of each.
The cascode replicas assume that the nfet bodies are at vss and the pfet
bodies at vdd.

============ ========= ==============================================
Port         Direction Function
============ ========= ==============================================
iref         input     IREF = 10 uA from the bench, joined to vbn
vbn          output    nfet mirror gate
vbnc         output    nfet cascode gate
vbp          output    pfet mirror gate
vbpc         output    pfet cascode gate
vbus         output    bus reference, vdd/3, 0.6 V at 1.8 V
vrefl        output    bottom of the load resistor, 0.55 V at 1.8 V
vfl_amp      output    VREFL amplifier output (loop-break port)
vfl_gate     input     VREFL output device gate (loop-break port)
vdd, vss     supply
============ ========= ==============================================

The nfet reference is a wide-swing cascoded diode. A copy of it sinks
10 uA from the wide-swing cascoded pfet diode that sets vbp. The cascode
gates come from replicas of the cascode devices at the same current density
standing on poly resistors. vbnc is the gate-source voltage of an lvt nfet
replica plus 2.5 uA through 100 kOhm. vbpc is vdd less 2.5 uA through
80 kOhm less the source-gate voltage of an lvt pfet replica. The
vbnc branch is fed through an uncascoded nfet and pfet mirror from vbn
alone, so the block starts from IREF without a start-up circuit. With vbnc
at 0 V the IREF branch is off, iref rises, the vbnc branch turns on and
closes the reference loop. The resistors move the cascode drains by about
10% over the resistor corners.

vbus and the VREFL target come from one divider of 36 equal
res_high_po_0p35 units (about 5 kOhm each) from vdd, tapped at 12 and 11
units. Both follow vdd as a ratio and do not depend on the resistor corner,
so the headroom that they serve scales with the supply. Each tap then passes
a first-order filter to vss, so that a disturbance on vdd during track
reaches neither the bus nor the load:

======================= ====================================== ============================
Filter                  Devices                                Time constant
======================= ====================================== ============================
vbus                    13 res_high_po_0p35 units, L 50 each   1.46 us at tt, 1.13 us at
                        (about 600 kOhm), MIM 31.5 by 31.5     ff_cold, 1.86 us at ss_hot
                        (2 pF)
VREFL target            6 units, L 50 (about 280 kOhm), MIM    1.56 us at tt, 1.21 us at
                        44.6 by 44.6 (4 pF)                    ff_cold, 2.00 us at ss_hot
======================= ====================================== ============================

The time constants are taken from the 3 dB corner of vdd to each node in the
references bench (``signoff sim signoff/coolcolumn.toml references`` at each
corner, schematic). The resistor and capacitor both run low at ff_cold, which
sets the minimum. The VREFL target has the larger capacitor because the
buffer's input pair kicks it through its gate capacitance when the load
current steps. The kick is returned when the pair settles, so it leaves no
lasting error.

A filter of 1.5 us would hold vbus about 4 time constants, 6 us, away from
its value after a fast supply ramp. Two nfet switches (W 1, L 0.15) therefore
short both filter resistors at start-up. Their gate (``bypass``) is an
inverter driven by a 1 pF MIM capacitor that a weak pfet on vbp (W 2, L 8)
charges once the bias has started. The switches open about 1.6 us after a
1 us ramp, when the divider has settled, and stay open while vdd is present.
From an operating point the capacitor sits at vdd and the switches are off.
After a supply ramp much slower than 1 us the switches may open before the
ramp ends, and the filters then settle with their own time constants.

The VREFL buffer is a unity-gain two-stage amplifier. An lvt pfet pair
(W 10, L 1, 20 uA tail) with an nfet mirror load drives ``vfl_amp``. The
output device is an nfet (W 8, L 1) on ``vfl_gate`` that sinks against a
10 uA pfet pull-up, so vrefl can source 5 uA and sink 25 uA. A 0.2 pF Miller
capacitor with a 9 kOhm nulling resistor runs from ``vfl_gate`` to vrefl.
It sits on the gate side of the loop-break pair, because on the amplifier
side it closes an inner positive loop while the break is open. The level
above joins vfl_amp and vfl_gate with a wire.

Measured bias lines, with a test mirror of one unit each (nfet W 2 L 4 with
its lvt cascode, pfet W 8 L 4 with its lvt cascode):

========= ======= ======= ======= ======= =========== ===========
Corner    vbn     vbnc    vbp     vbpc    nfet drain  pfet drop
========= ======= ======= ======= ======= =========== ===========
tt        0.755   0.860   0.580   1.100   0.250       0.202
ss_hot    0.758   0.898   0.558   0.990   0.275       0.228
ss_cold   0.783   0.924   0.444   0.853   0.266       0.211
ff_cold   0.745   0.812   0.645   1.259   0.221       0.181
========= ======= ======= ======= ======= =========== ===========

========= ========================= ========================= ======= =======
Corner    nfet unit, drain 0.3 to   pfet unit, drain 0 to     vbus    vrefl
          1.5 V (uA)                1.2 V (uA)                (V)     (V)
========= ========================= ========================= ======= =======
tt        2.485 to 2.505            2.508 to 2.478            0.600   0.5501
ss_hot    2.465 to 2.504            2.506 to 2.480            0.570   0.5226
ss_cold   2.487 to 2.503            2.503 to 2.482            0.570   0.5226
ff_cold   2.490 to 2.506            2.512 to 2.476            0.630   0.5776
========= ========================= ========================= ======= =======

The VREFL loop was measured by double injection at the break (a series
voltage source and a shunt current source at vfl_gate in two AC runs,
combined as T = (Tv Ti - 1)/(Tv + Ti + 2)), with the sample-and-hold as the
load, 50 fF at its out node and an ideal current source pushing the load
current through the 15 kOhm resistor. The DC loop gain is 72 to 76 dB.

========= ============= ============= ============= =============
Corner    UGF 0 uA      PM 0 uA       UGF 20 uA     PM 20 uA
========= ============= ============= ============= =============
tt        57 MHz        72 deg        74 MHz        95 deg
ss_hot    46 MHz        75 deg        61 MHz        99 deg
ss_cold   57 MHz        81 deg        81 MHz        105 deg
ff_cold   66 MHz        66 deg        84 MHz        88 deg
========= ============= ============= ============= =============

A 20 uA step of the load current (1 ns edge, entering through the load
resistor) moves vrefl by 20 to 27 mV at its peak. vrefl returns within 2 mV of
its settled value in 16 ns (rise) and 17 ns (fall) at tt, 21 and 23 ns at
ss_hot, 19 and 20 ns at ss_cold and 13 and 14 ns at ff_cold. The settled
value moves 2.0 to 2.4 mV between 0 and 20 uA. At tt, a 25 uA sink raises
vrefl by 2.3 mV and a 5 uA source lowers it by 1.0 mV.

The block draws 58 uA from vdd at tt, IREF excluded: 30 uA in the VREFL
buffer and 28 uA in the rest (10 uA pfet reference, 7.5 uA cascode bias,
10 uA divider), before the filters were added. With the filters and their
bypass, the column met the start-up row in 1.635 us at tt, 1.735 us at
ss_cold, 1.835 us at ss_hot and 1.435 us at ff_cold (startup bench,
schematic, with the core before its replica-held driver), and in 1.835 us
at tt and 1.735 us at ff_cold with the core of commit b3c31e0.

Bus clamp
---------

The bus clamp supplies the bus when a pixel sinks more than the amplifier's
pfet mirror can deliver, so that the bus and the loop stay near their
regulated levels during an overload. It is one instance inside coa, on
in_sense beside the bus sink. An nfet from vdd has its source on the bus.
Its gate sits a fixed margin below the level at which an nfet follower
would hold the bus at vbus, so the clamp is off while the bus is regulated
and turns on as the bus falls below vbus by more than the margin.

======== ========= ==============================================
Port     Direction Function
======== ========= ==============================================
bus      inout     column bus (in_sense of coa)
vbus     input     bus reference, high impedance
vbn      input     nfet mirror gate from the bias block
vbnc     input     nfet cascode gate from the bias block
vdd, vss supply
======== ========= ==============================================

The gate level comes from a replica follower (nfet W 4, L 0.5) at 2.5 uA.
Its source sits 250 mV below vbus, because 2.5 uA from a pfet source flows
through about 100 kOhm of res_high_po_0p35 from the compared node down to
it. A servo amplifier (a native nfet pair, W 4, L 0.9, with a 2.5 uA cascoded
tail and a pfet mirror load) holds the compared node at vbus and drives the
gates of the replica and of the clamp. A 1 pF MIM capacitor on the gate sets
the servo's dominant pole and holds the gate when the bus falls fast. The
clamp (W 8, L 0.5) is twice the replica's width. The servo lies outside the
signal path, and the pfet source is mirrored from vbn inside the cell, so
the cell needs no pfet bias line. It draws 10 uA.

============ ====================================== ===============================
Device       Size (um)                              Reason
============ ====================================== ===============================
xclamp       nfet_01v8 W 8, L 0.5                   18 uA 80 mV deeper than 2.5 uA
                                                    (ff_cold)
xreplica     nfet_01v8 W 4, L 0.5                   same length as the clamp
xmargin      res_high_po_0p35, L 107                250 mV at 2.5 uA
xpaira/b     nfet_03v3_nvt W 4, L 0.9               inputs near 0.35 and 0.6 V
xcgate       cap_mim_m3_1, 22.2 by 22.2             1 pF
============ ====================================== ===============================

The clamp bench holds the bus a set depth below vbus with a bench source and
sweeps it (``signoff sim signoff/coolcolumn.toml clamp``, schematic). The
leak is taken 10 mV below vbus, the most that the bus_shift limit lets a
regulated bus sit below it. The full depth is where the clamp carries 18 uA,
the excess of a 40 uA pixel over a 22 uA mirror.

========= ============ ===============
Corner    leak (nA)    full depth (mV)
========= ============ ===============
tt        0.73         352
ss_hot    1.05         394
ss_cold   0.11         377
ff_cold   1.13         315
========= ============ ===============

A clamp with a fixed gate needs about seven subthreshold slopes (near
300 mV) to go from a leak of 20 nA to 18 uA, so in an overload the bus falls
300 to 400 mV before the clamp carries the excess. The pixel after an
overload must recharge the 2 pF bus by that much from the mirror's margin
over its own current. With the core's node A clamp the core supplies the
excess through M1, the bus falls only 29 to 37 mV (overload bench), and the
bus clamp stays off. It remains a backstop for a pixel beyond what M1 can
carry (see Design failures, overload).

Sample-and-hold
---------------

The amplifier output current flows through R_load = 15 kOhm into vrefl, so
``out`` swings from 0.55 V (dark) to about 0.85 V (20 uA). A transmission
gate samples out onto a 200 fF MIM capacitor at ``hold``. The cell drives
the gate itself from ``track`` through a chain of four inverters, so that
both main devices open before either half-size dummy closes on the hold
node.

======== ========= ==============================================
Port     Direction Function
======== ========= ==============================================
out      inout     amplifier output, top of the load resistor
vrefl    input     bottom of the load resistor
track    input     VDD logic, high tracks, low holds
hold     output    held voltage
vdd, vss supply
======== ========= ==============================================

============ ====================================== =============================
Device       Size (um)                              Reason
============ ====================================== =============================
xrload       res_high_po_0p69, L 30.75              15.0 kOhm at tt
xnsw         nfet_01v8_lvt W 2, L 0.15              on at 0.85 V and 1.71 V
xpsw         pfet_01v8_lvt W 4, L 0.35              on at 0.85 V and 1.71 V
xndm, xpdm   lvt, W 1.1 and 2.4, shorted            take back the channel charge
xchold       cap_mim_m3_1, 9.85 by 9.85             200 fF
============ ====================================== =============================

The on resistance of the gate with out at 0.85 V is 1.0 kOhm at tt,
2.1 kOhm at ss_hot, 2.7 kOhm at ss_cold and 0.6 kOhm at ff_cold.
The standard-voltage pair would reach 18 kOhm at ss_cold. The tracking
time constant was taken from a 20 uA current step into out, as the time to
63.2% of the step at hold. The 0.1% settling time is given as well.

========= ================ ================ =================
Corner    tau, out bare    tau, 50 fF on    0.1% settling,
                           out              50 fF on out
========= ================ ================ =================
tt        3.45 ns          4.19 ns          29.4 ns
ss_hot    4.63 ns          5.49 ns          38.3 ns
ss_cold   4.33 ns          5.16 ns          37.2 ns
ff_cold   2.58 ns          3.21 ns          22.5 ns
========= ================ ================ =================

R_load and C_hold alone give 4.07 ns at ss_hot (17.9 kOhm at the high
resistor corner and 85 C, 227 fF at the high capacitor corner). The cell
meets 4 ns at tt and 5.1 ns at ss_hot and ss_cold on its own, but the
budget leaves only about 25 fF for the amplifier's output node. With
50 fF there, ss_hot and ss_cold miss 5.1 ns.

The pedestal, read 20 ns after track falls through the kit buffer,
is small against the 0.3 mV step of 0.1% of full scale at tt only:

========= ================= =================
Corner    out at 0.55 V     out at 0.85 V
========= ================= =================
tt        +0.22 mV          +0.35 mV
ss_hot    +0.24 mV          -0.59 mV
ss_cold   +0.31 mV          -0.29 mV
ff_cold   +0.19 mV          +1.04 mV
========= ================= =================

The change from dark to full scale is at most 0.85 mV (ff_cold), a gain
error below 0.3% that does not break the monotonic DAC steps. The
pedestal was taken with Gear integration (see the bench models below).

Test DAC
--------

Seven unit nfet sinks from the bus, mirrored from ITREF = 2.5 uA, give a
3-bit binary-weighted current. Bit k switches 2^k units. Each unit has its
own switch in its source, so the bus sees only the unit's drain and the
switches carry no bus glitch through a gate-drain capacitance. The reference
diode has an always-on copy of the switch in its source.

======== ========= ==============================================
Port     Direction Function
======== ========= ==============================================
bus      inout     column bus
itref    input     ITREF = 2.5 uA from the tester, drain of the diode
code0-2  input     VDD logic, high turns the weight on
vdd      supply    switch level for the reference replica
vss      supply
======== ========= ==============================================

Units are nfet_01v8 W 2, L 2, switches nfet_01v8 W 1, L 0.5. With the bus at
0.6 V and ITREF from the tester model (2.51 uA with its 100 MOhm):

========= ======== ======== ======== ======== ======== ======== ======== ========
Corner    code 0   1        2        3        4        5        6        7
========= ======== ======== ======== ======== ======== ======== ======== ========
tt        12 pA    2.492    4.985    7.477    9.970    12.462   14.955   17.447
ss_hot    39 pA    2.494    4.988    7.482    9.976    12.471   14.965   17.459
ss_cold   11 pA    2.485    4.970    7.455    9.940    12.425   14.910   17.396
ff_cold   11 pA    2.493    4.987    7.480    9.974    12.467   14.960   17.454
========= ======== ======== ======== ======== ======== ======== ======== ========

Currents in uA. Every corner is monotonic.

Bench models
------------

``bus_ladder near far vss`` is five pi sections of
sky130_fd_pr__res_generic_m2, 2 um wide and 1 mm long each, with 0.2 pF at
each end of every section as plain capacitors, because the kit has no wire
capacitance device. The pixels hang on ``far`` and the amplifier on
``near``. The ladder measures 316 Ohm at tt, 436 Ohm at ss_hot and 242 Ohm
at ff_cold, and 2.00 pF.

``photodiode_bright pd vdd vss`` (parameter ``i``, 20 uA by default) holds
a replica of the pixel's readout and select devices at 0.6 V with an ideal
current ``i`` and finds the gate level with a bench servo. The servo's
output is bounded to 0 to 1.8 V and its loop is slowed by a 10 nF replica
capacitor: unbounded, it found an operating point at 10.3 V with the
supplies at 0 V (see Design failures). That level
drives ``pd`` through 10 kOhm, and a sky130_fd_pr__diode_pw2nd_05v5 of
100 um2 gives the node about 0.1 pF. ``photodiode_dark pd vss`` holds pd at
0 V through the same 10 kOhm and diode. The replica current returns to
vss, so it does not appear in the supply current.

``tester_ref out vdd`` (parameter ``i``) pushes ``i`` from vdd into out
through 100 MOhm and 0.5 pF in parallel. With 10 MOhm, ITREF would read
4% high. ``tester_logic in out vdd vss`` is a sky130_fd_sc_hd__buf_2
between an ideal waveform and the pin. The benches get the standard-cell
SPICE from the sign-off tool.

With the default trapezoidal integration, a pixel whose row select is driven
by the kit buffer shows a false current of 7 uA decaying to 0.8 uA over
90 ns after the select falls, and an 18 nA error while it is on. With
``.option method=gear`` the off current is 1.5 pA, as with an ideal
waveform. Benches that drive gates through ``tester_logic`` should use Gear
integration.
