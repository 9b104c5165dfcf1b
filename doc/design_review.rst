Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation from the kit's model files,
and a second set of cases was raised against the plan and the specification afterwards. Each
finding below holds for the plan as it was. The fix column says what the column now does, and the
last column names the bench or run that covers it. Where the cover is not in place yet, the entry
says so and the item is on the pending list (``signoff/pending``).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - THD follows the class AB current
     - tt and ss_hot, 10 +- 9 uA at 1 MHz with 2 uA quiescent current: the summed gm of the output
       devices changes 1.5 to 4.7 times over the swing, the loop bandwidth with it, and THD lands at
       -30 to -45 dB
     - high
     - about 4.5 uA quiescent current at tt; the pfet and nfet gates are driven by two followers from
       one node, so the nfet turns off as the pfet takes the full current. The quiescent current
       follows the supply (1.6 uA at ss_cold), so the fix holds at three corners only
     - thd row at every corner, pending at ss_cold (-37.9 dB); loop bench prints the unity-gain
       frequency at 0, 1, 10 and 20 uA and their ratio
   * - The step to dark was never measured
     - 20 uA to dark settles at the dark bandwidth, 74 to 162 ns at tt if the dark gm is low
     - high
     - settle measures both edges, at OUT and at the hold capacitor; the readout sequence holds
       bright-to-dark steps
     - settling row (four values), readout row
   * - Output mirror offset with lvt devices
     - tt, 30 samples: pfet_01v8_lvt output mirrors give 122 to 188 nA alone
     - high
     - pfet_01v8 and nfet_01v8 mirrors of 48 and 16 um2; the bus sink and the node A source are copies
       of one local reference, 192 and 512 um2 a device
     - offset_sigma row (judged at tt); 104 nA at ff_cold in a run outside CI, on the pending list;
       gain_sigma stretch row; Offset budget
   * - Node A reaches VDD when dark at fast and hot corners
     - ff, 85 C, 1.71 V: a low-threshold source into node A drops out
     - high at the crossing
     - node A is not at a pfet gate level; it drives two nfet followers and sits near 1.2 to 1.35 V
     - headroom table (ff, 85 C, 1.71 V among its corners); crossing runs still open
   * - The bus pole closes in at ff_cold
     - ff_cold, 20 uA: bus pole at 1.7 times the unity-gain frequency, about 58 degrees
     - medium
     - booster on M1 and a zero from a poly resistor in series with the compensation capacitor
     - loop_pm row at every corner
   * - The loop cannot be broken on an extracted core
     - M1's source, the bus sink and the feedback cascodes meet on one port
     - high
     - coa has in_sense and in_force, and a port pair for the booster and each auxiliary loop; the
       column joins them
     - loop and aux benches break at those pairs; the double-injection measurement has its own
       known-answer tests
   * - One natural frequency cannot model both edges
     - the model rises 8 to 22% apart from the transistors and falls 2 to 4 times too fast
     - medium
     - the model's natural frequency and damping will follow the output current
     - model rows; the model is not built yet
   * - The start-up criterion can never settle
     - clock and track edges draw peaks far outside a 5% band
     - medium
     - each period's average supply current is compared, and the bus is read at the end of track
     - startup row at every corner
   * - CI on two cores misses its aim
     - the first plan's benches add to about 95 CPU-minutes
     - medium
     - short mismatch and test-mode benches; the wall time of each CI run is recorded in the README
     - README
   * - The sequencer draws more than budgeted
     - 100 MHz, 41 fJ a flop a clock: 38 uA
     - low
     - the supply budget carries 40 uA
     - supply row
   * - The code-0 sample after the wrap keeps a residual
     - up to 0.28 LSB left from code 7
     - low
     - none needed for the row; the residual is printed
     - testmode bench prints wrap_residual_lsb

Cases raised afterwards
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Channel transit time of the large mirror devices
     - a 48 um2 pfet at 5 uA has a transit time near 10 ns; the kit's quasi-static model hides the
       resulting phase loss of about 15 degrees at 30 MHz
     - high
     - not fixed yet: the mirror devices are still simulated as single quasi-static devices
     - open, on the pending list
   * - Settling judged at OUT only
     - a slow sampling switch at ss_cold leaves the hold capacitor 0.23% off while OUT is settled
     - medium
     - settle prints settling_ns at the hold capacitor too, for both edges at every corner
     - settling row
   * - Start-up compared with its own final state
     - a latched output cascode or a main loop at a wrong bus voltage settles to a steady supply current
     - high
     - the references for supply current and bus come from the operating point, and after the dark
       periods a 20 uA pixel must move OUT to the operating point's value
     - startup row; its script's tests include a latched output
   * - Auxiliary loop margins without a pixel current
     - at 20 uA the nfet output carries almost nothing and the aux_n loop loses its inner pole
     - medium
     - aux breaks every loop at 0, 1, 10 and 20 uA and prints each margin
     - aux_pm row
   * - VREFL buffer stability never shown
     - a buffer with little margin rings and still settles within 80 ns
     - medium
     - the buffer has a loop-break pair in bias, and aux prints its margin at the four currents
     - aux_pm row
   * - When row_sel_in and TEST take effect
     - a row change just after the period edge lands one period late; TEST raised mid-period can
       start the sequence at code 1
     - medium
     - both are sampled on the period-start edge with 2 ns setup; the first period with TEST sampled
       high has code 0; reset holds the phase so the first edge after release starts a period
     - testmode bench raises TEST in the middle of a period; the sequencer's own bench is not built yet

The class AB driver differs from the plan: the plan held V_SG,P + V_GS,N through replicas referred to
each rail, and the column uses two followers of fixed current from node A instead, since a floating
class AB pair fed at one node put a zero near 3 MHz into the pfet path (see Design failures). The
quiescent current therefore moves with supply and corner, from 1.6 uA at ss_cold to 6.5 uA at
ff_cold, and the two misses at a corner (THD at ss_cold, offset at ff_cold) follow from it. The booster also differs: its output level is set by a replica rather than by diode loads (see
Design failures). Neither change has been reviewed as the plan was.
