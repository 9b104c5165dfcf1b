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
     - I_Q of 5 uA held within 2% at every corner by a replica and an I R drop in the class AB gap;
       output devices with matched current factors
     - thd row at every corner; loop bench prints the unity-gain frequency at 0, 1, 10 and 20 uA and
       their ratio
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
     - offset_sigma row at every corner; gain_sigma stretch row; Offset budget
   * - Node A reaches VDD when dark at fast and hot corners
     - ff, 85 C, 1.71 V: a low-threshold source into node A drops out
     - high at the crossing
     - node A is not at a pfet gate level; it drives two nfet followers and sits near 1.2 to 1.35 V
     - headroom table (ff, 85 C, 1.71 V among its corners); the crossing runs (Crossings)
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
     - the model's loop bandwidth, resonance and quality follow the output current, each read from
       the loop runs at 0, 10 and 20 uA (Real-number model)
     - model_agreement and model_settling on both edges at every corner (model bench)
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
     - every mirror device is a series stack of two segments with a common gate, simulated as drawn
     - loop_pm, settling and thd rows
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
     - testmode bench raises TEST in the middle of a period; seq_bench changes row_sel_in 2 ns before
       and 0.1 ns after the period edge and raises TEST mid-period (logic_bench row)

Second review
-------------

The first column was simulated at four corners and read against the revised plan. The five findings
below hold for the circuits as they were then. Each fix is now in the circuit, and the last column
names the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A pixel above full scale ruins the next one
     - ss_cold, 40 uA then 20 uA: the pfet mirror runs out of drive near 20 uA, node A and aux_p hit
       their rails, and the next pixel reads 9.9% of full scale wrong at tt and about 100% at ss_cold
     - high
     - a node A clamp stops the pfet mirror at 23.5 to 25.6 uA, and a bus clamp from VDD, its gate a
       fixed margin below a replica follower held at VBUS, stands by beyond that
     - overload row of the project's own at every corner, pending at ss_cold; clamp_leak row at
       every corner
   * - The replica servo cannot move the class AB gap through a follower's current
     - ss_cold: raising I_Q from 1.6 to 5 uA through the gp follower would take it to 300 to 450 uA
       with its sinks in triode
     - high
     - the gap is an I R drop across about 75 kOhm of poly bypassed by 9.8 pF of MIM, 0.7 to 3.7 uA
       from a slow integrator that compares a replica with the local reference; follower currents
       stay fixed
     - I_Q and every follower sink's margin at 0, 10 and 20 uA at four corners and two crossings
       (Headroom); thd and settling rows at every corner
   * - The offset budget fails at ff_cold, and stacks make it worse
     - ff_cold, I_Q of 6.5 uA: 104 nA against 100 nA
     - high
     - I_Q held at 5 uA, mirrors as stacks of two segments with matched current factors, the local
       reference at 2.25 times its former area
     - offset_sigma row at every corner, 30 samples; ``make offset-groups`` at ff_cold, 100 samples,
       one group at a time (Offset budget)
   * - Phase margin fails at ff_cold once the transit delay is simulated
     - ff_cold: the pfet feedback device's transit pole near 70 MHz costs about 15 degrees
     - high
     - every mirror device is simulated as a stack of two segments; the booster gain is about 12,
       since 16 left the booster loop at 40 degrees at ss_cold (Design failures); the compensation
       zero sits near the transit pole
     - loop_pm row at every corner, and in the core's own configuration on the extracted core
   * - References from IREF through poly resistors follow the resistor corner
     - res high at ss_hot and ss_cold: VBUS 0.69 to 0.72 V, where the booster cannot lift M1's gate
     - medium
     - VBUS and the VREFL target stay fractions of VDD, each behind a filter of at least 1 us, and
       VREFL is a port of the column
     - reference_filter and supply_disturbance rows of the project's own at every corner, the
       latter pending; bus_shift row; the crossing runs (Crossings)

The class AB driver now follows the plan as revised: a replica outside the signal path holds the
gap, and the correction is an I R drop. The booster's output level is still set by a replica rather
than by diode loads (see Design failures). Neither the replica-held driver nor the clamps have been
reviewed as the plan was.

Third review
------------

The drawn column was read as a design and run at corners that the first corner table left out. Four
faults (the first four rows) came from those runs. The revised plan was then read by hand against
the circuits, which gave the next four, and a later run at a corner inside the ranges gave the last.
Each row's last column names the bench, test or run that covers it; the figures are in the README's
results and the documents named there.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Settling misses where the passives vary apart
     - ss, 1.71 V, 85 C with the core extracted: 95.4 ns with the poly high and the MIM low, 91.0 ns
       the other way; the strip layout put 83 fF on node a, 104 fF on gp and 115 fF on in_sense
     - high
     - two locked slow hot corners with the passives apart; the core redrawn as a compact
       floorplan under a wiring budget per net; compensation sized with R and C apart
     - settling and loop_pm rows at five corners with the core extracted; the wiring table of Layout
       of the amplifier core; the crossings at 85 C with the passives apart (Crossings)
   * - The nfet cascodes starve at full scale
     - tt, a pixel after two steps: the nfet output device nearly cuts off at 20 uA and its cascode
       and aux_n creep for about 300 ns, readout 0.111%
     - high
     - a matched bleed from each nfet cascode's source node to vss, from long devices outside the
       loop
     - cascode_floor row of the project's own at every corner (cascode bench); readout row at every
       corner; aux_pm row
   * - CI does not fit a two-core machine
     - 204 CPU-minutes at four corners, about 243 at five
     - high
     - the match bench at 0, 10 and 20 uA; overload and disturb on tester sources; readout in one
       record; a shorter start-up record
     - the CPU table per bench and corner of the README, from a clean-clone run
   * - The model's transfer curve has steps
     - tt: 0.04% of full scale at 10 and 20 uA from piecewise-linear parameters
     - low
     - parameters interpolated smoothly in the output current
     - ``make model-transfer`` and its nonlinearity figure against the match bench's slope (Model)
   * - A floor on the output devices breaks the flat summed gm
     - square law with a floor at a fifth of I_Q: ratio 0.68 against 0.8, THD about -44 to -48 dB
     - high
     - no floor on the output devices, the bleed instead
     - loop bench at 0, 1, 5, 10, 12, 15, 18 and 20 uA with its ratio; thd row at every corner
   * - A floor through the gate drives fights the gap's bypass capacitor
     - ss_hot, 0 to 20 uA: gn lifted 50 to 100 mV across 9.9 pF for about 230 ns, then a leak over
       0.8 us, so the next dark pixel runs at 1.3 to 1.6 I_Q
     - high
     - the bleed, which leaves the gap untouched
     - I_Q over 1 us after a 20 uA to dark step (cascode bench, Current amplifier core);
       readout with five mismatch seeds at tt and ss_cold (``make readout-mismatch``; the run
       recorded in Current amplifier core, on the extracted core)
   * - A swinging capacitor plate over the bias devices reaches OUT
     - the gap capacitor's bottom plate (sn) moves about 0.2 V; 20 fF onto pref or nref gives 0.2%
       at the step
     - high
     - MIM over devices only where the bottom plate is a rail; the gap capacitor kept off the long
       bias devices; coupling from each swinging net to each slow bias node under 2 fF
     - coupling table of Layout of the amplifier core from the extraction, every pair under 2 fF
       since the follower sinks were redrawn (gp/vbnk 1.86, sn/vbnk 1.44 fF); readout and settling
       rows at five corners with the core extracted
   * - A model fitted on the judged step agrees by construction
     - ff_cold: fitted from the 0 to 20 uA ladder step, the model returns about 45 ns whatever its
       form
     - medium
     - large-signal parameters from steps of other sizes or from block runs, never from the judged
       step
     - model_agreement row at five corners; the model's 1 MHz THD against the thd bench at tt (Model)
   * - Node A source near triode leaves a slow tail
     - ss, 1.89 V, 85 C, res low, cap high: 230 ns
     - high
     - cascode at L 1 on its own gate line
     - settle, 3 us an edge, every corner and crossing
   * - A drawing that merges a schematic's units moves its model bin
     - booster loads of four W 1 drawn as one W 4: bus 39 mV under VBUS at tt; at ff, 1.89 V, 85 C
       the booster's gain near one and the main loop 53.8 degrees
     - high
     - units drawn as in the schematic; compensation 12.5 um, 16 um
     - loop and aux at the crossing ff_hot_high_low
   * - The loop run alone misses the column's tail and copy
     - ss_hot_rhigh_clow: the model settles at 34.9 ns, the transistors' rise 0.13% over until 59 ns
     - medium
     - slow and mid parts and the copy's lag, fitted to T / (1 + T) times the copy at three currents
     - model_agreement row at five corners (model bench)
   * - The supply row reads the synthesised sequencer, not the routed block
     - tt: three clkbuf_2 and a dummy load on clk at 100 MHz, 402.35 uA
     - medium
     - no tree on clk; the gate's tree alone
     - supply_routed row at tt
