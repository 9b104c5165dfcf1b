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

THD at ss_cold
--------------

THD was -37.9 dB at ss_cold against -53.8 to -56.2 dB at the other corners. The error was second
harmonic, the output leading or lagging by about 0.14 uA near 4.5 uA: a loop delay that changed with
the current. The class AB driver was two followers with a fixed gap, so I_Q followed the supply (1.6
uA at ss_cold, 6.5 uA at ff_cold) and the unity-gain frequency ranged from 10.8 MHz dark to 20 MHz.

Attempts before the fix, all at ss_cold: a booster rework, -37.9 dB; a replica servo that moved a
follower's current, -43.7 dB with 1.3 mA of supply; 10 kOhm degeneration of the nfet mirror,
-37.1 dB.

Fix: the gap is an I R drop across a bypassed 75 kOhm poly resistor, its current set by an integrator
on a replica of the driver and mirrors (see Current amplifier core). I_Q is 4.97 to 5.08 uA at every
corner and crossing, and THD is -53.7 dB at ss_cold (thd bench, schematic).

Offset at ff_cold
-----------------

The offset sigma was 104 nA at ff_cold (30 samples) with I_Q at 6.5 uA there. Attempts before the
fix: nfet mirror W 6, L 6 (49.8 degrees at ff_cold); 10 and 5 kOhm degeneration of the nfet mirror
(91.7 and 96.5 nA, settling 79.4 and 81.6 ns); I_Q held at 5 uA by moving a follower's current (102
nA).

Fix: I_Q held at 5 uA by the gap servo, and the local reference at 2.25 times its area. The match
bench gives 62 to 75 nA at the four corners (30 samples). The 100-sample run with the mismatch groups
(Offset budget) puts the sigma at ff_cold near 88 nA, so the margin is about 12%.

Gap current of the replica
--------------------------

The first replica matched the main driver's gap current to within a factor of 1.7 only, and I_Q
came out at 3.7 uA. Cause: the main gap pfet was one device of W 3 and the replica's one of W 1, and
the kit's threshold depends on the width. Fix: three units of W 2 in the main driver and one in the
replica. The same cause made the booster's main pair unbalanced by 5 uA against its quarter replica
(tail W 16 against W 4), which left the bus 20 mV below VBUS; every booster device is now four units
of its replica's.

Filtered references late after start-up
---------------------------------------

With the filters of 1.5 us in place, the start-up bench failed at tt: the bus read 0.571 V against
0.595 V in the last dark period, 1.1 us after the ramp.

Cause: the first bypass switches opened about 0.4 us after the 1 us supply ramp. The divider
(about 40 kOhm seen from each tap) was still charging the 6 pF of both filters, and the rest of the
error then decayed with the filters' own 1.5 us.

Fix: the bypass capacitor is charged by a weaker pfet (W 2, L 8 in place of W 8, L 8), so the switches
open about 1.6 us after the ramp. Start-up then takes 1.635 us at tt, 1.735 us at ss_cold, 1.835 us at
ss_hot and 1.435 us at ff_cold (startup bench, schematic).

Bus clamp margin at the passive crossings
-----------------------------------------

With a 200 mV margin (86 um of res_high_po_0p35) the clamp leaked 4.1 to 6.0 nA at the four corners
but 19.2 nA at ff 85 C 1.71 V with the passives low, and 27.6 nA at ss 85 C 1.71 V with the passives
low (clamp bench on the crossings configuration).

Cause: the margin is 2.5 uA through a poly resistor, so it shrinks by 14% with the resistor corner,
while the leak grows by one decade for every 90 mV lost at 85 C.

Fix: the margin is 250 mV (107 um). The leak is then 0.11 to 1.13 nA at the four corners.

Overload after a 40 uA pixel
----------------------------

The overload row is met at tt, ss_hot and ff_cold and misses at ss_cold. The error of the pixel that follows a
40 uA pixel, in percent of full scale, and the depth to which the bus falls below its dark level while
the 40 uA pixels are read (overload bench, schematic, ``signoff sim signoff/coolcolumn.toml overload``
at each corner), with three states of the core:

========= ================== ======================= ======================== ================
Corner    before the node A  node A clamp at its     node A clamp at its      bus depth (mV),
          clamp              26 uA level (21ffb8a)   24 uA level (b3c31e0)    b3c31e0
========= ================== ======================= ======================== ================
tt        31.3               0.036                   0.034                    31
ss_hot    107                0.1007                  0.083                    37
ss_cold   114                0.071                   0.106                    29
ff_cold   0.498              0.049                   0.048                    30
========= ================== ======================= ======================== ================

Before the core had its node A clamp, the pfet mirror delivered the whole 40 uA and the step back to
dark, twice full scale, rang for longer than a track window. With the node A clamp the core itself
supplies the excess through M1, the bus falls only 29 to 37 mV, and the bus clamp, which needs 300 to
400 mV, never turns on. It stays a backstop for a pixel beyond what M1 can carry. With the 26 uA level
at ss_hot, the dark pixel after the overload missed because node A was still 3.4 mV from its value in
the reference run when that pixel was held. While a 40 uA pixel is read at ss_hot, OUT swings between
the levels of about 10 and 32 uA with a period near 30 ns, and vrefl follows by up to 50 mV (26 uA
level, from a copy of the bench with more nodes saved). That pixel is not judged.

A clamp with a fixed gate cannot take the excess at a smaller depth while it leaks under 20 nA at a
regulated bus, because it needs about seven subthreshold slopes from 20 nA to 18 uA.

Attempts:

- the bus clamp with a 250 mV margin and the core before its node A clamp: 114% at ss_cold
- a 200 mV margin: it leaked 27.6 nA at a crossing (entry above), and the bus never reached it either
- the same bus clamp with the core's node A clamp at its 26 uA level: 0.1007% at ss_hot, met at the
  other corners; at its 24 uA level: 0.106% at ss_cold, met at the other corners
- with the core extracted and the 15 uA input stage: 0.082, 0.065, 0.107 and 0.034% at tt, ss_hot,
  ss_cold and ff_cold (``signoff run signoff/coolcolumn.toml --only spec``); the bus falls 25 to
  32 mV
- the same, with the clamp level's sink (xclk) 10% wider, which raises the node A clamp's level: 0.118%
  at ss_hot and 0.120% at ss_cold (scratch copy of the extracted netlist), so the level stays

On the core with the bleed and the compensation capacitor at 11 um (schematic, commit 2e286b5), the
row held at every corner but ss_cold (0.099%). While the 40 uA pixel is read, the node A clamp and
node A oscillate with a period of about 16 ns at ss_cold and ss_hot_rhigh_clow: the clamp loop's gain
of about 100 sits above node A's own pole near 60 MHz, and the next pixel then reads 0.3 mV low. A
100 fF capacitor on the comparator's output (cmx) made it 0.286%. With the pref capacitor and the
final layout the row reads 0.137% at ss_cold (CI run of commit b011ca6); a clamp loop of lower gain
and a faster pole is the next step.

Broken at the clamp pfet's gate with the column at 40 uA (ss_cold, commit f63b61a), the clamp loop
has 43 dB of gain and crosses near 200 MHz with about -60 degrees. A clamp that is stable without
a dominant pole would be too soft, since node A at 20 uA sits only 26 mV above the clamp level,
where the clamp must leak under 20 nA; a dominant pole on the comparator's output must first slew
it from VDD, so the clamp turns on late. The clamp therefore stays a limit cycle (node A 0.61 to
1.14 V, period about 16 ns at ss_cold), and the swing disturbs the gap and ctl. Fix: a faster
comparator, whose every swing is shorter: its tail at 20 uA (xcmt W 32, L 4) and its pair at L 0.5.
The row then reads 0.023, 0.061, 0.078, 0.050 and 0.020% at tt, ss_hot_rhigh_clow,
ss_hot_rlow_chigh, ss_cold and ff_cold (overload bench, schematic, commit 35d3d91), against 0.115,
0.116 and 0.133% at the two ss_hot corners and ss_cold before. The tail costs 17.5 uA of supply
current. Source resistors, capacitors from the comparator's output to node A, a smaller clamp
pfet, a larger gap-integrator capacitor and a faster comparator mirror were tried first (Current
amplifier core).
With the core drawn at those sizes and extracted, the row reads 0.039, 0.068, 0.057, 0.070 and
0.038% at the five corners (overload bench, commit 6817a4b).

Follower sinks coupled to vbnk
------------------------------

The extracted core coupled gp to vbnk by 4.25 fF and sn to vbnk by 2.81 fF, against 2 fF (finding
23 of the design review: a slow bias gate reaches OUT at 1 to 2 nA a femtofarad).

Cause: in the follower sinks' column the gp and sn metal-3 tracks ran beside the long gates of the
sink units stacked above their own (about 0.58 fF a unit in Magic's extraction, with the gate 2 um
away), and each gp unit's metal-2 bar crossed three gate fingers (about 0.19 fF a finger).

Fix: in that column vbnk lies nearest the gates, then vss, then the signal tracks, with an empty
slot before sn; the gp sinks are units of two 16 um fingers, their bar over a metal-1 strip on vss.
gp/vbnk is then 1.86 fF and sn/vbnk 1.44 fF (``scripts/wiring.py`` on commit 7aac1c9).

Gap bypass apart at the foot of the row
---------------------------------------

Placing the gap capacitors under the shorter columns cut the area to 95,222 to 95,823 um2, but sn
rose by 8 to 10 fF and gn by 5 fF, because each plate stood alone with its own joining lines. The
plates now stand in one block of two by four squares, joined plate to plate, and only the top row
reaches the tracks. Metal-3 bridges across the 0.8 um gap between neighbouring plates broke the
kit's capm.11 rule (1.34 um from a MIM capacitor), so the bottom plates are joined by a strip at the
far edge; a 0.26 um via2 pad left a bottom plate open in LVS and is 0.34 by 0.4 um now.

Test sequence shifted by a coarser time step
--------------------------------------------

To cut CI's CPU time the readout, start-up, test-sequence and supply decks were run with
``trtol=14`` (the default is 7). The readout's held values moved by at most 0.026 mV against a run
at ``reltol=3e-5``, and readout took 28% less CPU time, but the test-sequence bench at ss_cold then
failed: the DAC's codes came one pixel period late, and the first period held the 20 uA pixel that
test mode must keep off (testmode bench, commit 4a07ad4, core extracted). With the default
``trtol`` the same deck reads a least step of 0.973 LSB. Moving the test input's edge off the clock
edge did not change it. The coarser step control changes how the run resolves the sequencer's
start, and the cause was not traced further. Fix: every deck with the sequencer on transistors keeps the default
``trtol``.

Open: supply disturbance
------------------------

A 30 mV, 10 ns pulse on the supply source (1 ohm, 1 ns edges), 40 ns into track at 20 uA, moves the
held value against vrefl by more than 0.3 mV at every corner (disturb bench, schematic,
``signoff sim signoff/coolcolumn.toml disturb`` at each corner). During that track window vbus and
the VREFL target move by at most the amounts in the last column, so the filters do their part. What
remains on vbus is coupled through the gate-drain capacitance of the input pairs that compare with it
(about 25 fF against 2 pF), not through the filter resistor.

========= ==================== ==================== ==================== ====================
Corner    before the core's    replica-held driver  latest core          vbus or VREFL target
          replica-held driver  (21ffb8a)            (b3c31e0)            (mV), b3c31e0
========= ==================== ==================== ==================== ====================
tt        1.51                 0.46                 1.00                 0.31
ss_hot    4.80                 1.58                 not run              0.27 (21ffb8a)
ss_cold   3.62                 2.54                 3.07                 0.29
ff_cold   1.58                 1.62                 1.37                 0.35
========= ==================== ==================== ==================== ====================

Cause: the pfet mirror's gate (gp) is driven from node A by an nfet follower and holds still against
vss, while the mirror's sources move with vdd. The pulse changes the current of both pfet mirror
devices by about 1.5 uA. At ss_hot OUT moves by up to 39 mV and is still 1.7 mV off when track ends,
30 ns after the pulse. vrefl carries the same current error through the load and adds about 0.2 mV.

Attempts:

- filters of at least 1 us on vbus and the VREFL target, with the core before its replica-held driver:
  1.51 mV at tt
- the same filters with the core's replica-held driver: 0.46 mV at tt, 2.54 mV at ss_cold
- the same filters with the core of b3c31e0: 1.00 mV at tt, 3.07 mV at ss_cold
- with the core extracted and the 15 uA input stage: 2.90, 3.21 and 4.16 mV at tt, ss_hot and
  ss_cold; the compensation capacitor split into two halves, one to vss and one to vdd, so that
  node A, and with it both gate drives, follows half of the pulse (a scratch copy of the extracted
  netlist): 2.38 mV at tt, so the mirror gates held against vss are not the whole path
- with the node A clamp and booster of commit 35d3d91 (schematic): 0.023, 1.43, 0.074, 2.31 and
  2.22 mV at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and ff_cold; the figure moves a lot
  between commits because the hold samples OUT while it still rings
- the compensation capacitor's bottom plate on vdd: 1.28 mV at ss_cold, worse at ff_cold and
  ss_hot_rhigh_clow, not kept

The path at ss_cold, from scratch decks that save more nodes: the pulse enters through the
feedback pfet mirror's source-gate voltage, its extra current lifts the bus by 9 mV, and OUT then
rings until the end of track. Feeding both pfet mirror sources from a separate quiet supply (a
diagnostic only) brings 2.21 mV down to 0.55 mV; feeding only the output device from it leaves
2.18 mV. A local filtered supply for the mirror would need tens of pF, or a resistor drop that the
gp follower sinks cannot afford at ss_cold.

Booster loop with a gain of 16
------------------------------

Raising the booster's gain to about 16 (56 kOhm loads beside pfet sources of W 19.2, L 4) left the
booster loop 40 degrees at ss_cold. Cause: the booster's output pole, 56 kOhm on about 50 fF, fell
near the loop's 65 MHz crossing. Fix: 40 kOhm loads (a gain of about 12), pfet sources of W 1, L 1,
and M1 at W 4, which halves its gate. The booster loop has 55.7 to 67.8 degrees at the four corners
(aux bench); at ss_cold the budget's 60 degrees is not reached.

Loop post at 10 GHz
-------------------

The loop bench's post stopped at tt, 20 uA: the phase moved 92 degrees between two points near 6 GHz,
where the loop gain is -130 dB. That is a numerical notch, not a property of the circuit. Fix: the
loop bench sweeps 1 Hz to 1 GHz, 30 times the highest crossing.

Booster integrator offset
-------------------------

The booster replica's integrator held its bus 20 mV above VBUS at ss_cold, and 9 to 33 mV below it
with lvt loads. Cause: its native pair's drains sat at different voltages (0.52 and 0.67 V) and the
native devices' drain conductance turned that into an input offset. Fix: pfet loads of W 4, L 2,
which put the diode's drain near the output's; the replica bus is within 8 mV of VBUS at tt, ss_cold, ff_cold and ff 85 C 1.71 V.

Slow start of the enlarged local reference
------------------------------------------

With the local reference at four times its area, the start-up bench read the bus at 1.65 V at its
end (tt). Cause: the pfet reference line carried about 40 pF of gate, and 10 uA slews it in about 4
us. Until it was down, the node A source was off, the node A clamp pulled node A up, the pfet mirror
drove the bus high and the booster turned M1 off. Fix: a start-up circuit discharges that line while
its sensor copy is off (a pfet pull-down with a threshold near 1 V was too weak), and the reference
is 2.25 times its first area, not four. Start-up then takes 1.735 to 1.935 us at the four corners.

Pfet reference near triode
--------------------------

A pfet reference of W 64, L 16 (half the gate of W 128, L 16, with the same offset by hand) gave a
nominal offset of 233 nA at ff_cold. Cause: at twice the overdrive, the node A source needs more
V_SD than its cascode leaves it (0.22 V), so it and the pfet diode, whose V_SD differed by 30 mV,
carried 1.8% apart. Fix: W 96, L 12, at the first column's density.

Node A clamp too close to full scale
------------------------------------

With the clamp level at node A's 26 uA level by design, the pfet mirror stopped at 21.1 uA at
ss_cold, and one of 30 mismatch samples at ss_cold clamped the output at 20 uA by 321 nA (match
bench, the transfer no longer a line). Cause: the level's replica chain lands lower than designed
at the slow corner, and a sample's mismatch moves it by about 1 uA. Fix: the level's sink at 10 uA in
place of 9, so the mirror stops at 23.5 to 25.6 uA at the four corners; the 30 samples at ss_cold
then pass.

The 10 pF bypass from pref to vdd (Slow tail after each step) holds the node A source's gate to
the supply, and cut the held shift at tt from 2.24 to 0.685 mV with the core extracted; the slow hot
corners read 0.026 mV, ss_cold 2.33 and ff_cold 1.81 mV (CI run of commit b011ca6). An extra 10 pF on
nref, or on vbp, vbpc and vbpk, did not help at tt (0.340 and 0.386 mV against 0.347 mV on the
schematic).

Booster margin at cold high supply
----------------------------------

With the core extracted the booster loop kept 42.2 degrees at ss_cold_high (ss, 1.89 V, 0 C,
passives high) and 43.6 at ff_passives_high, against the specification's 45 (crossings, commit
ad9d945).

Cause: the 40 kOhm output loads put the booster's output pole below the loop's crossing, and the
gain rises with the supply and the load resistors, so the wiring on its output (18.1 fF, about 0.25
degrees a femtofarad) took the rest.

Fix: output loads of 27 kOhm (two of L 28) and replica loads of 108 kOhm (four of L 56); the loads
on the other drain stay at 40 kOhm, since at 27 kOhm their pfet sources left saturation by up to
44 mV. On the schematic the loop then has 67.5 and 68.4 degrees at the two crossings and 69.3 at
ss_cold, against 54.7, 58.5 and 61.8 before (aux bench, commit 35d3d91). The main loop loses about
2.5 degrees at the fast hot crossings.

Open: unity-gain frequency at ss_hot
------------------------------------

The plan budgets the main loop's unity-gain frequency at 22 MHz or more at every corner; at ss_hot it
is 20.8 to 23.0 MHz (loop bench). This is a budget of the plan, not a row of the specification.

Attempts, each run with the loop and settle benches at ss_hot and ff_cold:

- compensation 11.5 x 11.5 um with a 20 kOhm zero resistor: 22.6 MHz at ss_hot, but 55.5 degrees at
  ff_cold
- 12 x 12 um with 20 kOhm: 22.3 MHz and 57.9 degrees at ff_cold, but settling rose to 73.3 ns at
  ss_hot and 69.8 ns at ss_cold, against 64.5 and 64.2 ns with 17 kOhm
- 12 x 12 um with 17 kOhm, kept: 20.8 MHz, 58.1 degrees at ff_cold

Settling feeds the readout row, which missed at ss_cold in the first column, so the faster settling
was kept.

Larger input pair in aux_n
--------------------------

aux_n's tail cascode is 24 mV out of saturation at ff 85 C 1.71 V, dark (Headroom). A pair of W 16
or W 32 in place of W 8 lifts the tail node, but took aux_n's margin at ff_cold from 51.2 to 42.5
and 30.9 degrees. The pair stays at W 8, and the entry stays in Headroom.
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

Settling with the core extracted
--------------------------------

With coa's layout in the column, the settling row misses: 80.2 ns at tt and 97.1 ns at ss_hot
(``signoff sim signoff/coolcolumn.toml settle`` at each corner, core extracted), against 57.9 ns at
tt on the schematic (the same run with ``--schematic``). The step to dark is the slow edge. OUT
undershoots by about 74 mV (5 uA), rings once and leaves the 0.3 mV band only near 80 ns at tt.

Cause: the channel-routed core carries 5.9 pF of wiring (coa.wiring_fF). With every wiring capacitor
taken out of the extracted netlist, the same bench settles in 51.1 ns at tt. No single net carries
the loss. Taking out the wiring of one group of nets at a time (the gate drives gn and sn, gp, node A,
the replica and its integrator, the mirror drains and the cascode gates, the bias lines, the bus
nodes) leaves 73.4 to 80.2 ns, and only the bus nodes together bring it to 60.0 ns. The extracted
loop crosses unity at 21.9 MHz at tt and 17.9 MHz at ss_hot, against 25.4 and 20.8 MHz on the
schematic (Layout of the amplifier core).

Attempts, each on an edited copy of the extracted netlist through a scratch configuration of
``signoff sim``, none in the circuit:

- the compensation capacitor from 9 to 14 um a side with the zero resistor from 22 to 44 um
  (21 pairs): at ss_hot the best pair (9 um, 26 um) settles in 79.1 ns, but every pair under 12 um
  leaves loop_pm at ff_cold at 42.2 to 48.2 degrees against 55, and every pair at 12 um or more
  settles in 93.9 to 109.6 ns at ss_hot
- the integrator capacitor of the class AB servo at 30 um a side and the replica's capacitor at 20
  or 30 um, since the replica nodes drift by 2 to 5 mV after the step: 79.7 to 80.2 ns at tt, no
  change
- the follower sinks 1.5 and 2 times wider: loop_pm at ff_cold 59.6 and 60.6 degrees, but 96.1 and
  95.3 ns at ss_hot, and 371 and 396 uA of supply at tt

Cause, found after those attempts: the step to dark is slew-limited at node A. When the pixel turns
off, the bus rises (36 mV at tt), M1 turns off, and only the node A source, then 10 uA, lifts node A
and the compensation capacitor by about 280 mV. During that time the loop is open, the bus error
builds up, and node A overshoots by about 80 mV once the loop closes again. OUT then undershoots by
70 mV (23% of the step) on the schematic and on the extracted core alike, and the ringing that
follows has to decay by a factor of about 230. The schematic just decays fast enough. The extracted
wiring leaves the loop's gain margin at 8.6 dB (10.2 dB without wiring), so the same ringing decays
more slowly and the last exit from the band moves out by one ring period, about 20 ns. The step to
bright has no such limit, because M1 can sink far more than its quiescent current.

Fix: the local reference, the bus sink and the node A source carry 15 uA instead of 10, every device
of that chain 1.5 times as wide at the same length, and M1 is 6 um wide instead of 4, so that it runs
at the density of its replica in the booster. The undershoot falls to about 20 mV, and the settle
bench on the extracted core gives 68.9, 75.5, 72.8 and 62.9 ns at tt, ss_hot, ss_cold and ff_cold
(``signoff sim signoff/coolcolumn.toml settle`` at each corner). loop_pm rises to 67.0 degrees at
ff_cold, the main loop's crossing falls to 16.6 to 22.3 MHz, and the supply current at tt rises by
about 13 uA to 358.7 uA (supply bench). With the compensation capacitor at 10, 10.5, 11, 13 or 14 um a side instead of 12,
settling at ss_hot was 88.0 to 102.7 ns (scratch copies of the extracted netlist), so 12 um stays.

Readout at tt
-------------

With the step to dark no longer slew-limited (previous entry), the readout row still misses at tt:
0.111% against 0.1% (``signoff sim signoff/coolcolumn.toml readout --corner tt``, core extracted).
The other corners meet it: 0.065, 0.029 and 0.070% at ss_hot, ss_cold and ff_cold (``signoff run
signoff/coolcolumn.toml --only spec`` on commit 80df0dc).

Each held value equals OUT at the fall of track to within 5 uV, and vrefl, vbus and the bus move by
less than 0.15 mV between the sequence and the reference (a copy of the bench that saves them). The
error is the loop's own tail. The reference run itself is 0.16 to 0.25 mV away from its final value
80 ns into its first period, in the direction of the step. A bright pixel after a dark one reads
0.19 mV high in the second period and 0.34 mV high in the seventh, after two more steps, so a part
of the tail outlasts a period. The class AB servo's integrator node (ctl) moves by about 2.8 mV with
each bright pixel, and the output devices' quiescent current with it.

Attempts:

- the node A source at 15 uA (previous entry): 0.121% to 0.111% at tt, and 0.112% to 0.083% at
  ss_hot
- the compensation capacitor at 10 to 14 um a side: settling at ss_hot got worse at every size
  (previous entry), so readout was not run
- the class AB servo's integrator capacitor at 30 um a side instead of 20, so that ctl moves less
  with each pixel (a scratch copy of the extracted netlist): 0.112% at tt, no change

- the class AB stage's quiescent current at 7.5 uA instead of 5 (the replica's reference copy xin and
  its cascode 1.5 times as wide, added to a scratch copy of the extracted netlist, not drawn), so
  that the nfet output device still carries about 0.8 uA at 20 uA: readout 0.072% at tt, but
  settling 76.9 ns at tt (68.9 before), THD -56.3 dB at tt (-62.5), loop margin 63.1 degrees at tt
  and 60.0 at ff_cold, aux margin 49.9 degrees at tt, and model agreement 21.5% at ff_cold
  (``signoff sim`` of readout, settle, thd, loop, aux and model on that copy, one corner each); not
  taken, since settling at ss_hot, 75.5 ns before, would leave little or no margin

The tail does not come from the servo. It comes with the nfet output device near cut-off at 20 uA:
a copy of the model bench's step deck that saves the core's inner nodes (ff_cold, 20 uA step) shows
node A and the mirror gates within 2 mV of their final values 50 ns after the step, while the nfet
feedback stack's drain (dnfb) still rises by 4 mV and auxn_out falls by 3 mV up to 290 ns, and the
core's output current moves by up to 0.1% of the step over that time. The fourth attempt above,
which keeps that device on, meets the row at tt, the only corner it was run at.

The bench's own settled reads were part of the miss. Each pixel of the reference run was selected
for two periods only, so its read came 200 ns after a step and carried the same tail: the dark
reference read 0.16 mV above the dark level of the operating point, and a bright one 0.2 mV below
the level that the same current reaches after 400 ns. The readout bench now reads every pixel of
the sequence in one record and takes each row's settled read after 400 ns at its own current (the
dark one from the operating point), later shortened to the row's third period (Measurements,
Readout). On the same core and layout it gives 0.063% at tt against the
0.111% of the old reference (``signoff sim signoff/coolcolumn.toml readout --corner tt``, strip
layout without the bleed, commit 4695d0c), and the judged sequence is unchanged. The bleed on the
nfet cascodes (Current amplifier core) then removes the cause of the tail itself.


aux_n margin with the core extracted
------------------------------------

The first run of the column with coa extracted gave 36.0 to 39.3 degrees for aux_n at 20 uA
(aux bench in ``.ci/run``), against 51.2 to 53.4 on the schematic. The other loops lost 1 to 2
degrees.

Cause: at 20 uA the nfet output device carries almost nothing, so aux_n's inner pole at its output
cascode is low, and the extracted wiring on auxn_out (56 fF), casn_gate and dnout moved its
non-dominant pole in towards the crossing.

Fix: aux_n's compensation capacitor is 18 um a side instead of 10, drawn so in the layout. The aux
bench on the extracted core then gives 54.6, 56.9, 50.9 and 53.5 degrees worst at tt, ss_hot,
ss_cold and ff_cold (``signoff sim signoff/coolcolumn.toml aux`` at each corner), and settling at tt
is unchanged (80.4 ns). A 14 um capacitor gave 46.0 degrees at ff_cold.

Open: model agreement at five corners
-------------------------------------

The model bench of the revised model (``signoff sim signoff/coolcolumn.toml model --corner C``, with
and without ``--schematic``, commit 3528dcf, strip layout) met the 10% agreement at tt and ss_cold
extracted and at ss_hot_rhigh_clow on the schematic, and missed elsewhere: 33.9% at
ss_hot_rhigh_clow, 10.6% at ss_hot_rlow_chigh and 11.2% at ff_cold extracted, and 20.8, 22.0, 10.4
and 54.4% at tt, ss_hot_rlow_chigh, ss_cold and ff_cold on the schematic.

Cause: the transistors' edges carry slow tails of 0.1 to 0.2% of the step for 30 to 100 ns, which
set their 0.1% settling time. The 10 uA steps show the same tails in proportion to their size, so
they are linear in the signal, but the step computed from the measured loop gain carries slow parts
of another size, and at ff_cold on the schematic of the other sign. A model that followed the loop
gain exactly would not agree either. The slow mode is read as one on the output copy, outside the
main loop, which the loop runs cannot see; that reading has not been checked by a run.

Attempts, each against the same transistor steps (Model):

- the integrator's output as the loop state and the parameters smooth in the output current
  (quadratic in their logarithm through 0, 10 and 20 uA), slew limits from the 10 uA steps: 22 to 37%
  at the three worst corners extracted
- the loop's bandwidth, resonance and quality fitted to the step computed from the measured closed
  loop: ss_hot_rlow_chigh extracted 22.4 to 10.6%, ff_cold extracted 19.4 to 11.2%, ss_cold on the
  schematic 25.5 to 10.4%
- run outside the bench on those records: no slew limit, integrator wind-up at the slew limit, the
  loop bandwidth fitted with the pair, no load lag in the fit, an error-weighted fit, and a slow
  output tail fitted on the 10 uA steps; none moved the worst corner

The slow mode of the output copy was then tried, fitted on the half-scale steps (commit b011ca6),
and gave 24.4, 20.1, 15.4, 9.4 and 10.9% at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and
ff_cold extracted, in the CI run of that commit.

On the core with the pref bypass the rising edges follow the closed step of the measured loop gain
within 5%, but the three-parameter least-squares fit to that step missed its 0.1% settling by up
to 13 ns (tt, 60.0 against 47.0 ns), and the slow part fitted on the half-scale steps described no
tail of the judged edges. The falling edges carry a large-signal slowing and an overshoot of 7 to
18% that the loop gain at 0 uA does not predict. Fix (commit 31e9883): the loop's parameters are
held to the closed step's 0.1% settling on a grid about the fit; the integrator takes no more than
the input device's standing current on a fall, read from the operating point, with the excess on
the bus; the device's lag as it starves is fitted on the four half-scale steps; the slow part is
removed. Agreement, extracted: 5.0, 4.1, 18.4, 9.4 and 3.6% (model bench, commit 31e9883). Still
open: the falling edge at ss_hot_rlow_chigh, a tail of 0.1 to 0.14% up to 80 ns that the 20 to
10 uA step shows and the 10 to 20 uA step shows at less than half, and the schematic (14.4% at tt,
34.5% at ss_hot_rlow_chigh). A fixed 12 uA cut-off would have met every corner, but the device
carries 14.5 uA, so it was not used.

On the core with the faster clamp comparator and the booster's 27 kOhm loads (commit 545279e) the
model bench's transistor steps, 300 ns an edge, measured settling against a final value that OUT had
not reached (it still moves by 0.015% of the step after 300 ns at ss_hot_rhigh_clow, 72.1 against
67.5 ns). Fix (commit 605509c): 600 ns an edge, as in the settle bench, with a flat final window
required of both edges of the model and the transistors. The row then reads 12.4, 3.4, 42.9, 4.3
and 9.0% at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and ff_cold extracted, and 14.4 and
30.4% at tt and ss_hot_rlow_chigh on the schematic. The misses come from tails of 0.05 to 0.1% that
the loop runs at 0, 10 and 20 uA do not predict for full-scale steps: at ss_hot_rlow_chigh the
loop's small-signal step at 20 uA carries a slow 0.1% overshoot that the column's rise does not,
and at tt the loop parameters that follow the current leave a 62 MHz ring on the model's rise. The
planted hold-capacitor fault is caught at tt (115.2 ns) and not at ff_cold (85.4 ns, with the
faulted transistors at 111 ns), since the model's load lag does not follow the faulted output.

On the core with the booster's loads drawn in units and the 12.5 um, 16 um network (commit
7e78d9a) the row reads 8.1, 40.9, 4.5, 17.3 and 5.7% at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh,
ss_cold and ff_cold extracted, against 16.6, 8.4, 6.3, 33.4 and 0.7% on commit 25acbae. Both
misses are edges that overshoot: the rise at ss_hot_rhigh_clow peaks at +0.127% of the step 50 ns
after the edge and leaves the band at 59.1 ns, where the model settles in 34.9 ns; the fall at
ss_cold stays 0.08 to 0.10% beyond its final value from 45 to 100 ns and leaves the band at 61.5
ns, where the model takes 50.8 ns (model bench records, 600 ns an edge). The model was not changed
on this core.

On the same core the model took a slow part, a mid part and the output copy's lag, and its chain is
fitted to the column's small-signal steps at the three currents together (Real-number model; commit
b0775c3). The row then reads 2.2, 3.5, 3.6, 16.8 and 1.7% at tt, ss_hot_rhigh_clow,
ss_hot_rlow_chigh, ss_cold and ff_cold extracted (``signoff sim signoff/coolcolumn.toml model``,
commit b0775c3).

Cause of the misses on 7e78d9a: the tail is in the loop, 0.065% of the step in the fed-back current
at 100 ns at ss_cold while the bus current is within 1 nA, and in the loop's closed step at each
current, 0.02 to 0.20% there, but the pair was fitted to a closed step cut at 300 ns whose final
value held the tail; the overshoot at 30 to 60 ns is the output copy's, 0.1 to 0.2% of the step over
the fed-back current, which the loop run did not record. The closed step of T times the copy and
the load's lag, averaged over 0, 10, 10 and 20 uA, follows the transistors' rising edges within
0.01 to 0.03% from 45 ns on at tt and ss_hot_rhigh_clow.

Left: the falling edge at ss_cold, 51.1 against 61.5 ns. The transistors' fall carries 0.08% of the
step at 100 ns against 0.06% on the rise, and bumps 0.002% over the band at 58 to 61 ns; the model's
parts are linear in the signal and its fall approaches from below.

Attempts on the model bench records of this core (working tree before b0775c3, core extracted), in
a script outside the bench with the model in Icarus unless named as a bench run, each with the worst
error at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and ff_cold:

- the slow part alone, fitted to the closed step of T to 600 ns at each current with the pair
  refitted to the rest: 25.6, 41.4, 11.8, 17.6 and 40.4%
- the slow part from T, and the copy's lag and mid part fitted to the copy's own step, each fit
  unweighted: 10.6, 16.6, 5.4, 54.5 and 32.1%
- the chain fitted to the steps of T / (1 + T) times the copy and the load's lag, each current with
  times of its own: 30.3, 34.6, 76.0, 203.8 and 28.1%, the two parts trading places between the
  currents
- the same with the times common to the three currents, the error weighed by 1 / max(abs(error),
  floor): 25.8, 4.4, 3.1, 16.9 and 1.8% with a floor of 0.1%, 2.2, 3.9, 2.7, 18.0 and 0.6% with
  0.3%, and 5.8, 4.6, 4.5, 20.4 and 1.3% with 0.03%. The bench took 0.3%, the floor that these
  figures on the judged edges of this core favoured among the three; it has not been tried on
  another core. The bench's own runs give 2.2, 3.5, 3.6, 16.8 and 1.7%
- on the model with the slow part alone, the loop's bandwidth, resonance and quality scaled by
  common factors fitted to the half-scale steps (600 ns each, ``step_misfit``): 31.8, 43.4, 12.6,
  19.3 and 40.0%; a mid part fitted to the half-scale steps instead of the copy: 20.4, 28.6, 18.2,
  18.0 and 19.4%
- on the bench's fit, the input device cut off on the whole error rather than on the part that it
  has passed: 5.3, 3.5, 4.3, 16.7 and 5.3%; the lag at ss_cold set to none, 1.4, 2 or 2.8 ns instead
  of the fitted 4 ns: 16.1, 13.2, 13.4 and 14.1% there
- the copy fitted alone with the same weights, at tt: 20.5%

On the schematic the bench's model (``signoff sim signoff/coolcolumn.toml model --schematic``,
commit b683279) reads 6.1, 16.3, 9.3, 42.4 and 1.9%, every rising edge within 4.4% and both misses
on falls: the transistors' falls overshoot by 13.5% of the step at ss_hot_rhigh_clow and 2.8% at
ss_cold at 25 ns, and at ss_cold return on a tail of 0.13% at 60 ns. A copy of the settle deck at
ss_cold with the core's nodes saved, run outside the bench on the extracted netlist, puts the
difference between the edges' tails on the gates of the class AB stage (gn 1.9 mV from its final
value 100 ns after the rise and 0.5 mV after the fall, gp 0.2 and 0.8 mV); none of the runs that
the model's parameters come from drives that stage through a full-scale fall, and the model was not
changed.

Column fit that did not settle
------------------------------

The first cut of the fit of the column's chain ended the model bench with an error at
ss_hot_rlow_chigh and ff_cold: it had not settled in 200 steps (``signoff sim
signoff/coolcolumn.toml model``, working tree before b0775c3). Cause: it stopped only when a step
lowered the sum by less than one part in ten million, and at both corners some parameters end at a
bound (slow_time at 3 us at ff_cold, copy_lag at 0.3 ns at ss_hot_rlow_chigh). A trace of the same
fit on a prototype outside the bench, with parameters at their bounds, showed each step, clipped
back at the bound, lowering the sum by 0.1% or less, a fit that crept in a zig-zag; the bench runs
themselves were not traced. Fix: it stops at one part in a million or when no parameter moves by more
than one part in a million, and a parameter at a bound that a step would cross is held out of that
step (commit b0775c3); both corners then settle, in the figures of Real-number model.

Closed-step fit on the planted fault
------------------------------------

With the hold capacitor of the planted circuit fault the load lag is about 15 ns and the step hardly
depends on the resonant pair, so the closed-step fit ran to a resonance near 3e13 rad/s and the
model bench failed on a floating-point overflow. Fix: the fit stays within a factor of 3 of its
starting point, moves by at most a factor of e a step and refuses trials that make the loop
unstable (commit 3528dcf).

Smooth parameters with the bus charge as state
----------------------------------------------

With the bus charge as the model's state, the slope of its bandwidth in the output current changed
the loop gain by 27% near full scale, and the model rose in 76.7 ns at tt against the transistors'
58.9 ns. Fix: the integrator's output is the state, so a bandwidth that follows the current changes
only the rate of integration.

Earlier: model agreement at ff_cold
-----------------------------------

The real-number model settles in 49.9 and 59.0 ns at ff_cold against the transistors' 44.9 and
60.4 ns, 11.0% apart on the rising edge against the specification's 10% (``signoff sim
signoff/coolcolumn.toml model --corner ff_cold``, core extracted, commit 0f7840e). At tt, ss_hot and
ss_cold it is within 3.1%, 9.8% and 9.7%, and model_settling is met at every corner (77.2 ns worst,
at ss_hot).

Cause: the transistors' rising edge at ff_cold approaches its final value without ringing after
40 ns, while the model's resonant pair, read from the loop gain at 20 uA (q 1.22), still rings by
0.1% of the step at 55 ns. The column's falling edge rings at the same 60 to 65 MHz, so the loop
carries the pair, but the rising edge damps it, a large-signal difference that the small-signal
loop runs do not show. Figures at ss_hot and ss_cold are within 0.3 ns of the limit for the same
reason, since a 0.1% band is crossed by the last ring or by the slow tail.

Attempts on the core with the 15 uA input stage, each against the transistors' steps of the model
bench at each corner on efa6bef (tt 58.9 and 66.0 ns, ss_hot 75.2 and 70.3, ss_cold 72.2 and 72.2,
ff_cold 44.9 and 60.4, rising then falling). The first and the last are ``signoff sim`` runs of the
bench; the others ran the model's equations in a script on the loop, transfer and step records of
those runs, outside the bench. The worst error is given at tt, ss_hot, ss_cold and ff_cold:

- the previous model (a second order from the 90 degree point of T / (1 + T), its bus charge winding
  up while the rate is clipped): 9.3, 14.3, 28.3 and 11.0%; it overshoots a step by about 20% where
  the transistors do not overshoot
- the same natural frequency and damping as a plain second order without the bus charge's zero:
  24.8, 28.4, 40.8 and 8.5%, every corner fast but ff_cold
- a second order times a doublet, both fitted by least squares to T / (1 + T) up to abs(T / (1 + T))
  of 0.5: 26.5, 26.4, 33.5 and 26.4%; the fit gives a first-order closed loop of 5 to 7 ns and
  misses the transistors' slower approach
- T as an integrator, a lead and a dead time, fitted by least squares up to the 180 degree point:
  11.5, 18.9, 4.9 and 14.6%, and 11.9 to 53.4% at the worst corner with bands ending at abs(T) of
  0.2 or 0.1
- T as an integrator and a resonant pair read at points (w_L at 1 MHz, w_0 at the 180 degree point,
  q from abs(T) there): 2.8, 8.2, 19.1 and 21.8%
- the resonant pair fitted to T from 300 kHz, the band ending at abs(T) of 0.5 or 0.2 instead of
  0.3: 30 to 39% at every corner, and 5.8, 8.5, 20.5 and 17.8%
- the resonant loop with the integrator's output, not the bus charge, as its state, so that a change
  of w_L with the current moves only the rate of integration: 2.7, 9.6, 3.3 and 19.5%
- the resonant loop with the charge winding up at a slew limit: 10.5, 11.5, 9.7 and 11.0%
- the resonant loop with the rate saturating smoothly (each slew rate times tanh of the rate over
  it) instead of clipped, on the parameters of the 0f7840e runs: 15.5, 15.7, 21.2 and 27.7% with
  the charge winding up, and 43 to 88% with the saturated rate fed back
- the resonant loop with a slow first-order tail of the size that the step run shows (0.05 to 0.2%
  of the step, 30 to 200 ns, either sign): no such tail brings the rising edge at ff_cold under
  50 ns, and at the other corners a tail that helps one edge moves the other out
- the same with larger tails (2 to 20% of the step, 6 to 20 ns): the tails that bring each corner
  within 10% differ from corner to corner (20% over 6 ns at ff_cold leaves ss_hot at 10.5% and
  ss_cold at 15.5%), and the amplitude and time constant read from the step run as the moments of
  its difference from the model's own step were unusable (negative or above 100%)
- the resonant loop fitted to T from 300 kHz up to abs(T) of 0.3, the form now in the model: 3.1,
  9.8, 9.7 and 11.0% (``signoff sim signoff/coolcolumn.toml model`` at each corner on 0f7840e)

Further attempts, on the records of ``signoff sim signoff/coolcolumn.toml model`` at each corner on
5a4e7d1 (core extracted, the same figures as above), each run in a script outside the bench with
the model in Icarus:

- the closed loop T / (1 + T) of the measured loop gain at 20 uA, ff_cold, stepped by its sine
  integral, as a check: it follows the transistors' current for a small step (19 to 20 uA, a copy
  of the step deck) within about 1% of the step from 16 ns on, 2 ns ahead, with the same pause at
  92% for 5 ns and at 99.4% for 6 ns. The 20 uA step has the same shape, so the rising edge is a
  small-signal response that the loop gain holds and the fitted pair loses.
- the pair refitted to T / (1 + T) with the weight of the step error (abs(dH / s) squared): quality
  1.5 to 1.7, 67.9% at ff_cold
- the pair refitted to that closed-loop step over 0 to 80 ns: 7.9, 13.0, 11.6 and 28.8%
- T as an integrator, a zero and two resonant pairs, fitted to T from 300 kHz up to abs(T) of 0.3
  (zero 18 to 62 MHz, pairs at 36 to 62 MHz with q 0.54 to 0.76 and at 76 to 125 MHz with q 1.3
  to 1.6), with the slew limit on the output rate, on the integrator's rate, on the inner pair's
  rate, and on the integrator's rate with the clipped charge kept: every rising edge within 3.5 to
  7.5%, but the falling edge at ss_hot 25 to 32% slow and at ss_cold 8.6 to 13%. The fall ends
  dark, where the loop has a slow closed-loop mode: a small step from 1 uA to dark at ss_hot (a
  copy of the step deck) is still 1.5% of the step away 50 ns after it, about 15 nA, and after the
  20 uA fall the transistors are 0.3% (60 nA) away, so the mode's size does not scale with the
  step as the linear model's does
- the same form fitted with the band ending at abs(T) of 0.5, 0.2 or 0.1: 23 to 227% at the worst
  corner
- the same form with its parameters taken at the target current instead of the present one: 31.1%
- the circuit with the class AB quiescent current at 7.5 uA (Open: readout at tt): 21.5% at ff_cold
  with the form now in the model

The miss stands in ``signoff/pending``.

On the earlier core
~~~~~~~~~~~~~~~~~~~

The real-number model settles in 55.0 and 79.5 ns at ss_cold against the transistors' 66.1 and
95.4 ns, 16.7% apart against the specification's 10% (``signoff sim signoff/coolcolumn.toml model
--corner ss_cold``, core extracted, commit 2c7acad). At tt, ss_hot and ff_cold it is within 9.96%,
6.9% and 7.3%.

Cause: after the fast part of each edge the extracted column recovers slowly. At ss_cold OUT stops
about 40 mV short of a rising step at 25 ns and covers it over 40 ns without ringing, and after a
falling step it keeps a tail of 0.2 to 0.4 mV until about 100 ns. An ideal current step on the bus
shows the same. The second order read from the loop gain carries the decay rate but not the size of
that slow part.

Attempts, the first three and the fifth with the model in Icarus against the records of the loop
and settle benches at each corner (``signoff sim signoff/coolcolumn.toml loop`` and ``settle``, core
extracted, each edge 200 ns), outside the model bench:

- a plain second order whose rate is clipped at the slew rates, natural frequency and damping from
  the 90 degree point of T / (1 + T), slew rates from OUT in the settle records: within 7.3% on
  the rising edge at tt, ss_hot and ff_cold, but
  13 to 36% fast on the falling edge at every corner, with too small an undershoot after the slew
- natural frequency and damping of the two-pole loop with the measured crossing and phase margin:
  21 to 58% fast at every corner, since the margin hides the poles beyond the crossing
- a dead time with a second order, both fitted to T / (1 + T) by least squares up to its 180 degree
  point: 55 and 30% fast at tt
- the bus charge winding up while the rate is clipped, the form now in the model: 16.7% at ss_cold,
  within 10% elsewhere
- the same windup through the clipped rate alone, which keeps the plain second order in small
  signal: 17.7 and 21.3% fast at ss_cold and 17.5% on the falling edge at ss_hot
- the damping from the closed loop's group delay at 1 MHz (2 zeta / wn), with the model and the
  records of the model bench at each corner on 2c7acad: 0.77 to 1.03, and 15 to 34% fast at every
  corner

The miss stands in ``signoff/pending``. A slow mode taken from the step run would follow it, but
that run is the transistors' step with an ideal source, so the agreement would no longer test the
model.

Earlier: the model's loop from the closed step alone
----------------------------------------------------

The model of commits 3528dcf to 7e78d9a fitted its resonant pair to the closed step of T alone, held
that pair to the closed step's 0.1% settling, and at times carried a slow part fitted to the
half-scale steps. Its records follow, as Real-number model gave them before the column's chain
(Open: model agreement at five corners); the sections that they name are that document's as it
then stood.

The loop's fit in three passes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop parameters are fitted in two passes at each of the three currents. The pair is first
fitted by least squares to log T, magnitude and phase alike, from 300 kHz up to the first point past
the 180 degree point where abs(T) falls below 0.3, with w_L held at its 1 MHz reading. That fit
starts the second: the measured loop is closed, T / (1 + T), and stepped through the load's lag by
its sine integral,

.. code-block:: text

    s(t) = 2 / pi * integral from 0 to infinity of Re(H(w) / (1 + j w tau_load)) sin(w t) / w dw

with H flat below the sweep's first point and zero above its last. Its final value is its mean from
225 to 300 ns, as the settle measure takes a final value. w_L, w_0 and q are then fitted by least
squares to that step from where it last leaves 10% of its final value until 150 ns, the part that
settling to 0.1% depends on. The first fit alone matches T within a few percent but not the rate at
which the closed loop approaches its final value. At ss_cold on the schematic it gave a last 1%
that decays in about 6 ns where the transistors take about 10.6 ns, and the model was 25.5% off
there, against 10.4% with the second fit (Agreement).

A least-squares fit of three parameters still leaves the last 0.1% to chance: the closed step of T
keeps rings and tails of a few hundredths of a percent that the pair follows only roughly, and the
0.1% settling is the last exit from a band that these graze. At tt the second fit settles at 60.0
ns at 20 uA where the closed step of T settles at 47.0 ns, and the transistors' rising edge, which
ends at 20 uA, at 47.5 ns. A third pass therefore holds the settling: on a grid of nine factors
from exp(-0.2) to exp(0.2) on each of w_L, w_0 and q about the second fit, it keeps the least
squares of the same window among the loops whose closed step settles to 0.1% within 2% of the
closed step of T, and the loop of the nearest settling where none does (``match_settling`` in
``measure/model.py``). The closed step of T at the final current follows the transistors' rising
edges closely: 47.0, 63.5, 50.8, 58.5 and 49.5 ns at 20 uA against 47.5, 66.7, 52.2, 60.6 and 51.3
ns at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and ff_cold (model bench on f63b61a, core
extracted, ``build/runs/m_C``).

The previous forms of the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The previous model answered with a second order read from the 90 degree point of T / (1 + T),
whose bus charge added a zero. On the revised core it overshot a step by about 20% where the
transistors do not overshoot, and came within 10% only at tt (Design failures, Open: model
agreement at ff_cold).

A slow first-order tail, a pole-zero doublet, was the other candidate, and earlier models carried
one on the output copy, fitted to the half-scale steps (Agreement). On the core with the 10 pF
bypass on pref the column's tail is gone from the rising edges, whose 0.1% settling the closed
step of T at 20 uA gives within 5% at every corner (Parameters), and a slow part fitted to the
half-scale steps moved the rising edge at tt from 46.6 to 52.9 ns against the transistors' 47.5 ns,
so the model has none. What the falling edges carry beyond the loop is large-signal: after a fall of
20 uA the transistors overshoot by 7 to 18% of the step at 20 to 28 ns, where the closed step of T
at 0 uA does not overshoot, and their last exit from the band comes 6 to 22 ns after that step's
(Agreement). The input device is where the circuit is not symmetric in the edge: a fall takes its
current down from its standing 14.5 uA, and its conductance with it, so that the bus takes the
error first; on a fall of more than that current node A slews on it alone (the comment on node A's
source in coa) and keeps slewing while the bus gives its charge back. The model carries both, the
lag from the half-scale steps and the cut-off from the operating point.

Judged edges of 300 ns
~~~~~~~~~~~~~~~~~~~~~~

Each edge of the judged steps gets 600 ns, a fifth of the settle bench's 3 us, and the final window
of each edge, its last quarter, must stay within a tenth of the band about its mean (``FINAL_SPREAD`` of
``measure/settling.py``, the settle bench's check), for the model and the transistors alike; a
window that still moves ends the bench with an error. The 0.1% band is taken about the mean of that
window, so a tail still moving there sets the band about a value the column has not reached. With
300 ns an edge (the bench of 545279e) the transistors' figures were 47.3 and 67.5 ns at tt and 72.1
and 75.0 ns at ss_hot_rhigh_clow (``build/runs/a_C``), where the settle bench on the same commit
gives 48.0 and 64.6, and 67.5 and 57.8 ns, for OUT (``signoff sim signoff/coolcolumn.toml settle
--corner C --out build/runs/s_C``, core extracted). The two records are the same waveform to 0.1
mV up to 300 ns after the rise; at ss_hot_rhigh_clow OUT is still rising by 0.015% of the step
(53 uV) between the short record's final window and the settle bench's, and the rising edge's last
exit from the band, 0.11% above the final value at 70 ns, lies just outside the band of the short
record and just inside that of the long one. With 600 ns an edge the transistors' figures here were
the settle bench's of that commit (Agreement); the settle bench now takes its final value 2.25 to 3
us after each edge. At commit 25acbae the two agreed for OUT within 0.7 ns at the five corners; at
commit 7e78d9a they differ by up to 7.8 ns, on the step to dark at ss_cold (61.5 ns in the model
bench, 69.3 ns for the worst of OUT and hold in the settle bench, core extracted), where a tail of
0.06 to 0.08% of the step is still decaying 150 ns after the edge. The half-scale step run keeps
150 ns a step: lengthened to 300 ns a step it gave the same input lag and figures at tt and
ss_hot_rlow_chigh and 18 s more CPU a corner (``build/runs/c_C``, working tree of 605509c).

Agreement of the earlier models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures of ``signoff sim signoff/coolcolumn.toml model --corner C --out build/runs/b_C`` on commit
605509c, the model and bench of this document, on the core with the node A clamp comparator on a
20 uA tail and the booster's 27 kOhm output loads, with the core extracted and, where named, its
schematic (``--schematic``, ``build/runs/bs_C``). Settling of OUT in ns, rising edge then falling
edge, each edge's error in percent of the transistors' figure, and the input device's lag that the
bench fitted:

========================== =========== =========== ============ ============ =========
Corner                     Core        Model       Transistors  Error (%)    Lag (ns)
========================== =========== =========== ============ ============ =========
tt                         extracted   53.2, 56.4  48.0, 64.5   10.7, 12.4   2.0
ss_hot_rhigh_clow          extracted   69.4, 55.8  67.5, 57.8   2.8, 3.4     2.0
ss_hot_rlow_chigh          extracted   68.1, 57.7  47.7, 61.2   42.9, 5.7    2.8
ss_cold                    extracted   57.4, 55.0  60.0, 53.4   4.3, 3.0     2.0
ff_cold                    extracted   34.7, 53.6  31.9, 53.1   9.0, 0.9     2.8
tt                         schematic   34.9, 43.9  40.8, 47.2   14.4, 6.9    2.8
ss_hot_rlow_chigh          schematic   50.2, 42.6  38.5, 60.4   30.4, 29.5   2.0
========================== =========== =========== ============ ============ =========

model_agreement (10%) is met with the core extracted at ss_hot_rhigh_clow, ss_cold and ff_cold,
and missed at tt (12.4%) and ss_hot_rlow_chigh (42.9%), and on the schematic at tt (14.4%) and
ss_hot_rlow_chigh (30.4%); the row stays in ``signoff/pending``. The bench of 545279e, with 300 ns
an edge, gave the same model figures and 16.4, 25.6, 27.4, 3.7 and 34.8% at the five corners
(``build/runs/a_C`` at tt and ss_hot_rhigh_clow); the change is the transistors' figures alone,
now those of the settle bench. The input device carries 14.58, 14.67, 14.53, 14.60 and 14.51 uA
extracted. model_settling (88 ns) is met everywhere, 69.4 ns worst.

What is left:

- ss_hot_rlow_chigh extracted, rising edge: the closed step of T at 20 uA settles at 76.9 ns, with
  a slow overshoot of 0.10 to 0.11% of the step from 60 to 76 ns that is still 0.035% at 156 ns,
  and the third pass holds the loop at 20 uA to it (76.0 ns). The transistors' rise carries no such
  tail: it is 0.06% over at 68 ns and 0.05% under from 130 ns on. The half-scale 10 to 20 uA step
  of the step run shows the same, the transistors inside 0.1% of that step at 46.6 ns and the model
  at 68.4 ns (the same at ss_hot_rhigh_clow, 43.4 against 69.4 ns). The loop run at 20 uA thus
  holds a slow part that the column's large steps ending at 20 uA do not.
- tt extracted, rising edge: the loop at 20 uA alone settles at 47.0 ns (the closed step of T,
  46.3 ns), and the model with w_L, w_0 and q held at their 20 uA values rises in 46.9 ns; with the
  three following the current (21.3 to 22.0 MHz, 62.2 to 67.1 MHz, 0.97 to 1.07) the model leaves
  the rise ringing at the loop's 62 MHz, +0.40% at 36 ns, -0.41% at 44 ns and +0.11% at 52 ns,
  where the transistors approach from below (-0.44, -0.28, -0.10%), so the model settles at 53.2 ns.
- tt extracted, falling edge: the transistors overshoot by 8.6% of the step at 24 ns and ring to
  +0.10% at 64 ns; the model, with its lag of 2 ns, overshoots by 1.8% and is inside the band from
  56.4 ns. Over lags of none, 1, 2 and 4 ns the falling edge's error is 8.6, 15.6, 12.4 and 7.7%.
- The figures are the last exit from a 0.1% band that rings and tails of 0.05 to 0.1% graze, so a
  tail right to within a few hundredths of a percent moves a figure by 5 to 20 ns.

Attempts on the runs of 605509c (``build/runs/b_C``, core extracted), each with the worst error at
tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and ff_cold, in a script outside the bench with
the model in Icarus:

- the second fit of the loop alone, without the third pass: 1.5, 31.8, 9.2, 5.0 and 36.1%; the
  third pass (the bench): 12.4, 3.4, 42.9, 4.3 and 9.0%
- the second or the third pass at each corner, picked by the half-scale steps and the lag refitted
  for each: by the least squares of the lag's fit (``step_misfit``), 12.4, 31.7, 9.2, 4.3 and 36.1%;
  by the sum over the four half-scale steps of the difference in settling to 0.2% of the step (the
  judged edges' band in amperes), 12.4, 31.7, 9.2, 5.0 and 9.0%. The half-scale steps do not rank
  the two loops as the full-scale edges do; not taken
- the step run at 300 ns a step (bench runs ``build/runs/c_C`` at tt and ss_hot_rlow_chigh): the
  same lag and figures, 18 s more CPU a corner; not taken

The planted fault (``tests/faults/hold_capacitor_size.patch``, a 1 pF hold capacitor) is no longer
caught at ff_cold: on a copy of the tree of 605509c with the patch applied, ``make all layout`` and
``signoff sim signoff/coolcolumn.toml model --corner ff_cold`` give the model 85.4 and 84.8 ns, rising
and falling (model_settling met, 88 ns at most), where the transistors take 111.1 and 99.6 ns; on
545279e the model gives the same and the transistors, on 300 ns edges, 87.5 to 96.8 ns. With the fault
tau_load is 11.4 ns at every window from 30 to 140 ns, and the model's last 1% of the rise decays
with it (-0.65% at 64 ns, -0.04% at 96 ns) while the transistors' decays at 16 to 24 ns (-1.06% and
-0.15%).

Figures of ``signoff sim signoff/coolcolumn.toml model --corner C --out build/runs/n3_C`` on commit
31e9883 (300 ns an edge, the core before the clamp comparator), the model of this document, with the core extracted and, where named, its schematic
(``--schematic``). Settling of OUT in ns, rising edge then falling edge, each edge's error in
percent of the transistors' figure, and the input device's lag that the bench fitted:

========================== =========== =========== ============ ============ =========
Corner                     Core        Model       Transistors  Error (%)    Lag (ns)
========================== =========== =========== ============ ============ =========
tt                         extracted   46.6, 60.3  47.5, 63.4   1.8, 5.0     2.0
ss_hot_rhigh_clow          extracted   64.0, 72.1  66.7, 73.0   4.1, 1.2     2.8
ss_hot_rlow_chigh          extracted   50.5, 63.2  52.2, 77.4   3.1, 18.4    2.8
ss_cold                    extracted   58.3, 65.8  60.6, 72.7   3.8, 9.4     2.0
ff_cold                    extracted   49.4, 58.9  51.3, 60.7   3.6, 2.9     2.8
tt                         schematic   42.4, 48.9  42.7, 42.8   0.8, 14.4    1.4
ss_hot_rlow_chigh          schematic   53.2, 44.5  42.4, 67.9   25.5, 34.5   2.8
========================== =========== =========== ============ ============ =========

model_agreement (10%) is met at four corners with the core extracted, tt, ss_hot_rhigh_clow, ss_cold
(9.4%) and ff_cold, and missed at ss_hot_rlow_chigh (18.4%), and on the schematic at tt (14.4%) and
ss_hot_rlow_chigh (34.5%); the row stays in ``signoff/pending``. Every rising edge with the core extracted
is within 4.1%, where the bench of f63b61a was 24.4% off at tt. The input device carries 14.58,
14.67, 14.53, 14.60 and 14.51 uA at the five corners. model_settling (88 ns) is met everywhere, 72.1
ns worst, at ss_hot_rhigh_clow.

What is left:

- ss_hot_rlow_chigh extracted, falling edge: the transistors overshoot by 10.5% of the step at 28 ns,
  where the model, whose fall the lag now holds back from the start (49.5% of the step short at 16
  ns against the transistors' 34.1%), overshoots by 2.6%, and they keep a tail of 0.14, 0.12 and
  0.09% at 70, 75 and 80 ns, which sets their 77.4 ns; the model is inside the band from 63.2 ns on.
  The half-scale 20 to 10 uA step of the run of f63b61a (300 ns a step) carries the same tail, 0.12,
  0.11 and 0.09% at 70, 80 and 90 ns, and its 10 to 20 uA step less than half of it, so the tail
  follows the direction of the step, and the lag, which acts only while the device starves, does
  not make it.
- On the schematic at tt the transistors' fall settles at 42.8 ns, 3.8 ns before the model without
  its lag (46.6 ns, 8.9%, bench of f941a90), so the lag of 1.4 ns that the half-scale steps give
  there moves the wrong way.
- On the schematic at ss_hot_rlow_chigh the rising edge is 25.5% slow, the third pass holding the
  loop to the closed step of T at 20 uA, which settles at 75.3 ns with a tail that the transistors'
  rise (42.4 ns) does not show, and the falling edge 34.5% fast (44.5 against 67.9 ns), the
  transistors' fall carrying a tail of about 0.1% from 55 to 80 ns.

Attempts on the runs of f63b61a (``build/runs/m_C``, core extracted, the same transistors' figures
as above), each with the worst error at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and
ff_cold, in a script outside the bench with the model in Icarus unless named as a bench run:

- the bench of f63b61a, slow part fitted on the half-scale steps (bench runs): 24.4, 20.1, 15.4, 9.4
  and 10.9%, the CI figures of b011ca6 to the digit
- the same without the slow part: 26.8, 13.4, 28.7, 11.8 and 12.8%
- the third pass of the loop fit, no cut-off, no slow part: 16.9, 13.3, 29.3, 18.0 and 26.2%
- the third pass and the cut-off, with the slow part refitted on the half-scale steps (bench runs of
  the working tree before f941a90, ``build/runs/n1_C``): 11.4, 26.7, 11.3, 6.0 and 8.0%; the fit
  took 0.09% over 69 and 1000 ns at tt, which moves the rising edge from 46.6 to 52.9 ns, and -0.51%
  over 2.3 and 40.5 ns at ss_hot_rhigh_clow, a lag in disguise
- the same with a single lag, or with the rise at most 20 ns, at tt, ss_hot_rlow_chigh and ss_cold:
  11.9, 24.1 and 6.3%, and 11.9, 12.7 and 6.0%
- the third pass and the cut-off, no slow part, no lag (bench runs of f941a90, ``build/runs/n2_C``):
  1.8, 7.4, 25.5, 14.4 and 10.05%, and on the schematic 8.9% at tt and 39.7% at ss_hot_rlow_chigh
  (rising edge 53.2 against 42.4 ns: the closed step of T at 20 uA settles at 75.3 ns there, with a
  tail that the transistors' rise does not show, and the third pass holds the loop to it)
- the same with the lag, the bench of 31e9883 (above): 5.0, 4.1, 18.4, 9.4 and 3.6%; its misfit on
  the half-scale steps picks 2 or 2.8 ns, and over lags from none to 10 ns (outside the bench) the
  judged falling edge's error runs at tt from 0.1% (none) through 5.0% (2 ns) to 9.0% (10 ns), at
  ss_hot_rlow_chigh from 25.5% to 8.2% and at ss_cold from 14.4% to 3.7%
- the cut-off at a fixed 12 uA instead of the input device's standing current (the third-pass loop
  computed outside the bench): 7.0, 8.7, 9.4, 8.5 and 4.7%, within 10% at every corner; 12 uA is no
  current of the circuit, which holds 14.5 to 14.7 uA in that device, so it is not taken; 14 uA
  gives 1.3, 6.2, 16.4, 13.4 and 9.1%
- the cut-off as a soft limit, the bus holding Q0 ln(I_S / (I_S + E)) as the device's conductance
  follows its current, Q0 from 0.05 to 2 ns times I_S, at tt and ss_hot_rlow_chigh: the rising edge
  at tt moves to 51.7 to 58.6 ns (8.9 to 23.4%), since the extra input pole enters the small signal
  that T already holds; not taken
- a falling slew limit with the integrator running on at the limit, 1.1 to 2.5 uA/ns, on the loop of
  f63b61a without its slow part: at ss_hot_rlow_chigh 28.6% at 2.5 uA/ns down to 3.3% at 1.1 uA/ns,
  at tt 11.6% up to 47.3%; no limit suits both, and none is read from anything but the judged step
- other loops fitted to the closed step of T at 0, 10 and 20 uA: the pair with a pole-zero doublet
  or with a zero, by least squares with and without weights that follow the error's size, or fitted
  to log T itself from 300 kHz; each missed the closed step's 0.1% settling by 6 to 30 ns at some
  corner and current

Earlier figures, with a slow part on the output copy: ``signoff sim signoff/coolcolumn.toml model
--corner C --out build/runs/c1.C`` on commit
44c2a13, core extracted (the compact floorplan; the bench writes every parameter, so the model's
defaults do not enter these runs). Settling of OUT, model and transistors, is in ns, rising edge
then falling edge, and the error is each edge's in percent of the transistors' figure. The slow
part's share is in percent of the step, its lags in ns:

================== =========== ============ ============ ======================
Corner             Model       Transistors  Error (%)    Slow part
================== =========== ============ ============ ======================
tt                 61.8, 65.3  62.0, 71.9   0.3, 9.2     0.476, 69.1, 115.7
ss_hot_rhigh_clow  71.3, 73.0  56.3, 71.8   26.7, 1.7    0.072, 48.5, 294.0
ss_hot_rlow_chigh  76.3, 74.8  67.7, 64.3   12.7, 16.4   0.208, 2.0, 261.7
ss_cold            72.0, 80.5  73.4, 79.9   2.0, 0.7     0.063, 2.0, 1000
ff_cold            100.0, 81.1 95.2, 99.7   5.0, 18.7    0.360, 34.0, 122.6
================== =========== ============ ============ ======================

The tt and ff_cold runs were repeated on commit 983ea85 (``build/runs/f1.C``), whose bench and
model differ only in an unused option and in tests, with the same figures to the last digit.

model_agreement (10%) is met at tt and ss_cold and missed at ss_hot_rhigh_clow (26.7%),
ss_hot_rlow_chigh (16.4%) and ff_cold (18.7%); the row stays in ``signoff/pending``. The
model's settling (model_settling, at most 88 ns) is met at four corners and missed at ff_cold,
100.0 ns, where the transistors take 95.2 and 99.7 ns in the same run: the model now carries the
column's tail, and at ff_cold the column itself is outside 88 ns on this bench.

On the final core (commit ad9d945: the 10 pF bypass on pref, which removed most of the column's
tail, and the booster's output columns), the same bench gives the following, core extracted
(``signoff sim signoff/coolcolumn.toml model --corner C``; settling in ns, the shorter and the longer
of the two edges, not in edge order):

================== =========== ============ ========= ================================
Corner             Model       Transistors  Error (%) Slow part (share %, rise, fall)
================== =========== ============ ========= ================================
tt                 59.1, 72.0  47.5, 63.4   24.4      0.153, 61.4, 943.4
ss_hot_rhigh_clow  80.1, 83.4  66.7, 73.0   20.1      -0.467, 4.6, 40.5
ss_hot_rlow_chigh  52.1, 65.5  52.2, 77.4   15.4      1.141, 200, 261.7
ss_cold            56.9, 65.8  60.6, 72.7   9.4       0.195, 200, 627.3
ff_cold            49.8, 54.1  51.3, 60.7   10.9      7.422, 140.3, 146.1
================== =========== ============ ========= ================================

model_settling is met at every corner there, and model_agreement only at ss_cold. With the column's
tail gone, the slow part fitted on the half-scale steps takes shares and lags (7.4% at ff_cold, a
negative share at ss_hot_rhigh_clow) that describe no tail of the judged edges; the fit and its bounds
were chosen on the earlier core and were not revisited.

The same runs with the slow part left out (the model on each run's ``loop_params.txt``, in a script
outside the bench), which is the model of commit 53d612e on today's core: tt 60.5 and 71.4 ns (2.4%),
ss_hot_rhigh_clow 70.9 and 73.1 (26.0%), ss_hot_rlow_chigh 57.6 and 57.0 (15.0%), ss_cold 71.4
and 80.6 (2.8%), ff_cold 57.5 and 61.1 (39.6%). The model bench of 53d612e itself (900 ns step
run) gave the same loop parameters and figures within 0.1 ns at tt, ss_hot_rhigh_clow,
ss_hot_rlow_chigh and ff_cold (``signoff sim ... model --corner C --out build/runs/base.C``).
The slow part brings ff_cold from 39.6% to 18.7%, its transistors' 95 to 100 ns now
followed on the rising edge within 5%, and moves the others by a few percent either way.

What is left:

- ss_hot_rhigh_clow, rising edge: the transistors' edge arrives some 3 ns later than the model's
  and then approaches without ringing, 0.47% short at 50 ns and inside the band from 56 ns on,
  while the model rings at the loop's 55 MHz, +1.09% at 40 ns and -0.68% at 50 ns, and leaves the
  band for good at 71 ns. The falling edge of the same run rings as the model does (within 1.7%).
  The half-scale steps show the same difference, rising and falling alike. It is the loop, not
  the slow part (0.07% of the step there), and a large-signal difference that the loop runs at
  0, 10 and 20 uA do not show.
- ss_hot_rlow_chigh: the slow part fitted to the four half-scale steps is 0.066% of the step at
  100 ns, the judged edges' tails 0.060 and 0.044% (Choice of the loop), and with the loop's own
  last ring at 0.03 to 0.06% it holds the model outside the band until 75 ns against the
  transistors' 64 to 68 ns. Without the slow part the model is 15% fast.
- ff_cold, falling edge: the transistors' tail is 0.111, 0.108 and 0.100% of the step at 80, 90
  and 100 ns, on the band's edge, so their figure is set by a few thousandths of a percent; the
  model's is 0.109, 0.093 and 0.088% there, and its falling edge enters the band at 81 ns.

The figures that the row judges are the last exit from a band that these tails graze for tens of
ns, so a tail right to 10% of itself moves a figure by 10 to 20 ns.

Attempts on these runs, each with the worst error at tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh,
ss_cold and ff_cold, from the bench's records in a script outside the bench with the model in
Icarus, unless named as a bench run:

- no slow part (above): 2.4, 26.0, 15.0, 2.8 and 39.6%
- a single lag (slow_rise 0), the fall at least 30 ns: 12.3, 27.6, 16.4, 2.0 and 18.0%
- the same, each step's fit window 100 ns long: 12.5, 27.7, 16.6, 1.8 and 18.1%
- rise and fall, no bound on the fall: 9.2, 26.7, 16.4, 20.1 and 18.7%; at ss_cold the fit took
  82.5% of the step over 7 and 10 ns, a lag in disguise
- rise and fall, each step's fit window 100 ns long: 9.2, 26.4, 16.3, 20.1 and 18.7%
- rise and fall, the fall at least three loop time constants: 9.2, 26.7, 16.4, 10.8 and 18.7%
- rise and fall, the fall at least five loop time constants, the form in the bench: 9.2, 26.7,
  16.4, 2.0 and 18.7% (the bench runs above)
- the loop's quality at every current scaled by a factor fitted to the half-scale steps (OUT of
  the four steps from 15 to 120 ns), without the slow part, at ss_hot_rhigh_clow: of 0.6 to 1.0
  the fit picks 0.9 (10.8%, rising edge 62.3 ns), but with the resonance scaled too (0.85 to 1.16)
  it picks 0.8 and 1.16, 48.0%; at tt a quality of 0.9 gives 20.0% and at ff_cold 15.8%; not taken
- on the runs of 53d612e with the step run lengthened to 300 ns a step outside the bench, at tt,
  ss_hot_rhigh_clow, ss_hot_rlow_chigh and ff_cold: a single lag with no bound, 12.4, 27.4, 15.9
  and 17.7%; the two lags with each step's window from 0.7 times the model's own settling time,
  26.2, 31.8, 19.4 and 8.0% (the fit takes 26 to 54% of the step over about 10 ns at the first
  three), and from 1.3 times, 9.0, 27.6, 14.2 and 11.5%

Earlier figures, on commit 3528dcf with the model of that commit (no slow part), with the core of
commit 1768d3e drawn as a strip (extracted)
and the schematic, with and without ``--schematic``:

========================== ========== =========== ============ ============ ===========
Corner                     Core       Model       Transistors  Error (%)    Slew (uA/ns)
========================== ========== =========== ============ ============ ===========
tt                         extracted  57.4, 68.3  58.9, 66.0   2.6, 3.5     2.63, 2.23
ss_hot_rhigh_clow          extracted  59.1, 61.6  89.5, 83.3   33.9, 26.0   2.14, 1.88
ss_hot_rlow_chigh          extracted  66.8, 68.2  66.4, 61.7   0.7, 10.6    1.93, 1.62
ss_cold                    extracted  71.4, 69.7  72.2, 72.2   1.2, 3.4     2.67, 2.30
ff_cold                    extracted  49.1, 53.7  44.9, 60.4   9.3, 11.2    2.91, 2.49
tt                         schematic  47.1, 45.8  59.5, 51.4   20.8, 10.8   3.41, 2.91
ss_hot_rhigh_clow          schematic  50.5, 51.0  53.1, 49.3   4.8, 3.4     2.79, 2.50
ss_hot_rlow_chigh          schematic  55.7, 55.7  67.1, 45.6   17.0, 22.0   2.51, 2.13
ss_cold                    schematic  61.8, 56.9  69.0, 62.8   10.4, 9.4    3.55, 3.23
ff_cold                    schematic  38.7, 40.1  84.8, 63.0   54.4, 36.4   3.69, 3.10
========================== ========== =========== ============ ============ ===========

The extracted core is the drawing of commit 1768d3e, which predates the bleed on the nfet
cascodes, and the schematic has the bleed. The specification's agreement of 10% (model_agreement)
is met at tt and ss_cold with the core extracted, and on the schematic at ss_hot_rhigh_clow. It is
missed at the other corners, by 0.6 and 1.2 percentage points at ss_hot_rlow_chigh and ff_cold
extracted and at ss_cold on the schematic; the row stays in ``signoff/pending``. The model's
settling (model_settling, at most 88 ns) is met everywhere, 71.4 ns worst, at ss_cold extracted.

The large misses come from the transistors' tails, which the model does not carry. At
ss_hot_rhigh_clow extracted, the rising edge enters the 0.1% band at 58 ns, overshoots to +0.11%
of the step from 68 to 84 ns and leaves the band for good at 89.5 ns, where the settle bench's
row fails too (Design failures, on the layout). On the schematic at ff_cold the rising edge is
within 0.12% of its final value from 46 ns on and stays there until 84.8 ns. A tail of 0.1 to
0.2% of the step, with a time constant of 30 to 100 ns, sets the transistors' figure wherever it
is near the band, and a change of a few hundredths of a percent in it moves that figure by tens
of ns. The 10 uA steps of the step run show the same tails, in proportion to their step, so they
are linear in the signal. The closed loop of the measured T holds slow parts of 0.1 to 0.3% too,
but of other sizes and, at ff_cold on the schematic, of the other sign, so a model that followed
T exactly would not agree either. At tt on the schematic the transistors' rising edge is 0.34% of
the step short of its final value at 46 ns and 0.11% short at 58 ns, where the fitted model is
0.14% and 0.03% short and the closed loop of T is 0.07% short and then 0.09% beyond. A slow mode
outside the main loop, on the output copy, would do this, and the loop runs cannot see one.

On these records, the forms below were run in a script outside the bench (the model's equations
and the bench's parameters), each with its worst error over the ten runs above:

- the previous model (bus charge as the state, parameters linear between 0, 10 and 20 uA, the pair
  fitted to T, slew from the 0 to 20 uA step): 55.8% (ff_cold, schematic), and 11.1% at ff_cold
  extracted
- the previous model with the parameters smooth in the current: 60.9%, and 76.7 ns against 58.9 ns
  on the rising edge at tt extracted, since the charge's bandwidth then changes the loop gain by 27%
  near full scale
- the form now in the model with the pair fitted to T alone: 56.5%, and 37.5%, 22.4% and 19.4% at
  ss_hot_rhigh_clow, ss_hot_rlow_chigh and ff_cold extracted
- the same with the bandwidth fitted with the pair, the band from 300 kHz or 100 kHz up to abs(T) of
  0.3 or 0.5: 56.7 to 56.8%
- the form now in the model without slew limits, or with the integrator winding up at a slew
  limit: the same figures to 0.1 ns, since the fitted loop's steepest rate stays below the limits
- the closed-step fit without the load's lag, on the loop's current alone: 56.3%, and 30.7% at tt on
  the schematic and 23.0% at ff_cold extracted
- a slow tail added to the output current, its size and time constant fitted by least squares to
  the 10 uA steps of the step run after each step is within 2% of its final value: the fit takes a
  tail of about -100% over 3 to 6 ns, a lag in disguise, and leaves 52.6% worst

Each of these moves a corner by a few percent and leaves the worst one where it is.

Long records of the earlier models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On 31e9883 the settled curve lies on its line within 0.0000002% of full scale (14983.6 V/A, 2.107
mV at zero), and the held curve at 10 MHz within 0.0013% of its own line, worst at 20 uA, with a
slope 0.0027% below the settled one: the loop alone, now that no slow part leaves a remainder after
80 ns of track (each held point follows a rise from dark, which the input device's lag does not
touch). Its residual moves by at most 0.00003% of full scale from one 0.05 uA point to the next,
the largest at 20 uA, and by 0.000004% at 10 uA; the match bench's gain sigma of 0.457% (CI run of
b011ca6) is some 350 times the held curve's distance from its line. The record took 450 s. On
f941a90, without the lag, the figures were the same to the digits above (381 s).

With the parameters of 44c2a13 (slow part on the output copy):
the settled curve lies on its line within 0.0001% of full scale (14983.6 V/A, 2.106 mV at zero),
since the model's transfer is a line by its equations. That is justified by the transfer run of
the model bench, in which the transistors' output current lies within 0.33 nA (0.0017% of full
scale) of its line at the nine currents from 0 to 20 uA (``build/runs/c1.tt``). The held curve at
10 MHz lies within 0.023% of its own line, worst at 20 uA, and its slope is 0.028% below the
settled one: what is left of each step after 80 ns of track, the slow part's remainder among it
(0.012% and 0.015% with the parameters of 3528dcf, which had no slow part). Its residual from the
line moves by at most 0.00033% of full scale from one 0.05 uA point to the next, and by 0.00007%
at 10 uA and 0.00022% at 20 uA, where parameters linear between 0, 10 and 20 uA put steps of
0.04%. The match bench's slope, the figure that this nonlinearity stands beside, spreads with a
sigma of 0.447% over its 30 mismatch samples at tt (``signoff sim signoff/coolcolumn.toml match
--corner tt``, core extracted, commit a3cd63f, whose cells are those of 3528dcf), about twenty
times the held curve's distance from its line. The record took 7 min 41 s.
On the final core, with the model bench's parameters at tt (``make model-transfer``, commit
cfe9eef, the curve in the datasheet), the settled curve lies within 0.0002% of its line and the held
curve within 0.0192%, worst at 20 uA; the match bench's gain sigma there is 0.457% (CI run of commit
b011ca6).

``make model-sequence`` reads 3000 periods at 10 MHz, each from a row chosen at random with a current
drawn at random from 0 to 20 uA in 1 nA steps (seed 1, Icarus's ``$random``). Each held value is
compared with the model's settled transfer line at the same current, in percent of full scale.

On 31e9883 no period is beyond 0.1%: the error has a mean of +0.0008%, an rms of 0.0024% and a
worst of +0.0089% of full scale, after a fall of more than half full scale (367 periods; worst
-0.0039% after the 327 rises of more than half, +0.0074% after the 2306 smaller steps). The record
took 298 s. With the parameters of 44c2a13, with the slow part:

============================================ ======= =================== ==================
Periods                                      Count   Worst error (%)     Beyond 0.1%
============================================ ======= =================== ==================
all                                          3000    +0.131              89
after a rise of more than half full scale    327     -0.090              0
after a fall of more than half full scale    367     +0.131              89
after a step of at most half full scale      2306    +0.099              0
============================================ ======= =================== ==================

Over all periods the error has a mean of +0.0055% and an rms of 0.0466% of full scale. 89 periods,
all after a fall of more than half full scale, are beyond the specification's 0.1%: the slow part
leaves the held value high after a large fall, by up to 0.131% of full scale. With the parameters of
3528dcf, which had no slow part, no period was beyond 0.1% (worst -0.024%, rms 0.0089%), a bound on
the loop's own settling and not on the tail. The transistors' readout row at tt misses by a little
(0.111%, on the core of 3528dcf), which the model with its slow part now shows too. The record took
4 min 56 s.

``scripts/model_records.py thd`` runs the thd bench's signal on the model, 10 uA plus a 9 uA sine at
1 MHz on one row with track high, for 5 us, and takes THD of OUT over the last four periods with ten
harmonics, the thd bench's measure. On 31e9883 the model gives -58.06 dB (HD2 -58.3 dB, HD3 -70.9
dB, from the record's ``model_sine.dat``; -58.08 dB on f941a90, without the lag), and the thd bench
at tt -57.00 dB (HD2 -58.2 dB, HD3 -63.3 dB; ``signoff sim signoff/coolcolumn.toml thd --corner tt
--out build/runs/thd_n2.tt``, core extracted, commit f941a90, whose cells are those of 31e9883, 21
s). The sine's error stays far inside the input device's standing current, so the cut-off does not
act and the lag is a few tens of picoseconds; the model's distortion comes from the
loop parameters following the output current, and the third pass now spreads the bandwidth
evenly downward over the swing (151, 146 and 134 Mrad/s at 0, 10 and 20 uA), an even-order spread:
the model's second harmonic is now the column's to 0.1 dB and its third is 7.6 dB below.

With the parameters of 44c2a13 the model gave -60.23 dB (HD2 -72.5 dB, HD3 -60.5 dB), the
same with the slow part left out, since that part is linear, against the thd bench's -56.89 dB
(HD2 -58.3 dB, HD3 -62.5 dB; ``signoff sim signoff/coolcolumn.toml thd --corner tt --out
build/runs/thd.tt``, core extracted, commit 44c2a13). Its bandwidth then peaked at 10 uA (117, 128
and 116 Mrad/s at 0, 10 and 20 uA), an even spread over the swing, so its third harmonic led, and
with the parameters of 3528dcf (bandwidth falling from 112 to 104 Mrad/s) it gave -59.82 dB with
HD2 -59.8 dB. On 31e9883 the model's spectrum is within 1 dB of the column's THD and its second
harmonic, but it stands for the spread of the loop's time constant over the swing, not for the
column's whole nonlinearity (its third harmonic is 7.6 dB below the column's), and the thd bench
stays the figure.

The planted fault on the earlier models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench of the patched column (``signoff sim signoff/coolcolumn.toml model --corner C`` in
a copy of the working tree of 31e9883 with the patch applied, core extracted) misses model_settling
at three of the four corners that were run. Settling in ns, rising edge then falling edge:

================== ============== ============== ================== ============= ========
Corner             Model, clean   Model, fault   Transistors, fault tau_load (ns)  Lag (ns)
================== ============== ============== ================== ============= ========
tt                 46.6, 60.3     113.0, 117.9   125.3, 116.8       15.0          8
ss_hot_rhigh_clow  64.0, 72.1     115.3, 120.5   131.8, 120.8       15.4          8
ss_cold            58.3, 65.8     136.9, 142.8   158.4, 143.4       18.5          8
ff_cold            49.4, 58.9     86.6, 85.1     96.8, 88.5         11.4          2.8
================== ============== ============== ================== ============= ========

The fault is caught: model_settling misses at tt by 30 ns and at the two slow corners by 32 to 55
ns, where the patched column's half-scale steps give the top of the lag's grid, 8 ns. At ff_cold the
faulted model stays 1.4 ns inside the row, where the model of f941a90, without the lag, gave 86.6
and 92.3 ns: the lag of 2.8 ns that the patched column's half-scale steps give brings the falling
edge in from 92.3 to 85.1 ns, while the patched transistors take 88.5 ns. The model of 44c2a13, with
its slow part, gave 150.0 and 149.8 ns at tt and 132.4 and 128.0 ns at ff_cold, and the model of
3528dcf, with neither the slow part nor the third pass, 88.2 and 88.5 ns at ff_cold.
ss_hot_rlow_chigh was not run with the fault on 31e9883.

On 605509c (600 ns an edge, a copy of the tree with the patch applied, ``make all layout``, core
extracted) the fault is caught at tt: the model takes 112.7 and 115.2 ns, rising and falling,
against 88 ns (tau_load 15.0 ns, lag 5.7 ns), where the patched transistors take 134.0 and 124.2
ns. At ff_cold it is not (model 85.4 and 84.8 ns, transistors 111.1 and 99.6 ns, Agreement), as on
31e9883. Each edge's record of 600 ns holds the slowest of these.

Extracted unity-gain frequency below the schematic's
----------------------------------------------------

The first compact floorplan of the core gave a unity-gain frequency 14 to 26% below the
schematic's in the dark, and halving every wiring capacitance recovered only a quarter of that.

Cause: its units and fingers were narrower than the schematic's devices (the nfet output mirror in
1 um fingers against 4 um, the followers in 4 um against 8, the follower sinks in 4 against 16), so
the extracted devices fell in other model size ranges and moved the class AB operating point. Magic
also counts the metal 4 over each MIM's bottom plate as wiring, about 5% of the capacitor.

Fix: fingers at the device's own width or at least 7 um, the output stacks one full-width unit
each about one centre, and the MIM top plates contacted by a strip a tenth of their width. The
extracted unity-gain frequency is then within -5 to +4% of the schematic's at every corner (loop
bench with and without ``--schematic``, commit 499ccc1).

Node A wiring on the first compact floorplan
--------------------------------------------

Node A and the compensation node carried 98 fF on the first cut of the column floorplan. Cause:
short columns sat low under a tall row, so their tracks rose up to 70 um to the band, and metal ran
along every source and drain strip. Fix: the core is drawn twice, so that the second pass lifts each
column to the top of its row, and strips are contacted only under their bars. Node A and az then
carry 46.5 fF, still above the 30 fF budget (Core layout).

Slow edge at ss_hot_rhigh_clow on a repacked floorplan
------------------------------------------------------

Moving the compensation network into a column of its own, away from M1, made the step to dark at
ss_hot_rhigh_clow settle in 81.5 ns with the core extracted (commit 39b22a9, a and az 49.0 fF),
against 73.3 ns before. Variants that were not kept gave 79.5 to 82.2 ns. The jumps of about 8 ns,
which do not add up, suggest that the edge's last excursion sits at the 0.1% band, so that a few fF
on node A or between the booster's output and side chains move the settling time by a whole ring;
the waveforms were not read to confirm it. Fix: the compensation stays above M1 and the booster's
output and side chains keep separate columns (commit 9573291, 73.3 ns). The margin is small and is
the circuit's to widen.

Guard rings 0.5 um apart
------------------------

With 0.5 um between guard rings a device's diffusion came within 0.27 um of the next ring's tap
(difftap.3 and tap.3, 23 errors in the KLayout deck and 47 in Magic). Fix: 0.8 um between rings.

Slow tail after each step
-------------------------

The real-number model's half-scale steps showed a tail of 0.1 to 0.2% of the step lasting some
hundred nanoseconds, which the settle bench did not: its final value was the mean of the last 50 ns
of a 200 ns segment, inside the tail. With 600 ns after each edge the extracted core settled in
92.3 ns at tt, 82.9 ns at ss_hot_rhigh_clow and 140.5 ns at ff_cold (``signoff sim
signoff/coolcolumn.toml settle --at t_fall=900n --at t_stop=1500n``, commit 5e57e88). At ff_cold
OUT sat 0.13% short of its final value at 80 to 100 ns and approached it with a time constant of
about 110 ns.

Cause: the local pfet reference line pref (the gate of the node A source, about 30 pF of gate) is
disturbed by each step and recovers through its diode; the node A source turns that into output
current one for one. On the schematic at ff_cold with 600 ns edges, 100 pF on pref gave 57.7 ns,
100 pF on nref 124.8 ns, and 100 pF on vbnk, vbpk, ctl, the feedback cascode gates, vbn and vbnc,
or vbp and vbpc, and a quarter-size or an eight-fold quiet copy of vbnk, left 142 to 161 ns;
smaller compensation capacitors in aux_p and aux_n left 144 ns. What kicks pref was not traced
then (Slow tail from the node A source near triode, below).

Fix: 10 pF of MIM from pref to vdd (xcpref1 to xcpref4, bottom plate vdd, drawn over the local
reference devices). On the schematic with 600 ns edges the column then settles in 46.9 to 56.2 ns
at the five corners, and the same capacitor cut the held shift after a 30 mV VDD pulse at tt from
2.24 to 0.35 mV, since the pfet source's gate now follows VDD. The settle bench then ran 600 ns after
each edge and refused a final value whose window moved by more than a tenth of the band.

Booster margin on the extracted core
------------------------------------

The booster's output (bst_out) spread over three columns in the middle of the booster cell, with
metal-3 tracks of up to 80 um to its band and a line across them, and carried 41.4 fF of wiring.
The booster loop's phase margin at ss_cold fell to 37.7 degrees with the core extracted, against
58.7 on the schematic; 41 fF added to bst_out on the schematic alone gave 43.8 degrees. Fix: every
device on the output in the three columns at the booster's M1 side, lifted to its band, the output's
tracks in metal 4 with an empty slot beside them: 18.1 fF and 45.2 degrees at ss_cold (``signoff sim
signoff/coolcolumn.toml aux --corner ss_cold``, commit 37628e5), about 0.25 degrees a femtofarad.

Slow tail from the node A source near triode
--------------------------------------------

At ss, 1.89 V, 85 C with the poly resistors low and the MIM high, a corner inside the
specification's ranges that neither the corner table nor the crossings held, the column settled
in 215 to 230 ns with the core extracted, judged against the level 2.25 to 3 us after each edge
(commit e923aed). OUT entered the band about 60 ns after the edge, drifted out again and came
back after some 200 ns. The settle bench of that commit took its final value 450 to 600 ns after
each edge, inside the tail, which read 48 to 59 ns there, and the same tail left 0.04 to 0.09% of
the step after 80 ns at the five corners.

Cause: the node A source (xtop, W 144, L 12 at 15 uA) ran 36 mV from triode there (V_SD 0.223 V,
V_DSAT 0.187 V), so its gate-drain capacitance was 0.82 pF, against 0.39 pF for its diode twin
xpref. Its cascode at L 0.5 let node A's 0.31 V swing move topc by 13 mV, which put about 10 fC
onto pref through that capacitance, 0.3 mV on the line's 40 pF. pref recovers through its diode
with a time constant near 300 ns, and the node A source turns it into output current one for one.
The same swing moved vbpc by 2.3 mV through the cascode's gate. An error of the other sign from
nref and the bias block's lines, which recovers faster, partly cancelled the tail at the other
corners. Diagnostics on scratch copies of the schematic at that corner, with lines held by an
ideal 1 uF: pref alone, 82.5 and 86.4 ns with 0.19% of the step left 60 ns after the edge; pref
and vbpc, 49.5 and 60.4 ns; every bias line, 38.0 and 54.4 ns. Zero-volt sources in series with
each device on pref showed 5.9 fC going into xtop's gate within 10 ns of the edge and 9.8 fC
within 600 ns, which the diode then returns.

Fix: the cascode (xtopc) is L 1, so node A moves topc by about 4 mV over the full swing, and its
gate has a line of its own (vtc): an lvt pfet diode at the cascode's density and body (xtcd) on
208 kOhm of res_high_po_0p35 (xtcr1 to xtcr8), fed by a tenth of the local reference (xtcn) and
bypassed by 0.8 pF. xtop keeps the resistor's drop as V_SD, 0.24 to 0.36 V, which leaves it 51 to
58 mV clear of triode at ss and 85 C with the resistors low and 78 to 144 mV at the other corners
of Headroom. The cascode keeps at least 95 mV when dark at those corners, and 60 mV at ff, 1.71 V,
85 C with the resistors high (operating point, schematic).

The source near triode had also been a loss on node A (about 100 kOhm at the loop's crossing, by
estimate), worth about 3 degrees of main-loop margin. With the fix and the 11 um compensation
capacitor the extracted loop kept 56.5 degrees at ff_cold, against 60.0 before; at 12 um it kept
61.3 degrees, but ss_cold and ss_cold_high settled in 69.9 and 70.0 ns. At 11.5 um the step to
dark at tt rang near the band and took 64.9 ns; a zero resistor of 30 um in place of 36 damps that
ring (49.7 ns) for half a degree; 26 um settled about as fast (60.6 ns at worst against 60.9 over
the five corners) and 33 um left tt at 64.5 ns (settle bench on scratch copies of the extracted
netlist). The line's capacitor went to vdd first: the
held value after the disturb bench's supply pulse then moved 0.91, 0.91, 0.24, 3.04 and 1.22 mV at
tt, ss_hot_rhigh_clow, ss_hot_rlow_chigh, ss_cold and ff_cold (extracted, commit fd1bc4d), against
0.05, 1.60, 0.41, 2.39 and 1.66 mV before the line. It goes to vss, so that a fast supply step
lands on xtop's V_SD: 0.43, 1.46, 0.68, 1.97 and 1.90 mV with the final network.

With the core extracted the column now settles in 59.4 ns at the new crossing and in 34.9 to
64.3 ns at the five corners and the nine crossings (commit 25acbae, settle bench 3 us an edge);
the main loop keeps at least 57.9 degrees and the auxiliary loops at least 56.9 degrees there.

Attempts, on scratch copies of the schematic at the new crossing unless noted:

- the cascode at L 1 on vbpc: 51.5 and 55.5 ns, but xtop at 0.149 V of V_SD, in triode, and
  0.074% of the step left 150 ns after the edge
- the cascode at L 2 on vbpc: 70.5 and 75.0 ns
- an L 0.5 cascode whose gate an ideal source held 0.1 V below vbpc (a diagnostic): 48.0 and
  59.9 ns
- the vtc line with the cascode and its diode at L 0.5: 151 ns; at L 0.75, 54.1 ns with 0.078%
  left after 80 ns and 57.8 degrees at ff_cold
- with the 11 um capacitor, a zero resistor of 42 or 48 um in place of 36: 57.2 and 56.7 degrees
  at ff_cold, since the crossing rises with the resistor

The largest tail left is at ss_cold, 0.069 and 0.091% of the step after 80 ns (extracted, commit
25acbae); at the other corners and crossings it is at most 0.068%. There each step moves vbnk by
about 7.5 mV through the gate-drain capacitance of the gp follower sinks and the node A clamp
comparator's tail, both near the edge of saturation at 20 uA, and vbnk recovers for about 300 ns.
Node A follows by a few millivolts, and the current that charges its capacitance appears at OUT.
With vbnk held by an ideal 1 uF the tail is 0.011% (schematic). On scratch copies of the schematic with the 11
um capacitor (0.080% as drawn): 2.45 pF more on vbnk gave 0.042% and 7.35 pF 0.017%, but the line
charges from 2.5 uA at start-up, and with either the start-up bench found the column not yet started
at the end of its record, 2.84 us, at tt, ss_cold and ff_cold (schematic, with the 30 um zero
resistor), where it starts in 1.8 to 2.1 us without; four times the diode's current gave 80 ns at
ss_cold, since the recovery then falls inside the settling window; an lvt comparator pair, which
keeps the comparator's tail saturated, 0.064%; the gp sinks at L 2 or L 1, 0.084 and 0.085%. None of
these is in the circuit.


Booster off its replica in the drawing
--------------------------------------

At ff, 1.89 V, 85 C with the poly resistors and the MIM low, a corner that neither the corner
table nor the crossings held, the main loop kept 53.8 degrees against 55 (extracted, commit
25acbae), and the aux bench's post stopped at the booster loop, whose gain crossed 1 three times at
0 uA: it lay between 0.99 and 1.02 from 40 kHz to 3 MHz. Cause: the layout script draws a device
of several fingers narrower than 7 um as one finger of their total width, and the booster's output
sources (xpout), output sinks (xsink) and other drain's sources (xpside), four devices of W 1 each
in the schematic, were drawn as one of W 4, which takes another model bin. LVS merges parallel
devices and passed. The booster then no longer ran at four times its replica's densities: with the
replica's bus at VBUS, the extracted bus sat 39 mV below VBUS at tt and 52 mV below at that corner,
against 2 mV on the schematic, and the native pair, steered by that offset, had a small-signal gain
near one there (operating points of the aux deck, extracted and schematic). Fix: the three are drawn
as four units of W 1 (Layout of the amplifier core, seventh drawing). The extracted bus then sits
1.6 mV above VBUS at tt, 18 mV below at that corner, where the replica's own bus is 16 mV low, and
14 mV above at ss_cold; the booster loop keeps 62.5 degrees at the corner.

With the old network (11.5 um, 30 um) the main loop then kept 54.7 degrees at the corner, while the
five corners and the other crossings kept at least 59.4 degrees with an 11.75 um capacitor. The
drawing fix alone moved the held shift of the disturb bench at ss_cold from 1.97 to 2.44 mV, and a
larger capacitor or a longer resistor, which buys the margin, moves it further. Pairs of capacitor
side and resistor length, main loop at the corner and held shift at ss_cold (extracted, scratch
copies of this core, ``signoff sim crossings/crossings.toml loop`` and ``disturb``):

========= ======== ============= ==============
C (um)    R (um)   margin (deg)  held shift (mV)
========= ======== ============= ==============
11.5      26       54.1          2.12
11.5      30       54.7          2.44
11.5      34       55.2          2.76
11.75     26       55.2          2.28
11.75     30       55.9          2.58
12        20       54.9          2.00
12        22       55.5          2.14
12        26       56.4          2.43
12        30       57.1          2.71
12.25     22       56.6          2.31
12.5      16       55.9          2.09
12.5      18       56.6          2.22
12.5      22       57.8          2.47
13        14       57.1          2.36
13        16       57.9          2.47
13        20       59.3          2.67
13.5      14       59.1          2.74
========= ======== ============= ==============

The capacitor is 12.5 um a side and the resistor 16 um long, the pair with the most margin whose
held shift at ss_cold stays within a tenth of 1.97 mV; on the schematic the old network gives 1.97
mV there too. On the whole sign-off (commit 7e78d9a) the main loop keeps 55.9 degrees at the
corner and the column settles in 50.4 to 69.3 ns at the five corners, but the model agreement row
reads 40.9% at ss_hot_rhigh_clow, against 33.4% at its worst before: the transistors' rise there
overshoots by 0.13% of the step and leaves the band at 59.1 ns, where the model settles in 34.9 ns
(Open: model agreement at five corners). The pair 12 um, 22 um kept the model agreement at most
17.3% and the loop at 55.5 degrees, but the pixel after a 40 uA pixel missed its row at ss_cold,
0.114% against 0.1% (signoff run of commit 114ab7f), where 12.5 um, 16 um gives 0.082%. With 12 um,
30 um the model agreement was at most 24.3% and the loop 57.1 degrees, but the held shift at
ss_cold was 2.71 mV (signoff run on the working tree of this change).

Supply current with the sequencer's own capacitance
---------------------------------------------------

The kit's cell SPICE carries neither junction areas nor wiring, and the supply bench simulated the
sequencer on it: 392.2 uA at tt (commit 25acbae). With the same kit cells extracted from their own
layouts the bench read 414.4 uA, about 42 uA of it on vddd. Cause: the thirteen flip-flops ran on
every 100 MHz clock, though eight of them load only on the period start, and one sky130_fd_sc_hd__dfrtp_1
clocked with its data still draws 2.4 uA of vddd at 100 MHz (extracted cell, tt). Fix: the eight
period registers are clocked through the kit's clock gate, which opens on the period start, and the
period counter counts in a cyclic Gray code whose top bit is ``track`` inverted, so four flip-flops
and the gate's latch run at 100 MHz and one flip-flop toggles a clock. The sequencer alone then
draws 18.3 uA of vddd, against 41.9 uA before and 24.9 uA with the gate on the binary counter
(extracted cells, no wire load, decks outside the project at tt). Every transistor-level bench now
simulates the sequencer on its cells extracted from their layouts, with 2 fF of estimated wire on
each net.

The flow's clock tree synthesis then balanced the gate's latency with eleven clkbuf_8, eight of
them at 100 MHz, where the tree had three before the gate; its tree was then built from clkbuf_2
without that balancing, and the next entry takes the tree off clk.

The supply row reads 389.6 uA at tt (signoff run of commit 7e78d9a).

Supply current with the routed sequencer's clock tree
-----------------------------------------------------

The supply bench simulates the synthesised sequencer, so the routed block's clock tree was never in
a supply figure. The supply_routed bench, which has the flow's final netlist with each net's
extracted capacitance on the kit cells extracted from their layouts, read 402.35 uA at tt against
the limit of 400 (commit 0d0d34b's flow), 370.48 uA from vdd and 31.87 uA from vddd (a copy of the
deck that writes both supplies, outside CI). Cause: the flow's tree synthesis built a root and two
leaves of clkbuf_2 on clk, and a dummy load inverter on one leaf, all running at 100 MHz from vddd,
for five sinks that lie within 40 um of each other. The leaves also took over the charge of the
flip-flops' clock pins and wiring, which the synthesised netlist's clock source outside the column
had carried.

Three settings of the tree synthesis were run, each a flow run and the supply_routed deck at tt:

=======================================  ==========  ==========================================
Tree on clk                              Supply      Flow
=======================================  ==========  ==========================================
root and two leaves, no dummy load       401.02 uA   slack as before
root and two leaves of clkbuf_1          399.41 uA   setup slack 0.0746 ns at the slow corner
none, the gate's tree alone              391.17 uA   setup 0.3268 ns, hold 0.2351 ns, 0 violations
=======================================  ==========  ==========================================

Fix: the tree is built behind the clock gate alone (``-clk_nets clk_start``, no dummy load), so the
port drives clk's four flip-flops and the gate. The column draws 391.2 uA at tt with the routed
block (vddd 20.70 uA), and clk presents 19 fF to the driver outside it, which that driver charges
with 3.5 uA at 100 MHz (Sequencer place and route).
