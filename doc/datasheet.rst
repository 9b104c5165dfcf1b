coolcolumn current-mode column readout
======================================

coolcolumn is one column of a current-mode readout for the line sensor of a spectral-domain OCT
chip on SKY130 (sky130A, 1.8 V devices). A pixel sinks 0 to 20 uA from a 2 pF column bus. The
current amplifier holds the bus near VDD/3 through a low input resistance and delivers a copy of the
pixel current into a 15 kOhm poly load, whose voltage a sample-and-hold stores on a MIM capacitor.
The column reads one pixel every 100 ns: the output tracks for 80 ns and holds for 20 ns. A 3-bit
test DAC and a sequencer that steps it make the column testable without light.

The amplifier is a regulated folded cascode followed by a class AB current output stage. The stage's
two cascoded mirrors have their output cascodes driven by single-stage differential-pair auxiliary
amplifiers, which force each output device's drain to its feedback device's drain at every
current, so the copy is accurate across the whole swing.

Block diagram
-------------

::

   pixels (row_sel[3:0]) --- bus, 2 pF ---+--- in_sense, in_force      coa       out ---+--- 15 kOhm --- VREFL
                                          |    booster on M1, node A, class AB driver   |
   test DAC (code[2:0], ITREF) -----------+    output mirrors, aux_p, aux_n, clamps     +--- TG --- C_hold --- hold
                                               bias from IREF, VBUS and VREFL filters            ^ track
   sequencer (clk, rst_n, test, row_sel_in[3:0]) ---> row_sel[3:0], code[2:0], track

Pins
----

The analog column (``cells/column.spice``, subcircuit ``column``):

========== ========= ==========================================================================
Pin        Direction Function
========== ========= ==========================================================================
bus        inout     column bus; pixels and the test DAC sink their current here, held near
                     VDD/3; the bus voltage rows are taken at this pin, the amplifier end of
                     the ladder, and a pixel at the far end also sees the ladder's drop, about
                     310 Ohm times the pixel current
out        output    load voltage, VREFL plus the pixel current times 15 kOhm
hold       output    held output, on a 200 fF MIM capacitor; read it through a high-impedance
                     input, such as a buffer, since a sampling capacitor on hold would share
                     its charge and move the held value; the held figures are with no load on
                     hold beyond its capacitor
vrefl      output    bottom of the load, 0.306 VDD; hold is read against it through a
                     high-impedance input, such as a buffer, with no load on hold beyond its
                     200 fF capacitor
track      input     sample-and-hold tracks while high (VDD logic)
code0..2   input     test DAC code, binary weighted, 2.5 uA a step (VDD logic)
iref       input     reference current, 10 uA into the pin
itref      input     test reference current, 2.5 uA into the pin
vdd        supply    1.71 to 1.89 V
vss        supply    ground
========== ========= ==========================================================================

The sequencer (``rtl/sequencer.sv``, on sky130_fd_sc_hd, supplied from vddd equal to vdd):

============== ========= ======================================================================
Pin            Direction Function
============== ========= ======================================================================
clk            input     100 MHz clock, ten clocks a pixel period
rst_n          input     asynchronous reset, low active
test           input     test mode, sampled at the start of a period
row_sel_in     input     row selects from the sensor's row logic, sampled at the start of a period
row_sel        output    row selects to the pixels, 0 in test mode
dac_code       output    test DAC code, 0 outside test mode, 0 to 7 and wrapping in test mode
track          output    high for eight clocks, low for two
============== ========= ======================================================================

Operating conditions
--------------------

===================================== ===================== ====================================
Parameter                             Value                 Note
===================================== ===================== ====================================
supply vdd, vddd                      1.71 to 1.89 V        vddd equal to vdd
temperature                           0 to 85 C
pixel current                         0 to 20 uA            40 uA tolerated (overload row)
bus capacitance                       2 pF                  RC ladder of metal 2, about 310 Ohm
reference current iref                10 uA
test reference current itref          2.5 uA
clock                                 100 MHz               pixel rate 10 MHz
===================================== ===================== ====================================

Electrical characteristics
--------------------------

Each entry is the worst value at that corner over both edges, the pixel currents or every loop, as
the row asks. The corners are tt (1.8 V, 27 C), ss at 1.71 V and 85 C twice, with the poly resistors
high and the MIM capacitors low (ss_hot_rhigh_clow) and the other way round (ss_hot_rlow_chigh), ss
at 1.71 V and 0 C with both high (ss_cold) and ff at 1.89 V and 0 C with both low (ff_cold). Unless a
row says otherwise, the amplifier core (coa) is extracted from its layout (capacitance only) and
every other block is its schematic. Mismatch rows are the sigma of 30 fixed-seed samples at four
corners. A figure in bold misses its limit and stands on the pending list (Known limits).

=================================================== ============= ========= ========= ========= ========= ========= ==========
Row                                                 Limit         tt        ss_hot    ss_hot    ss_cold   ff_cold   Source
                                                                            _rhigh    _rlow
                                                                            _clow     _chigh
=================================================== ============= ========= ========= ========= ========= ========= ==========
settling to 0.1%, 20 uA step, both edges (ns)       at most 80    55.6      64.3      58.2      69.3      50.4      extracted
main loop phase margin, 0 to 20 uA (deg)            at least 55   65.7      62.4      65.0      70.8      61.3      extracted
auxiliary and booster loop margins (deg)            at least 45   70.0      68.4      65.1      69.5      66.5      extracted
start-up from a 1 us supply ramp (us)               at most 10    1.935     2.035     2.035     2.135     1.835     extracted
bus shift at the bus pin, 0 to 20 uA (mV)           at most 10    1.44      1.90      2.09      1.40      1.32      extracted
THD, 1 to 19 uA at 1 MHz (dB)                       at most -50   -55.5     -55.5     -53.0     -52.3     -56.5     extracted
offset sigma, 30 samples (nA)                       at most 100   84.1      75.9                88.7      89.4      extracted
gain error sigma, 30 samples (%), stretch           at most 0.5   0.387     0.349               0.405     0.412     extracted
supply current, dark, DAC off (uA)                  at most 400   389.6                                             extracted
supply current, routed sequencer (uA), own row      at most 400   391.2                                             extracted
readout error at 10 MHz (% of full scale)           at most 0.1   0.036     0.036     0.026     0.055     0.032     extracted
smallest test-mode step (LSB)                       at least 0.5  0.977     0.974     0.975     0.978     0.978     extracted
model settling against the transistors (%)          at most 10    2.2       3.5       3.6       **16.8**  1.7       model
model settling (ns)                                 at most 88    54.9      64.7      59.6      53.8      50.1      model
nfet cascodes' least current, 0 to 20 uA (uA)       at least 1    1.52      1.56      1.56      1.51      1.50      extracted
reference filter time constant (us), own row        at least 1    1.46      1.47      1.40      1.78      1.13      schematic
bus clamp leak, bus 10 mV down (nA), own row        at most 20    0.73      1.05      7.82      0.11      1.13      schematic
pixel after a 40 uA pixel (% FS), own row           at most 0.1   0.029     0.045     0.022     0.082     0.028     extracted
held shift, 30 mV 10 ns VDD pulse (mV), own row     at most 0.3   **0.723** **0.415** 0.293     **2.09**  **1.98**  extracted
=================================================== ============= ========= ========= ========= ========= ========= ==========

Every figure is from ``signoff run signoff/coolcolumn.toml`` on commit 7e78d9a but the two model
rows, which are from ``signoff sim signoff/coolcolumn.toml model`` at the five corners on commit
b0775c3, whose core is the same (the misses are on the pending list), and the routed sequencer's
row, which is from ``signoff sim signoff/coolcolumn.toml supply_routed --corner tt`` on commit
6479725, whose column is the same. The sequencer is simulated on its kit cells extracted from their
layouts, with 2 fF of estimated wire on each net, but in that row, where it is the routed block with
each net's extracted capacitance (Sequencer place and route). The settle bench judges each
edge against the level that OUT reaches 2.25 to 3 us after it. The reference filter is in the bias
block and the clamp leak comes from the bus clamp's own bench, both on schematics. The sequencer's
rows are in Sequencer timing.

Sequencer timing
----------------

======================================== ============ ============================================
Quantity                                 Value        Condition
======================================== ============ ============================================
clock period                             10 ns        100 MHz
pixel period                             10 clocks    track high for 8, low for 2
test, row_sel_in setup to period start   2 ns         required, hold 0 ns
clock to output                          0.59-1.26 ns transistor level, 20 fF load (Sequencer)
worst setup slack, routed                0.3268 ns    sky130hd slow and fast Liberty, 5% derate
worst hold slack, routed                 0.2351 ns    the same
router violations                        0            the same run
routed area                              719 um2      50 by 50 um core, 58 cells without fill
clk load, routed                         19 fF        11 fF of pins, 8 fF of wire, no clock buffer
======================================== ============ ============================================

The slack and violations are from the seq_flow bench (the stock OpenROAD flow on sky130hd), run by
``signoff sim signoff/coolcolumn.toml seq_flow`` on commit 6479725.
The self-checking bench around the sequencer and the real-number model (seq_bench, Icarus) found
0 failed checks and 0 unknown outputs after reset, on the RTL and on the
synthesised gate netlist.

Supply current and area
-----------------------

The column draws 389.6 uA from vdd and vddd at tt with the pixel dark and the test DAC off,
sequencer included, on its kit cells extracted from their layouts. With the sequencer as its routed
block (the flow's final netlist, each net with its capacitance from the flow's extraction, on the
same extracted cells) it draws 391.2 uA, 370.5 uA of it from vdd and 20.7 uA from vddd (a copy of
the supply_routed deck that writes both supplies, commit 6479725, outside CI). The clock driver
outside the column charges clk's routed 19 fF, 3.5 uA at 100 MHz and 1.8 V, which neither figure
counts, as it counts neither the pixel nor the tester's references. The drawn core (coa, with its
booster, auxiliary amplifiers and bus clamp) covers 104,854 um2 (``signoff run signoff/coa.toml``,
DRC clean, LVS matched). The routed sequencer takes 719 um2.

Supply rejection
----------------

The output current into the load moves by 0.04 to 0.3 nA per mV of VDD below 300 kHz, 1.8 to 5.0
nA/mV at 1 MHz and 34 to 61 nA/mV at 10 MHz, with a peak of 165 to 228 nA/mV near 50 MHz, over the
pixel dark and at 20 uA at tt and ss_hot_rhigh_clow (rejection bench, ``make plots``, core
extracted, commit b011ca6). A 30 mV, 10 ns pulse on VDD 40 ns into track at 20 uA moves the held
value by 0.685 mV at tt and 0.026 mV at ss_hot_rhigh_clow (disturb bench, same runs), and by 0.29
to 2.09 mV at the five corners on the core of commit 7e78d9a, against the 0.3 mV that the project
holds itself to. The curves were not drawn again on that core.

Typical curves
--------------

The curves below are drawn by ``make plots`` (``scripts/plots.py``) from ``signoff sim`` runs with
the core extracted. Each picture has a text file beside it in ``doc/plots/`` with the commands and
the figures of its runs.

.. figure:: plots/settle.png

   OUT at the 20 uA step, both edges, at tt and at the two slow hot corners (settle bench). The
   lower plots show the error in percent of the step against the 0.1% band and the 80 ns limit.

.. figure:: plots/loop.png

   Gain and phase of the main loop, broken at the bus, at 0 and 20 uA, tt (loop bench).

.. figure:: plots/rejection.png

   Output current per volt on VDD from 10 kHz to 100 MHz, pixel dark and at 20 uA, at tt and
   ss_hot_rhigh_clow (rejection bench).

.. figure:: plots/spectrum.png

   Spectrum of the output current for a 1 MHz sine from 1 to 19 uA at the bus, tt (thd bench).

.. figure:: plots/transfer.png

   Transfer curve of the real-number model, settled and held at 10 MHz, and the held curve less the
   settled line (``make model-transfer`` with the parameters of the model bench at tt). This curve is
   from the model, not the transistors.

.. figure:: layout.png

   The drawn core (coa) with its booster, auxiliary amplifiers and bus clamp (``make layout``).

Known limits
------------

Two rows of the specification are not met, and two targets of the plan. Each stands in
``signoff/pending`` with its reason, and the Design failures and Offset budget documents record the
attempts.

* Model agreement at ss_cold, 16.8% against 10%, on the falling edge (51.1 against 61.5 ns). The
  transistors' fall carries more tail than their rise and bumps 0.002% over the 0.1% band at 60
  ns, where the model's slow and mid parts, linear in the signal, leave it inside the band.
* Supply disturbance at four corners, 0.41 to 2.09 mV against 0.3 mV (0.29 mV at ss_hot_rlow_chigh).
  The pulse enters through the feedback pfet mirror's source-gate voltage, and OUT rings until the
  end of track.
* The drawn core is 104,854 um2, against the plan's 40,000, and its signal nets miss the plan's
  wiring budget (Layout of the amplifier core). Every coupling from a swinging net to a slow bias
  node is under 2 fF.

The offset sigma is met at 75.9 to 89.4 nA with 30 samples; 100 samples of the schematic at
ff_cold give 96.4 nA (Offset budget). Every crossing row is met (``make crossings``, Crossings), the
least main-loop margin being 55.9 degrees at ff, 1.89 V, 85 C with the passives low.

The main loop crosses unity at 15.6 to 24.3 MHz on the extracted core, below the 22 MHz that the
plan budgets at four corners, with 61.3 to 70.8 degrees of margin. The noise of the column was
not simulated.
