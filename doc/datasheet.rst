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

FIGURES_TABLE

Sequencer timing
----------------

======================================== ============ ============================================
Quantity                                 Value        Condition
======================================== ============ ============================================
clock period                             10 ns        100 MHz
pixel period                             10 clocks    track high for 8, low for 2
test, row_sel_in setup to period start   2 ns         required, hold 0 ns
clock to output                          0.39-0.61 ns transistor level, 20 fF load (Sequencer)
worst setup slack, routed                SETUP_SLACK  sky130hd slow and fast Liberty, 5% derate
worst hold slack, routed                 HOLD_SLACK   the same
router violations                        ROUTE_VIOL   the same run
routed area                              848 um2      50 by 50 um core, 106 cells without fill
======================================== ============ ============================================

The slack and violations are from the seq_flow bench (the stock OpenROAD flow on sky130hd, FLOW_RUN).
The self-checking bench around the sequencer and the real-number model (seq_bench, Icarus) found
SEQ_FAILURES failed checks and SEQ_UNKNOWN unknown outputs after reset, on the RTL and on the
synthesised gate netlist.

Supply current and area
-----------------------

The column draws SUPPLY_FIGURE from vdd and vddd at tt with the pixel dark and the test DAC off,
sequencer included. The drawn core (coa, with its booster, auxiliary amplifiers and bus clamp)
covers 134,310 um2 (``signoff run signoff/coa.toml``).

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

TRANSFER_FIGURE

.. figure:: layout.png

   The drawn core (coa) with its booster, auxiliary amplifiers and bus clamp (``make layout``).

Known limits
------------

LIMITS
