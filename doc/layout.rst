Layout of the amplifier core
============================

The amplifier core (``coa``) is drawn by one Magic script, ``layout/coa.tcl``, from the kit's device
generators. Every device of the schematic is drawn with its own kind and size. The booster, the two
auxiliary amplifiers and the bus clamp are cells of their own, drawn by the same script and placed
inside coa. Every wire is a straight rectangle that the script paints for its own group of devices,
and no router is used.

.. image:: layout.png

The picture is rendered by ``make layout`` from the GDS that it writes (KLayout, all levels).

Floorplan
---------

The core is one row of device columns under a band of horizontal metal-4 lines. The columns are
placed in the order that the current flows, so that the signal nets run between neighbours. Short
groups of one well share a column, stacked one above the other, so that the row is about as tall
as its tallest column (the local nfet reference) along most of its width.

============================ =================================================================
Group (left to right)        Devices
============================ =================================================================
booster                      the booster cell, with the devices on its output at its right
                             side
bus clamp                    the bus_clamp cell, between the booster's input and M1, so that
                             in_sense runs from one to the next
input and node A             bus sink cascode, node A clamp comparator, M1, then the
                             compensation (xcc under xrz, node A at the top) (nfet column); the
                             comparator's level and pfet, node A source cascode and the diode
                             of its gate line (pfet column)
class AB driver              followers and their replicas; follower sinks and theirs
pfet output mirror           feedback and output stacks under their cascodes, then aux_p
gap                          replica chains under the gap resistor, then the gap bypass, a
                             block of two by four squares on the chains' gn and sn tracks
nfet output mirror           bleed pair, cascodes, feedback and output stacks, then aux_n
gap servo                    integrator and replica mirror pfets under the gap current
                             pfets on gn (pfet column); replica nfets, the integrator's sink
                             cascode and the replica capacitor, with the cascodes and
                             start-up of the local reference and the nfet quiet copies above
                             them (nfet column)
cascode gate line            the sink of the node A source cascode's gate line, its poly chain
                             and its capacitor to vss (nfet column)
bias                         local nfet reference units; local pfet reference units under the
                             capacitors of ctl, vbnk and vbpk; the pfet cascodes and start-up
                             of the reference and the pfet quiet copies
============================ =================================================================

- A column is a stack of generated devices, each in its own guard ring, 0.8 um from the ring
  below. The nfet and pfet columns are separate, and each pfet column lies in one n-well. The
  native devices of the booster and the bus clamp have columns of their own, so that the
  thick-oxide marker holds nothing else.
- Each transistor brings its terminals out to the right on metal 2. The drains and the sources are
  joined by two bars across the fingers near the middle of the diffusion, the gate by a metal-1 bar
  on the gate contacts, and the body comes from the bottom side of the guard ring. A source or drain
  strip is contacted over about 1.2 um only, under its bar, so no metal runs along the fingers
  beside the gates. The gp bar of the follower sinks crosses their gate over a metal-1 strip of
  vss joined to the vss contacts on either side, so that its edges face vss instead of vbnk.
- A finger is as wide as the schematic's device where the device is narrower than 7 um, and at
  least 7 um wide where the device is wider, so that every drawn finger takes the same model bin as
  the device that it draws. The gp sinks (xfolps, xrfps) are units of two fingers of 16 um, so
  that the gp bar crosses one gate finger of each unit instead of three. The units of the local
  pfet reference have five fingers of 14.4 um, so
  that its column is no taller than the row. The units of the auxiliary amplifiers' pairs, loads and
  level shifts, and of the bus clamp's servo pair and load, are half as wide as their schematic
  devices, since each pair is interdigitated.
- A channel to the right of each column holds one vertical metal-3 track for each net of the
  column, at a pitch of 0.8 um, and each bar ends on the track of its net. Signal nets take the
  tracks nearest the column, then the rails, then the bias nets, so that the rails stand between
  the two. The follower sinks' column, whose gates are all vbnk, takes the reverse order: vbnk
  nearest the gates, then vss, then rgp, rsn, an empty slot, sn and gp, so that the vss track
  stands between the signal tracks and both the gates and the vbnk track. Magic counts a metal-3
  track beside a long gate as coupling to that gate (about 0.55 fF for a sink unit beside sn, with
  the gate 2 um away), and the empty slot keeps sn's own wiring where it was.
- A net that leaves its column has one metal-4 line in the band, at a pitch of 0.8 um, with a via
  on each of its tracks. The signal nets take the lowest rows of the band, then the rails, then the
  bias lines. Lines of one kind that do not overlap share a row.
- coa is drawn twice in one session. The first pass sizes every column, and the second lifts each
  column to the top of the row, so that its tracks to the band stay short. Within a column the
  devices on the signal path are drawn last, nearest the band.
- The booster is drawn twice in the same way, and its last three columns, which hold every device
  on its output (the load chain with the sink, the pfet source xpout, the input pair), are lifted
  to its band at its M1 side; its other columns stand at its foot. The output's tracks are metal 4,
  and the input pair's channel keeps an empty slot beside it, so that the bars of the pair's other
  nets pass under the output two levels down and no track runs beside it.
- The gap bypass has no channel of its own. Each square's bottom plate is joined to the one below
  it by a metal-3 strip at its far edge, 1.34 um clear of the next capacitor, and each top plate by
  a metal-4 strip over its contact; the top row alone reaches the gn and sn tracks of the chains'
  channel, its top plates by one metal-4 line above it and its bottom plates by one metal-2 line
  under them, at a height clear of the chains' own stubs. The chains' channel keeps gn and sn on
  its side nearest the block.
- A port on a single track is labelled on that track. A block carries each port track up to its top
  edge, where coa joins it as one of its own tracks. Inside the blocks each capacitor and the bus
  clamp's margin resistor are stacked into another column of the same block.
- The inner nets that the cascode bench reads (vncf, dnfb, dnout, gn, gp and dpout) carry labels
  without ports, so that they keep their names in the extracted core.

Series poly resistors are drawn side by side as one chain joined by metal-1 bridges at alternate
ends. The gap resistor (three segments of 52 um) and its replica (nine of 52 um) are drawn as
segments of 26 um, and LVS merges each chain back into the schematic's total. The cascode gate
line's resistor is drawn as its eight segments of 26 um. The margin resistor
of the bus clamp (107 um) is drawn as two series segments of 53.5 um. The generator draws a MIM
capacitor of at most 30 um a side, so each 35 by 35 um capacitor of the gap bypass is drawn as two
parallel squares of 24.75 um with the same area within 0.01%. The capacitors of ctl (xic) and
vbpk (xkpc), whose bottom plates are vdd, and of vbnk (xknc), whose bottom plate is vss, lie over
the local pfet reference, stacked at the foot of its column. The four capacitors of pref
(xcpref1 to xcpref4, 35 by 35 um, bottom plate vdd) lie over the local nfet reference (two), the
local pfet reference (one) and the column of its cascodes (one). No other MIM capacitor lies over a
device, and the gap capacitors, whose bottom plate is sn, lie over no device. Each capacitor's top plate is contacted by a metal-4 strip over a tenth of its width, because
Magic counts metal 4 over the bottom plate as wiring (84 aF/um2, about 5% of the capacitor's value
when the strip covers the whole plate, which is 17 fF beside the compensation capacitor).

Matching
--------

A matched group is drawn as equal units in one column, in the order set in the script. D is a dummy
unit of the same size with every terminal on its rail, which LVS drops.

===================== =========================== ==============================================
Group                 Order, bottom to top        Devices
===================== =========================== ==============================================
pfet output mirror    D A C D' B D                A, B feedback stack (xpfb1, xpfb2), C, D'
                                                  output stack (xpout1, xpout2), one centroid,
                                                  each device one full-width finger
nfet output mirror    D A C D' B D                the same for xnfb1, xnfb2, xnout1, xnout2
bleed pair            D A B D                     xblfb, xblout, each one full-width finger
local nfet reference  D A B C K I K C B A D       xnref, xsink, xnp, xclk, and xin at the centre
local pfet reference  D A B C B A D               xpref, xtop, and xcls at the centre
booster input pair    D B B A A A A B B D         xin, xref, units of the replica's width, xin
                                                  at the centre so that its output track is short
booster tails         A A R A A                   replica unit at the centre
followers, sinks      A A R A                     replica unit beside the three main units
other pairs           D A B B A D or D A B D      integrator, auxiliary amplifiers, clamps
===================== =========================== ==============================================

Units of one device are in parallel, and LVS merges them into the schematic's device. The sizes of
each group are on its one line of the script, so a resize is a change of that line.

Building
--------

``make layout`` runs the script in batch, writes ``build/layout/coa.gds`` and renders
``doc/layout.png``. The script writes only coa's GDS, once a session, because a second write loses
the grown resistor implant. The configuration ``signoff/coa.toml`` takes that GDS as coa's layout,
and ``signoff run signoff/coa.toml`` runs DRC (the kit's KLayout deck and Magic's full rules), LVS,
extraction, the loop row on the extracted core and the planted layout fault.
``python3 scripts/wiring.py build/extracted/coa.spice`` tables the extracted wiring against the
budgets below, after ``signoff extract signoff/coa.toml``.

Results
-------

Every figure in this section is from the extracted core of the seventh drawing (commit 7e78d9a), from
``make all layout; signoff run signoff/coa.toml`` and ``python3 scripts/wiring.py
build/signoff/coa/netlists/coa.spice``, unless a row or a table names another commit.

=============== =====================================================================================
Check           Result (``make layout; signoff run signoff/coa.toml``)
=============== =====================================================================================
DRC             no errors, KLayout deck and Magic full rules
LVS             215 devices and 16 ports match
Extraction      6580 fF of wiring capacitance in all (coa.wiring_fF); 6548 fF at commit 25acbae
loop_pm         61.3 degrees at ff_cold, the worst corner (at least 55); 58.5 at commit 25acbae
Layout fault    caught by LVS
Area            104854 um2 (coa.area_um2) against a target of 40000 um2; the same at commit 25acbae
=============== =====================================================================================

Drawings
~~~~~~~~

Seven drawings of the core are recorded, each with its area and the wiring of the budgeted nets in
fF (a and az together; the budgets are 30, 40, 40, 40 and the plates' own capacitance plus 40 for
sn).

==================================== ========= ======== ===== ===== ===== ======== =====
Drawing                              Commit    um2      a+az  gp    gn    in_sense sn
==================================== ========= ======== ===== ===== ===== ======== =====
strip, one band over the whole core  (note)    152130   83    104         115
one column a group                   499ccc1   155998   46.5  53.6  64.3  61.0     157.1
columns repacked under one band      f63b61a   99608    59.3  57.5  64.0  76.1     160.4
gap bypass on the chains' tracks     50c847c   99053    59.3  57.5  49.5  67.9     154.1
sinks' tracks behind vss             7aac1c9   97913    59.3  55.8  49.5  67.9     154.1
cascode gate line, compensation       25acbae   104854   63.9  55.8  49.5  69.0     154.1
booster loads in units, compensation  7e78d9a   104854   61.5  55.8  49.5  67.1     154.1
==================================== ========= ======== ===== ===== ===== ======== =====

The strip's figures are those recorded in the architecture (section Layout and model) and in the
third round of the design review, where 83 fF is node a alone; its gn and sn were not recorded. The
third drawing's wiring is from the same commands at commit f63b61a. The fourth drawing differs from
the third in four places: the gap bypass is one block of two by four squares with no channel of its
own, on the gn and sn tracks of the chains (two channels fewer, 3.8 um narrower); the gap resistor
is the top chain of its column and the gap current pfets the top units of theirs, so that gn and sn
leave them nearest the band; and the bus clamp stands between the booster and M1, so that in_sense
runs from the booster's input past the clamp to M1. The fifth drawing differs from the fourth in
the follower sinks alone (their channel's order, the gp units' fingers and the vss strip under the
gp bar; see Coupling below). bst_out with m1_gate stays at 18.1 fF.

Commit 6817a4b draws the fifth drawing with the node A clamp comparator's wider tail (four 8 um
fingers) and shorter pair and the booster's shorter output and replica loads (Current amplifier
core). It covers 98820 um2 and carries a and az 60.7, gp 55.8, gn 49.5, in_sense 69.8 and sn 154.1
fF, with bst_out and m1_gate at 18.6 fF; DRC, LVS and the layout fault pass as above, and every
coupling stays under 2 fF.

The sixth drawing (commit 25acbae) adds the node A source cascode's gate line (Current amplifier
core, Input stage): a column of its own before the bias holds its sink, its chain of eight 26 um
segments and its 20 um capacitor, and its diode stands above the cascode in the input pfet
column. The compensation capacitor was 11.5 um a side and its resistor 30 um long. a and az carry
3.2 fF more, and the area grows by 6034 um2.

The seventh drawing draws the booster's output sources (xpout), output sinks (xsink) and other
drain's sources (xpside) as four units of W 1 each, as the schematic has them, in place of one
finger of W 4 (Design failures, Booster off its replica in the drawing). The compensation capacitor
is 12.5 um a side and its resistor 16 um long, in the same places. bst_out carries 25.7 fF, against
18.6 fF, and the area does not change.

The area misses its target by a factor of 2.4. The row is as tall as the local nfet reference
(eleven units of one to three 9 um fingers at 12 um length, 126 um with their rings); of its
676 um in the fourth drawing, the four blocks take 264 um (booster 121, bus clamp 58, aux_n 47, aux_p 38), the
columns' devices about 290 um and their channels about 130 um, and the band adds 20 um of height
over the whole width. The columns are already about as tall as the row, so a second row, folded
about a shared band, would save no more than about 3% (an estimate from the columns' sizes, not
drawn). A trial that put the gap bypass at the foot of the shorter columns (under the input
pfets, the followers and their sinks, and under aux_p and the chains), not committed, covered
95222 to 95823 um2 but, with each plate apart and joined by lines of its own, carried 168 to
170 fF on sn and 68 to 69 fF on gn. The MIM plates cannot lie over a column's devices while its
channel tracks are metal 3, the plates' own layer. Meeting the target needs the devices of a
group abutted in shared rings with their nets drawn by hand in metal 1 and 2, and the gap
capacitors over the driver and mirror devices.

Wiring
~~~~~~

Total wiring capacitance of each budgeted net. Capacitance between the two plates of a MIM
capacitor is part of that capacitor and is left out (az to vss 8.1 fF beside the compensation
capacitor, gn to sn 70.9 fF beside the 9.8 pF gap bypass). The budget of sn is its plates' own
capacitance to the substrate, from their size, plus 40 fF.

=========== ========== ========== ========= ==================
Net         fF         Budget     Verdict   commit 7aac1c9
=========== ========== ========== ========= ==================
a and az    63.9       30         missed    59.3
gp          55.8       40         missed    55.8
gn          49.5       40         missed    49.5
in_sense    69.0       40         missed    67.9
sn          154.1      134.8      missed    154.1
=========== ========== ========== ========= ==================

The other swinging nets, which have no budget of their own, carry in_force 56.3, out 55.3, dpfb
32.0, dpout 32.0, dnfb 31.6, dnout 33.4, auxp_out 30.4 and auxn_out 34.5 fF, each stack's middle
node (pfbm, poutm, nfbm, noutm) 6.5 to 10.4 fF, and bst_out with m1_gate 18.6 fF.

Coupling
^^^^^^^^

Coupling from each swinging net to each slow bias node, where it reaches 0.1 fF. Every other pair
of the two lists in ``scripts/wiring.py`` is below 0.1 fF.

================ ======= ====== =========
Pair             fF      Budget Verdict
================ ======= ====== =========
a / vtc          1.90    2      within
gp / vbnk        1.86    2      within
sn / vbnk        1.44    2      within
gn / ctl         1.33    2      within
dnfb / nref      1.28    2      within
xauxp_sn / vbnk  1.19    2      within
xauxp_sp / vbnk  1.11    2      within
xauxn_sp / vbpk  1.01    2      within
xauxn_sn / vbpk  1.01    2      within
dnout / nref     0.94    2      within
sn / nref        0.44    2      within
bst_out / vbpk   0.35    2      within
in_sense / vbn   0.28    2      within
auxp_out / vbnk  0.22    2      within
auxn_out / vbpk  0.21    2      within
dpout / vbnk     0.17    2      within
xbst_tail / vbn  0.17    2      within
xbst_tail / vbpk 0.14    2      within
================ ======= ====== =========

At commit 50c847c gp / vbnk was 4.25 fF and sn / vbnk 2.81, both over the budget, and both in the
follower sinks' column. There about two thirds of gp / vbnk and half of sn / vbnk were the sinks'
own drains and bars beside their gates (about 1 fF for a gp unit of four fingers of 8 um, 0.4 fF
for an sn unit of two, from Magic's extraction of a cell that holds the unit alone), and the rest was the gp and sn tracks of
the channel, which ran beside the gates of the sink units above their own (0.58 fF a unit). The
vss track now stands between those tracks and the gates, and the gp units, two fingers of 16 um
with the gp bar over vss metal 1, carry about half of the old units' coupling. in_force / vbnk
fell below 0.1 fF (0.89 at commit 50c847c), gp's total fell by 1.7 fF, and no other figure of
``scripts/wiring.py`` moved by more than 0.1 fF. At commit f63b61a in_sense / vbpk was 1.26 fF, gn / ctl 1.10 and sn / nref 0.40.

Loop
~~~~

Unity-gain frequency of the main loop in MHz at 0, 1, 10 and 20 uA, from the loop row of
``signoff run signoff/coa.toml`` (the deck of ``signoff sim signoff/coolcolumn.toml loop --corner
CORNER``), on the extracted core of commit 50c847c, and with ``--schematic`` (the schematic's
cells at commit 1768d3e, unchanged since; not rerun for this drawing).

=================== ======================= ======================= ====================
Corner              Extracted               Schematic               Extracted against
                                                                    schematic, %
=================== ======================= ======================= ====================
tt                  27.5 27.4 25.3 26.5     27.4 27.2 25.2 27.1     0 +1 0 -2
ss_hot_rhigh_clow   24.5 24.5 23.1 22.6     24.3 24.4 23.1 23.0     +1 0 0 -2
ss_hot_rlow_chigh   20.2 20.2 19.1 18.8     19.8 19.8 18.7 18.9     +2 +2 +2 -1
ss_cold             31.8 31.6 27.7 25.6     31.0 30.8 27.2 26.0     +3 +3 +2 -2
ff_cold             29.1 29.0 26.9 28.7     29.2 29.1 26.9 29.6     0 0 0 -3
=================== ======================= ======================= ====================

The phase margin of the extracted loop is 60.0 to 74.8 degrees over the five corners and the
eight currents of the bench (0, 1, 5, 10, 12, 15, 18 and 20 uA) at commit 7aac1c9, and 60.1 to
74.8 at commit 50c847c.

Booster loop
~~~~~~~~~~~~

Phase margin of the booster's loop in degrees at 0, 1, 10 and 20 uA, the first four pm_deg values
of ``signoff sim signoff/coolcolumn.toml aux --corner CORNER`` (at least 45), the schematic's with
``--schematic``; ss_hot_rh and ss_hot_rl are ss_hot_rhigh_clow and ss_hot_rlow_chigh.

=========== ========================= ========================= =========================
Corner      Extracted, commit 50c847c Extracted, commit 37628e5 Schematic
=========== ========================= ========================= =========================
ss_cold     45.8 45.9 51.4 55.6       45.2 45.3 50.9 55.0       58.7 58.6 63.1 66.4
ff_cold     55.2 55.3 59.5 59.5       54.6 54.7 59.0 59.1       64.1 64.0 67.3 66.3
tt          not run                   53.2 53.2 57.4 58.3       not run
ss_hot_rh   not run                   58.2 58.1 61.5 64.7       not run
ss_hot_rl   not run                   68.9 68.9 71.9 74.5       not run
=========== ========================= ========================= =========================

The margin falls with the wiring of bst_out: at ss_cold the lowest of the four is 37.7, 43.9,
44.4, 45.1 and 45.2 degrees with 41.4, 23.0, 20.8, 18.6 and 18.1 fF on bst_out (commits a7dac6f,
a339a88, 2f748ce, 26ae76e and 37628e5), about a quarter of a degree a femtofarad. With bst_out
unchanged at 18.1 fF, the fourth drawing gives 45.8 degrees and the fifth (commit 7aac1c9)
45.6 45.7 51.2 55.5 at ss_cold, not run at the other corners.

Settling
~~~~~~~~

Settling to 0.1% of a 20 uA step at OUT and at the hold capacitor, both edges, from ``signoff sim
signoff/coolcolumn.toml settle --corner CORNER``.

=================== ============================ ============================
Corner              Extracted, ns                Schematic, ns
=================== ============================ ============================
ss_hot_rhigh_clow   52.2 to 71.9, commit 7aac1c9 49.5 to 52.8
ss_hot_rlow_chigh   53.6 to 55.5, commit 50c847c 44.9 to 61.2
=================== ============================ ============================

Both are within the 80 ns of the specification. The slowest edge is the step to dark at
ss_hot_rhigh_clow, 71.9 ns against 50 ns on the schematic (70.9 ns at commit 37628e5). It sits
near a step of about 8 ns: with the compensation in a column of its own (commit 39b22a9, a and az
49.0 fF of wiring) the same edge took 81.5 ns, and with it above M1 again it takes 72 to 73 ns,
so small changes of the wiring around node A and the booster move it across the 80 ns limit; the
fourth and fifth drawings leave node A's columns as they were (72.1 ns at commit 50c847c).

Readout
~~~~~~~

``signoff sim signoff/coolcolumn.toml readout --corner tt`` on the extracted core: 0.0702% (at
most 0.1), at commit 50c847c. Readout was not run at the other corners, nor for the fifth drawing.
