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
bus clamp                    the bus_clamp cell, on in_sense
booster                      the booster cell, beside M1, with the devices on its output at
                             its M1 side
input and node A             bus sink cascode, node A clamp comparator, M1, then the
                             compensation (xcc under xrz, node A at the top) (nfet column); the
                             comparator's level and pfet, node A source cascode (pfet column)
class AB driver              followers and their replicas; follower sinks and theirs
pfet output mirror           feedback and output stacks under their cascodes, then aux_p
gap                          gap resistor and its replica chain, the four gap capacitors
nfet output mirror           bleed pair, cascodes, feedback and output stacks, then aux_n
gap servo                    gap current pfets, integrator and replica mirror pfets (pfet
                             column); replica nfets, the integrator's sink cascode and the
                             replica capacitor, with the cascodes and start-up of the local
                             reference and the nfet quiet copies above them (nfet column)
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
  beside the gates.
- A finger is as wide as the schematic's device where the device is narrower than 7 um, and at
  least 7 um wide where the device is wider, so that every drawn finger takes the same model bin as
  the device that it draws. The units of the local pfet reference have five fingers of 14.4 um, so
  that its column is no taller than the row. The units of the auxiliary amplifiers' pairs, loads and
  level shifts, and of the bus clamp's servo pair and load, are half as wide as their schematic
  devices, since each pair is interdigitated.
- A channel to the right of each column holds one vertical metal-3 track for each net of the
  column, at a pitch of 0.8 um, and each bar ends on the track of its net. Signal nets take the
  tracks nearest the column, then the rails, then the bias nets, so that the rails stand between
  the two.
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
- A port on a single track is labelled on that track. A block carries each port track up to its top
  edge, where coa joins it as one of its own tracks. Inside the blocks each capacitor and the bus
  clamp's margin resistor are stacked into another column of the same block.
- The inner nets that the cascode bench reads (vncf, dnfb, dnout, gn, gp and dpout) carry labels
  without ports, so that they keep their names in the extracted core.

Series poly resistors are drawn side by side as one chain joined by metal-1 bridges at alternate
ends. The gap resistor (three segments of 52 um) and its replica (nine of 52 um) are drawn as
segments of 26 um, and LVS merges each chain back into the schematic's total. The margin resistor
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

Every figure in this section is from the extracted core of commit e493f93, unless a row names
another commit; the drawn layout of commit 37628e5 is unchanged since.

=============== =====================================================================================
Check           Result (``make layout; signoff run signoff/coa.toml --out build/coa``)
=============== =====================================================================================
DRC             no errors, KLayout deck and Magic full rules
LVS             match
Extraction      5920 fF of wiring capacitance in all (coa.wiring_fF), commit 37628e5
loop_pm         59.6 degrees at ff_cold, the worst corner (at least 55), commit 37628e5 (56.9 at
                commit a7dac6f with the same loop bench)
Layout fault    caught by LVS
Area            98268 um2 (coa.area_um2), commit 37628e5, against a target of 40000 um2;
                99608 um2 with the capacitors of pref (CI run of commit b011ca6)
=============== =====================================================================================

The area misses its target by a factor of 2.5; the first drawing, one column a group, covered
155998 um2 (commit 499ccc1). The row is as tall as the local nfet reference (eleven units of one
to three 9 um fingers at 12 um length, 126 um with their rings), every column keeps a channel of
one track a net (about a fifth of the area), the band of lines runs over the whole width (about a
seventh), and the four blocks are rows of their own columns with their own bands (more than a
quarter). Meeting the
target needs the devices of a group abutted in two dimensions with their nets drawn by hand, and
the gap capacitors over the driver and mirror devices.

Wiring
~~~~~~

Total wiring capacitance of each budgeted net, from ``signoff extract signoff/coa.toml`` and
``python3 scripts/wiring.py build/extracted/coa.spice``. Capacitance between the two plates of a MIM
capacitor is part of that capacitor and is left out (az to vss 7.5 fF beside the compensation
capacitor, gn to sn 113 fF beside the 9.8 pF gap bypass). The budget of sn is its plates' own
capacitance to the substrate, from their size, plus 40 fF.

=========== ========== ========== =========
Net         fF         Budget     Verdict
=========== ========== ========== =========
a and az    59.7       30         missed
gp          57.5       40         missed
gn          64.0       40         missed
in_sense    81.1       40         missed
sn          160.4      134.8      missed
=========== ========== ========== =========

Every budget misses by more than in the first drawing (46.5, 53.6, 64.3, 61.0 and 157.1 fF at
commit 499ccc1): the tracks and lines at 0.8 um lie closer to their neighbours, and the
compensation is stacked above M1 in the input column, so that node A's track runs from the clamp
comparator past M1 and the compensation to the band. The
other swinging nets, which have no budget of their own, carry in_force 56.9, out 56.0, dpfb 32.0,
dpout 32.0, dnfb 31.5, dnout 33.4, auxp_out 30.3 and auxn_out 34.5 fF, and each stack's middle
node (pfbm, poutm, nfbm, noutm) 6.5 to 10.4 fF. The booster's output bst_out, with m1_gate, carries
18.1 fF at commit 37628e5, against 41.4 fF at commit a7dac6f, where its devices were spread over
three columns in the middle of the booster and its metal-3 tracks climbed up to 80 um to the band;
at commit 37628e5 in_sense carries 76.1 fF, and the other rows of the table lie within 0.5 fF of
their figures.

Coupling from each swinging net to each slow bias node, where it reaches 0.1 fF. Every other pair
of the two lists in ``scripts/wiring.py`` is below 0.1 fF.

================ ======= ====== =========
Pair             fF      Budget Verdict
================ ======= ====== =========
gp / vbnk        4.25    2      missed
sn / vbnk        2.81    2      missed
dnfb / nref      1.28    2      within
xauxp_sn / vbnk  1.19    2      within
xauxp_sp / vbnk  1.11    2      within
gn / ctl         1.10    2      within
xauxn_sp / vbpk  1.01    2      within
xauxn_sn / vbpk  1.01    2      within
dnout / nref     0.94    2      within
in_force / vbnk  0.89    2      within
sn / nref        0.40    2      within
in_sense / vbn   0.35    2      within
bst_out / vbpk   0.35    2      within (commit 37628e5)
auxp_out / vbnk  0.22    2      within
auxn_out / vbpk  0.21    2      within
dpout / vbnk     0.18    2      within
xbst_tail / vbn  0.17    2      within
================ ======= ====== =========

The two pairs that miss are the follower sinks, whose drains (gp and sn) lie beside their gates
(vbnk) along 96 um and 48 um of fingers.

Loop
~~~~

Unity-gain frequency of the main loop in MHz at 0, 1, 10 and 20 uA, from ``signoff sim
signoff/coolcolumn.toml loop --corner CORNER``, on the extracted core of commit e493f93 and with
``--schematic`` (the schematic's cells at commit 1768d3e, unchanged since).

=================== ======================= ======================= ====================
Corner              Extracted               Schematic               Extracted against
                                                                    schematic, %
=================== ======================= ======================= ====================
tt                  27.1 27.0 24.6 26.0     27.4 27.2 25.2 27.1     -1 -1 -2 -4
ss_hot_rhigh_clow   24.0 24.1 22.6 22.0     24.3 24.4 23.1 23.0     -1 -1 -2 -4
ss_hot_rlow_chigh   19.3 19.3 18.2 17.9     19.8 19.8 18.7 18.9     -2 -2 -3 -5
ss_cold             32.9 32.6 27.9 25.6     31.0 30.8 27.2 26.0     +6 +6 +3 -2
ff_cold             28.3 28.2 25.9 27.9     29.2 29.1 26.9 29.6     -3 -3 -4 -6
=================== ======================= ======================= ====================

The phase margin of the extracted loop is 62.0 to 76.9 degrees over the five corners and the four
currents, 0.3 to 7.0 degrees below the schematic's at the same corner and current.

Booster loop
~~~~~~~~~~~~

Phase margin of the booster's loop in degrees at 0, 1, 10 and 20 uA, the first four pm_deg values
of ``signoff sim signoff/coolcolumn.toml aux --corner CORNER`` (at least 45), the schematic's with
``--schematic``; ss_hot_rh and ss_hot_rl are ss_hot_rhigh_clow and ss_hot_rlow_chigh.

=========== ========================= ========================= =========================
Corner      Extracted, commit 37628e5 Extracted, commit a7dac6f Schematic
=========== ========================= ========================= =========================
ss_cold     45.2 45.3 50.9 55.0       37.7 37.8 43.4 48.0       58.7 58.6 63.1 66.4
ff_cold     54.6 54.7 59.0 59.1       49.7 49.8 54.3 54.7       64.1 64.0 67.3 66.3
tt          53.2 53.2 57.4 58.3       not run                   not run
ss_hot_rh   58.2 58.1 61.5 64.7       not run                   not run
ss_hot_rl   68.9 68.9 71.9 74.5       not run                   not run
=========== ========================= ========================= =========================

The margin falls with the wiring of bst_out: at ss_cold the lowest of the four is 43.9, 44.4,
45.1 and 45.2 degrees with 23.0, 20.8, 18.6 and 18.1 fF on bst_out (commits a339a88, 2f748ce,
26ae76e and 37628e5), about a quarter of a degree a femtofarad.

Settling
~~~~~~~~

Settling to 0.1% of a 20 uA step at OUT and at the hold capacitor, both edges, from ``signoff sim
signoff/coolcolumn.toml settle --corner CORNER``.

=================== ============================ ============================
Corner              Extracted, ns                Schematic, ns
=================== ============================ ============================
ss_hot_rhigh_clow   53.7 to 70.9, commit 37628e5 49.5 to 52.8
ss_hot_rlow_chigh   57.2 to 61.7, commit 37628e5 44.9 to 61.2
=================== ============================ ============================

Both are within the 80 ns of the specification. The slowest edge is the step to dark at
ss_hot_rhigh_clow, 73 ns against 50 ns on the schematic (71 ns at commit 37628e5). It sits near a
step of about 8 ns: with the compensation in a column of its own (commit 39b22a9, a and az 49.0 fF
of wiring) the same edge took 81.5 ns, and with it above M1 again it takes 73 ns, so small changes
of the wiring around node A and the booster move it across the 80 ns limit.
