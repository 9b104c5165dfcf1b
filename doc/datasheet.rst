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
bus        inout     column bus; pixels and the test DAC sink their current here, held near VDD/3
out        output    load voltage, VREFL plus the pixel current times 15 kOhm
hold       output    held output, on a 200 fF MIM capacitor
vrefl      output    bottom of the load, 0.306 VDD; a converter samples hold against it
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

Each entry is the worst value at that corner over both edges, the four pixel currents or every
loop, as the row asks. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, resistors and
capacitors high), ss_cold (1.71 V, 0 C, high) and ff_cold (1.89 V, 0 C, low). Unless a row says
otherwise, the amplifier core (coa) is extracted from its layout (capacitance only) and every other
block is its schematic. Mismatch rows are the sigma of 30 fixed-seed samples. A figure in bold
misses its limit and stands on the pending list (Known limits).

=================================================== ============= ========== ========== ========== ========== ==========
Row                                                 Limit         tt         ss_hot     ss_cold    ff_cold    Source
=================================================== ============= ========== ========== ========== ========== ==========
settling to 0.1%, 20 uA step, both edges (ns)       at most 80    68.9       75.5       72.8       62.9       extracted
main loop phase margin, 0 to 20 uA (deg)            at least 55   71.1       74.1       75.0       67.0       extracted
auxiliary and booster loop margins (deg)            at least 45   51.5       52.5       51.2       51.1       extracted
start-up from a 1 us supply ramp (us)               at most 10    1.835      1.935      2.035      1.735      extracted
bus shift, 0 to 20 uA (mV)                          at most 10    1.23       1.66       1.18       1.11       extracted
THD, 1 to 19 uA at 1 MHz (dB)                       at most -50   -62.5      -64.6      -63.9      -62.2      extracted
offset sigma, 30 samples (nA)                       at most 100   71.3       63.2       73.1       77.3       extracted
gain error sigma, 30 samples (%), stretch           at most 0.5   0.447      0.406      0.463      0.474      extracted
supply current, dark, DAC off (uA)                  at most 400   358.7                                       extracted
readout error at 10 MHz (% of full scale)           at most 0.1   **0.111**  0.065      0.029      0.070      extracted
smallest test-mode step (LSB)                       at least 0.5  0.978      0.977      0.979      0.977      extracted
model settling against the transistors (%)          at most 10    3.1        9.8        9.7        **11.0**   model
model settling (ns)                                 at most 88    64.5       77.2       75.5       59.0       model
reference filter time constant (us), own row        at least 1    1.46       1.86       1.78       1.13       schematic
bus clamp leak, bus 10 mV down (nA), own row        at most 20    0.73       1.05       0.11       1.13       schematic
pixel after a 40 uA pixel (% FS), own row           at most 0.1   0.082      0.065      **0.107**  0.034      extracted
held shift, 30 mV 10 ns VDD pulse (mV), own row     at most 0.3   **2.90**   **3.21**   **4.16**   0.13       extracted
=================================================== ============= ========== ========== ========== ========== ==========

Every figure is from ``signoff run signoff/coolcolumn.toml`` inside ``.ci/run`` on a clean clone of
commit e03d29c (verdict SIGNOFF OPEN, the misses on the pending list). "Extracted" means the core extracted and the other
blocks as schematics. The reference filter is in the bias block and the clamp leak comes from the
bus clamp's own bench, both on schematics. The sequencer's rows are in Sequencer timing.

Sequencer timing
----------------

======================================== ============ ============================================
Quantity                                 Value        Condition
======================================== ============ ============================================
clock period                             10 ns        100 MHz
pixel period                             10 clocks    track high for 8, low for 2
test, row_sel_in setup to period start   2 ns         required, hold 0 ns
clock to output                          0.39-0.61 ns transistor level, 20 fF load (Sequencer)
worst setup slack, routed                0.0985 ns    sky130hd slow and fast Liberty, 5% derate
worst hold slack, routed                 0.0951 ns    the same
router violations                        0            the same run
routed area                              848 um2      50 by 50 um core, 106 cells without fill
======================================== ============ ============================================

The slack and violations are from the seq_flow bench (the stock OpenROAD flow on sky130hd, in the same run).
The self-checking bench around the sequencer and the real-number model (seq_bench, Icarus) found
0 failed checks and 0 unknown outputs after reset, on the RTL and on the
synthesised gate netlist.

Supply current and area
-----------------------

The column draws 358.7 uA from vdd and vddd at tt with the pixel dark and the test DAC off,
sequencer included. The drawn core (coa, with its booster, auxiliary amplifiers and bus clamp)
covers 152,130 um2 and carries 6.4 pF of extracted wiring (``signoff run signoff/coa.toml``,
DRC clean, LVS matched). The routed sequencer takes 848 um2.

Typical curves
--------------

The curves below are drawn by ``make plots`` (``scripts/plots.py``) from ``signoff sim`` runs with
the core extracted. Each picture has a text file beside it in ``doc/plots/`` with the commands and
the figures of its runs.

.. figure:: plots/settle.png

   OUT at the 20 uA step, both edges, at tt and at ss_hot, the slowest corner (settle bench). The
   lower plots show the error in percent of the step against the 0.1% band and the 80 ns limit.

.. figure:: plots/loop.png

   Gain and phase of the main loop, broken at the bus, at 0 and 20 uA, tt (loop bench).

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

Five figures of the specification and one record outside CI are not met. Each stands in
``signoff/pending`` with its reason, and the Design failures document records the attempts.

* Readout at tt, 0.111% of full scale against 0.1%. OUT is within 0.19 mV of its final value 80 ns
  into track, but a pixel that follows two steps reads up to 0.15 mV further off, from a slow tail
  of the loop. The other corners meet the row.
* Overload at ss_cold, 0.107% against 0.1%. The core supplies the excess of a 40 uA pixel through
  M1 and its node A clamp, and the pixel that follows recovers just too slowly.
* Supply disturbance at tt, ss_hot and ss_cold, 2.90 to 4.16 mV against 0.3 mV. A 30 mV pulse on
  VDD during track changes the output mirrors' source-gate voltage, and the loop has not removed the
  error by the end of track. Only ff_cold meets the row.
* Model agreement at ff_cold, 11.0% against 10%. The transistors' rising edge pauses at 92% and
  approaches slowly, a small-signal response of the loop gain that the model's fitted resonant pair
  does not keep.
* Settling at two crossings outside the specification's corner table (ff and ss at 1.71 V, 85 C,
  passives low): 80.5 and 87.8 ns (``make crossings``).

The main loop crosses unity at 16.6 to 22.3 MHz on the extracted core, below the 22 MHz that the
plan budgets, with 67 to 80 degrees of margin. The noise of the column was not simulated.
