Layout of the amplifier core
============================

The amplifier core (``coa``) is drawn by one Magic script, ``layout/coa.tcl``, from the kit's device
generators. Every device of the schematic is drawn with its own kind and size. The booster, the two
auxiliary amplifiers and the bus clamp are cells of their own, drawn by the same script and placed
inside coa. Every wire is a straight rectangle that the script paints, and no router is used.

.. image:: layout.png

The picture is rendered by ``make layout`` from the GDS that it writes (KLayout, all levels).

Floorplan
---------

Each cell is a row of device columns under a band of horizontal metal-4 lines.

- A column is a stack of generated devices, each in its own guard ring. The nfet and pfet columns
  are separate, and each pfet column lies in one n-well. The native devices of the booster and the
  bus clamp have columns of their own, so that the thick-oxide marker holds nothing else.
- Each transistor brings its terminals out to the right on metal 2. The drains and the sources are
  joined by two bars across the fingers, the gate by a metal-1 bar on the top row of gate contacts,
  and the body comes from the bottom side of the guard ring.
- A channel to the right of each column holds one vertical metal-3 track for each net of the
  column, and each bar ends on the track of its net.
- A net that leaves its column has one metal-4 line in the band, with a via on each of its tracks.
  Lines that do not overlap share a row of the band.
- A port on a single track is labelled on that track. A block carries each port track up to its top
  edge, where coa joins it as one of its own tracks.
- A short column starts higher, so that its tracks to the band stay short.

Series poly resistors are drawn side by side as one chain joined by metal-1 bridges at alternate
ends. The margin resistor of the bus clamp (107 um) is drawn as two series segments of 53.5 um, which
LVS merges back into one. The generator draws a MIM capacitor of at most 30 um a side, so each
35 by 35 um capacitor of the gap bypass is drawn as two parallel squares of 24.75 um with the same
area within 0.01%.

From left to right, coa holds the bus clamp, the mirror units of the local reference (nref and
pref), their cascodes, the booster beside M1 and the node A clamp, the compensation network, the
followers and their sinks, the pfet bias copies and output mirror, aux_p, the integrator and gap
current pfets, the gap resistor and its replica, the nfet bias copies and output mirror, aux_n, and
the capacitors.

Matching
--------

A matched group is drawn as equal units in one column, in the order set in the script. D is a dummy
unit of the same size with every terminal on its rail, which LVS drops.

===================== =========================== ==============================================
Group                 Order, bottom to top        Devices
===================== =========================== ==============================================
pfet output mirror    D A C B D' D' B C A D       A, B feedback stack (xpfb1, xpfb2), C, D'
                                                  output stack (xpout1, xpout2), one centroid
nfet output mirror    D A C B D' D' B C A D       the same for xnfb1, xnfb2, xnout1, xnout2
local nfet reference  D A B C K I K C B A D       xnref, xsink, xnp, xclk, and xin at the centre
local pfet reference  D A B C B A D               xpref, xtop, and xcls at the centre
booster input pair    D A B B A D                 xin, xref, fingers of the replica's width
booster tails         A A R A A                   replica unit at the centre
followers, sinks      A A R A                     replica unit beside the three main units
other pairs           D A B B A D or D A B D      integrator, auxiliary amplifiers, clamps
===================== =========================== ==============================================

Units of one device are in parallel, and LVS merges them into the schematic's device.

Building
--------

``make layout`` runs the script in batch, writes ``build/layout/coa.gds`` and renders
``doc/layout.png``. The script writes only coa's GDS, once a session (see Design failures). The
configuration ``signoff/coa.toml`` takes that GDS as coa's layout, and ``signoff run
signoff/coa.toml`` runs DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the
loop row on the extracted core and the planted layout fault.

Results
-------

The results are from ``signoff run signoff/coa.toml`` on the circuit with the 15 uA local reference
and M1 at W 6 (Current amplifier core).

=============== =====================================================================================
Check           Result
=============== =====================================================================================
DRC             no errors, KLayout deck and Magic full rules
LVS             match
Extraction      6437 fF of wiring capacitance (coa.wiring_fF)
loop_pm         67.0 degrees at ff_cold, the worst corner, extracted (at least 55)
Layout fault    caught by LVS
Area            152130 um2 (coa.area_um2)
=============== =====================================================================================

The loop's phase margin at each corner, worst and best over 0 to 20 uA, is from ``signoff sim
signoff/coa.toml loop --corner CORNER``, on the extracted core and with ``--schematic``.

======== ============ ============ ============== ==============
Corner   pm_deg       pm_deg       ugf_mhz        ugf_mhz
         extracted    schematic    extracted      schematic
======== ============ ============ ============== ==============
tt       71.1 to 75.6 70.1 to 74.8 20.0 to 22.2   25.2 to 27.4
ss_hot   74.1 to 77.4 72.3 to 76.0 16.6 to 17.8   21.1 to 23.0
ss_cold  75.0 to 79.6 71.8 to 79.1 20.2 to 22.3   25.6 to 31.1
ff_cold  67.0 to 72.2 66.4 to 71.3 22.3 to 24.4   27.0 to 29.4
======== ============ ============ ============== ==============

The margin at ff_cold is most sensitive to the booster output (bst_out with m1_gate), which loses
about 0.14 degrees for each femtofarad (80 fF added on the schematic), and to the feedback mirror
drains dnfb and dpfb (about 0.05 degrees a femtofarad). Capacitance on node A lowers the crossing
and so raises the margin. The layout therefore keeps the booster output short and apart from the
booster's input and its other output, and puts the devices on these nodes next to the band. The
tracks are 0.34 um wide on metal 3 and the lines 0.3 um on metal 4, both 1.2 um apart. Each multi-
finger device on those nodes, and on gp and sn, has the node on its inner diffusion strips, which
halves its junction area. bst_out carries 26.9 fF of wiring.

Each block was also checked on its own, as a cell of the same GDS, with ``signoff run --only
drc,lvs`` on a configuration under ``build/``: booster (16075 um2), aux_p (5798 um2), aux_n
(5889 um2) and bus clamp (7882 um2), each DRC clean and LVS matched.
