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
moves with corner and supply (see ``doc/design_review.rst``).

Bus pole inside the main loop
-----------------------------

With the followers, the main loop reached 28 degrees at 31 MHz. The booster raises the input
conductance only to about 0.8 mS, so the 2 pF bus puts a pole near 60 MHz.

Fix: a 8 kOhm poly resistor (res_high_po, 0.69 um wide, 16 um long) in series with the compensation
capacitor puts a zero near the bus pole; the loop now has 61 to 64 degrees at 24 to 28 MHz, and the
booster loop 52 to 57 degrees.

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
