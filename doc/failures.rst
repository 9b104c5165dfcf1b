Design failures
===============

Each entry is a failure met while the column was designed, with its cause and the fix now in the
circuit or bench. Figures are from schematic simulations at tt unless the entry says otherwise.

Floating class AB pair fed at one node
--------------------------------------

The first driver placed a floating class AB pair (an nfet and a pfet between the two nodes of the
folded stage, their gates held by replica stacks) with the nfet mirror gate on the lower node and a
follower to the pfet gates from the upper node. The main loop crossed unity at 59 MHz with -18
degrees of margin, and a larger compensation capacitor did not move the crossing.

Cause: the input current enters the upper node only. The lower node follows through the pair's
conductance, about 14 uS with the pair in strong inversion, so the pfet path sees a zero at
gm/C near 3 MHz and turns resistive above it: the loop gain flattened near 2 from 5 to 20 MHz.

Fix: node A drives both gates through two nfet followers whose gate-source voltages differ by the gap
between the nfet and pfet gate levels. The quiescent current is no longer held by replicas, so it
moves with corner and supply (see Design review).

Bus pole inside the main loop
-----------------------------

With the followers, the main loop reached 28 degrees at 31 MHz. The booster raises the input
conductance only to about 0.8 mS, so the 2 pF bus puts a pole near 60 MHz.

Fix: a poly resistor (res_high_po, 0.69 um wide) in series with the compensation capacitor puts a
zero near the bus pole. With 8 kOhm (16 um) the loop had 61 to 64 degrees at 24 to 28 MHz at tt; the
resistor is now 18 um long (about 8.7 kOhm, see Loop margin at ff_cold).

Slow tail from the bias lines
-----------------------------

After a 20 uA step the output crept by 70 nA (0.35%) over 150 ns, both edges.

Cause: the follower sinks and the level-shift sources of the auxiliary amplifiers swing with the
signal and kick the shared vbn and vbp lines through their drain capacitance. vbn moved 1.75 mV and
recovered with the line's own time constant, about 100 ns, and the bus sink turned that into output
current.

Fix: devices whose drains swing take their gates from quiet copies of the lines made inside coa
(vbnk, vbpk, each a diode with a MIM capacitor), and the sources that set the output current take
theirs from a local reference (next entry).

Systematic offset from two bias chains
--------------------------------------

With the real bias block the output read 2.2 uA with the pixel dark.

Cause: the node A source came from the pfet line and the bus sink from the nfet line. Their ratio
error, set in two separate mirror chains with different drain voltages, went straight to the output.

Fix: a local 10 uA reference in coa. An nfet cascoded diode sets the bus sink and a third copy that
feeds a pfet cascoded diode, which sets the node A source. The offset now depends on the matching of
local pairs only: 46 nA nominal, 84.6 nA sigma over 30 mismatch samples (match bench).

False bus current with trapezoidal integration
----------------------------------------------

A pixel whose row select was driven through the kit buffer showed 7 uA of bus current decaying over
90 ns after its select fell, and 18 nA of error while on.

Cause: trapezoidal integration rings on the fast buffer edge into the select gate.

Fix: every transient bench runs with ``.option method=gear``; the off current is then 1.5 pA, as
with an ideal edge.

Booster output level at ss_cold
-------------------------------

At ss_cold the output rang for more than 150 ns after each step, so settling could not be measured,
and THD was -38 dB. The booster loop had 7.7 to 19 degrees at 64 to 74 MHz (aux bench), against 52 to
57 at tt.

Cause: the booster's diode loads fixed its output level at VDD minus the diode's V_SG, while M1 needs
its gate at VBUS plus its own V_GS. The two move apart over corners: at ss_cold the output diode had
0.39 V where its partner had 0.69 V, the pair was far from balance with the bus 44 mV below VBUS,
and the diode current nearly vanished, so the booster gain rose from 2.6 to 11.

Fix: poly loads of 28 kOhm give a gain of about 8 set by a gm and a resistor, not by a diode
current, and an nfet sink on the
output takes whatever current the load carries beyond the pair. The sink's gate (``level``) comes
from a quarter-size replica of the booster and M1 whose bus node an integrator holds at VBUS, so the
servo is outside the signal path and adds no tail to a step. The booster loop now has 66 to 85
degrees, and the bus sits within 8 mV of VBUS at tt, ss_cold and ff_cold (operating points).

Tried first, and dropped:

- bleed currents copied from the tail's own line: 9.3 degrees at ss_cold, no change
- an lvt M1: 28 degrees at ss_cold, and at ff_cold the booster gain fell below 1
- a mirror load with a series RC for the gain: margins of 54 to 78 degrees, but the closed loop kept a
  pole at the RC zero near 6 MHz and settling at ss_hot took 145 ns
- the integrator acting on the main booster itself: a 100 ns tail, settling 115 ns at ff_cold

Loop margin at ff_cold
----------------------

The main loop had 48.2 degrees at 28.6 to 33.1 MHz at ff_cold, against 61.8 at tt.

Cause: the class AB quiescent current rises with supply (6.5 uA at ff_cold against 4.5 at tt), which
raises the crossing, and at 31 MHz the follower into the pfet mirror gates (about 0.6 pF) already cost
12 degrees. A 23% larger compensation capacitor gave 57.3 degrees but 81.6 ns of settling at ss_hot.

Fix: each follower is three units (60 uA into the pfet gates, 30 uA into the nfet gates) and the
zero resistor is 18 um long. With the booster above, the loop has 58.1 degrees at ff_cold and
settling at ss_hot is 73.5 ns.

Charge error in the sampled value
---------------------------------

The readout bench gave 0.228% at tt. OUT agreed with the reference run to 0.1 mV at every sample,
but the held values were off by up to 0.69 mV, and the pedestal of one dark pixel read -0.33 mV in one
period and +0.27 mV in another.

Cause: at ngspice's default reltol of 1e-3 the charge that the switch injects is integrated with an
error that depends on the time steps near the edge. This is a bench failure, not a circuit one.

Fix: the readout bench runs with reltol=1e-4. The pedestals are then 0.26 mV dark and 0.86 mV at
20 uA in both runs, and the readout error is 0.040%.

Start-up bench started from a dead supply
-----------------------------------------

The start-up bench did not finish at tt within an hour, and its reference run showed the bus at
1.735 V.

Cause: the reference run was meant to start from the operating point, but its supply began at 0 V
and stepped up in 1 ps. The photodiode model's servo, an ideal high-gain source, then had an
operating point with the pixel gate at 10.3 V, which pulled the bus away. The start-up run used
``uic`` and stalled in the first nanoseconds.

Fix: the reference run starts with both supplies at their full value, from the operating point, and
the start-up run from the operating point with both supplies at 0 V. The photodiode servo's output is
bounded to 0 to 1.8 V and its loop slowed by a 10 nF replica capacitor. Start-up then takes 1.335 to
1.435 us from the 1 us ramp at the four corners. A 1 ns supply step was also run outside CI at tt,
ss_cold and ff_cold, and each period from the first one after reset met the start-up criterion.

Open: THD at ss_cold
--------------------

THD is -37.9 dB at ss_cold against -53.8 to -56.2 dB at the other corners, so the row stays pending.
The error is second harmonic, and the output leads or lags by about 0.14 uA near 4.5 uA on the rising
and falling slopes: a loop delay that changes with the current. At ss_cold the class AB quiescent
current is 1.6 uA and the unity-gain frequency ranges from 10.8 MHz dark to 20 MHz, a ratio of 0.54.

Attempts, all run at ss_cold:

- the booster rework above: -37.9 dB
- a replica servo that held the quiescent current at 5 uA: -43.7 dB, with 1.3 mA of supply at
  ss_cold, 104 ns settling there and 54.1 degrees at ff_cold
- 10 kOhm degeneration of the nfet mirror: -37.1 dB

A driver whose quiescent current does not follow the supply, as the plan intended, is still needed.

Open: offset at ff_cold
-----------------------

The offset sigma is 104 nA at ff_cold (30 samples, ``signoff sim`` outside CI, since sign-off judges
mismatch at tt) against 65 to 84 nA at the other corners. The nfet mirror (16 um2 a device) is taken
to carry most of it (see Offset budget), and its gm at 6.5 uA is 57 uS at ff_cold.

Attempts:

- nfet mirror W 6 L 6: lower offset, but 49.8 degrees at ff_cold
- 10 kOhm degeneration of the nfet mirror: 91.7 nA at ff_cold, but settling at ss_cold reached 79.4 ns
  and the unity-gain ratio fell to 0.43
- 5 kOhm degeneration: 96.5 nA at ff_cold, settling 81.6 ns at ss_hot
- quiescent current held at 5 uA by a replica servo: 102 nA at ff_cold

Each was run with ``signoff sim`` on a copy of the project; none is in the circuit.

Resistor implant lost on a second GDS write
-------------------------------------------

The booster passed LVS as a cell of its own, but inside coa its ten poly resistors were extracted as
res_generic_po. The resistor cell in coa's GDS had no RPM layer (86/20), while the same cell in the
booster's GDS had it.

Cause: the script wrote the GDS of each block and then of coa in one Magic session. Magic writes the
grown RPM layer of a cell only in the first GDS of the session that contains the cell.

Fix: the script writes coa's GDS only, once a session. The blocks are checked on their own as the
cells of that file.

Loop margin lost to long wires
------------------------------

The first extraction of coa gave 41.3 degrees at ff_cold for loop_pm (``signoff run
signoff/coa.toml``), against 58.1 on the schematic (``signoff sim signoff/coa.toml loop --corner
ff_cold --schematic``).

Cause: every port line of coa ran across the whole core to a pin column at its right edge, so
bst_out carried 110 fF of wiring and m1_gate 79 fF, and the two are one node above coa. The lines of
dpfb and dnfb ran to the auxiliary amplifiers at the far side, and dnfb had 34 fF to dnout alone.

Fix: the top cell labels each port on its line where the line already runs, the auxiliary
amplifiers sit beside their mirrors, the booster beside M1, the devices of the signal path at the
top of their columns next to the band, and the tracks are 1.2 um apart. The same circuit then had
57.6 degrees at ff_cold, extracted.

Loop margin lost to the booster output wiring
---------------------------------------------

The first extraction of the core with the replica-held driver (branch core at 6e946ba) gave 49.0
degrees at ff_cold for loop_pm, against 58.7 on the schematic (``signoff sim signoff/coa.toml loop
--corner ff_cold``, with and without ``--schematic``).

Cause: the booster output (bst_out, one node with m1_gate above coa) carried 82 fF of wiring. Its
devices lay in four columns far below the band, and each of its ports ran up to coa's band. On the
schematic, 80 fF on that node alone takes the margin at ff_cold from 58.7 to 47.5 degrees, about
0.14 degrees a femtofarad. The feedback mirror drains (dnfb, dpfb) cost about 0.05 degrees a
femtofarad, and node A raises the margin, because it lowers the crossing.

Fix: a port on a single track is labelled on it, the booster's output devices sit in adjacent
columns raised next to its band, its sources and sinks are multi-finger devices, and its output track
and line are kept apart from its input and its other output, and the tracks and lines are narrowed
to 0.34 and 0.3 um. bst_out then carries 29.8 fF, and loop_pm is 55.14 degrees at ff_cold on branch
core at c2d3915, against 57.14 on the schematic.

Tried and dropped, each at ff_cold on the extracted core:

- tracks and lines 1.6 um apart instead of 1.2: 54.5 degrees, and 17% more area
- the feedback mirror drains kept apart from in_force and from each other in their channels: 54.6
- node A's cascode moved beside M1, which took node A from 102 to 75 fF: the crossing rose and the
  margin fell from 55.3 to 54.4; kept, since wiring on node A is not a compensation element

Via off the grid
----------------

With the local reference at 432 um2 a device, a reference unit has fingers 4.5 um wide, and the
script put the via on its drain bar at a quarter of the width, 2.5 nm off Magic's grid. The pad then
lost half a grid step of metal, and both decks reported the via's enclosure (m2.5, via.5a).

Fix: every via pad is centred on the grid before its edges are drawn.

Loop margin at ff_cold on the extracted core
--------------------------------------------

With branch core at c82292e, loop_pm was 53.73 degrees at ff_cold on the extracted core, against
55.40 on the schematic (``signoff run signoff/coa.toml``; ``signoff sim signoff/coa.toml loop
--corner ff_cold --schematic``). On c2d3915, with 57.14 on the schematic, the same layout had given
55.14.

Cause: the drains of the single-finger nfet mirror segments and of the cascodes on dnfb, dnout,
dpfb and dpout lay on the outer diffusion strips, so the extracted junctions were larger than
needed on the nodes that set the non-dominant poles.

Fix: each multi-finger device on bst_out, the mirror drains, gp and sn has that node on its inner
strips, and the nfet mirror segments have two fingers. loop_pm was then 55.02 degrees at ff_cold
on c82292e, and is 57.52 on 5611c1c (58.01 on the schematic), whose compensation capacitor is
12 um a side.
