Sequencer
=========

The sequencer drives the column: it opens the sample-and-hold for eight
clocks of every ten, selects the pixel row for each period and, in test
mode, steps the test DAC through its eight codes. It is synchronous
SystemVerilog (``rtl/sequencer.sv``) synthesised to sky130_fd_sc_hd cells
and runs on VDDD, which equals VDD at every corner (1.71 to 1.89 V).

Design
------

A four-bit counter ``phase`` counts the clocks of a period, 0 to 9. The
period start edge S is the rising CLK edge on which ``phase`` goes from 9
to 0. On S the sequencer

* sets ``track`` high,
* samples ``test`` and ``row_sel_in``,
* loads ``row_sel`` with the sampled ``row_sel_in``, or 0 if the sampled
  ``test`` is high,
* loads ``dac_code``: 0 if the sampled ``test`` is low, 0 if ``test`` was
  low at the previous S, else the previous code plus one, wrapping from 7
  to 0.

``track`` falls on the eighth rising edge after S (phase 8) and stays low
for two clocks. Every output is a flip-flop output, so no output glitches
and all outputs change together, one clock-to-output delay after an edge.

Reset holds ``phase`` at 9, so the first rising edge after the release of
``rst_n`` is a period start. The first period with ``test`` sampled high
therefore has code 0, whether ``test`` rose in the middle of a period or
during reset.

Ports
-----

======================  =========  ======================================================
Port                    Direction  Function
======================  =========  ======================================================
clk                     input      100 MHz clock, rising edge active
rst_n                   input      reset, active low, asserted asynchronously
test                    input      test mode, sampled on S
row_sel_in[3:0]         input      row selects for the next period, sampled on S
row_sel[3:0]            output     row selects, change on S only
dac_code[2:0]           output     test DAC code, changes on S only
track                   output     high for phase 0 to 7 (80 ns), low for 8 and 9 (20 ns)
vddd, vss               supply     logic supply and ground of the SPICE subcircuit
======================  =========  ======================================================

The SPICE subcircuit takes its ports in the order
``clk rst_n test row_sel_in0 row_sel_in1 row_sel_in2 row_sel_in3 row_sel0
row_sel1 row_sel2 row_sel3 dac_code0 dac_code1 dac_code2 track vddd vss``.

Timing
------

All times are at the sequencer's own ports, from the 50% point of the
rising CLK edge.

========================================  ============  ============================
Quantity                                  Value         Condition
========================================  ============  ============================
clock period                              10 ns         100 MHz
period                                    10 clocks     S to next S
track high                                8 clocks      S to S + 80 ns
track low                                 2 clocks      S + 80 ns to S + 100 ns
test, row_sel_in setup to S               2 ns          required
test, row_sel_in hold after S             0 ns          required
rst_n release before S0 (recovery)        2 ns          required
rst_n release after the edge before S0    1 ns          required (removal)
clock to output                           0.39-0.61 ns  transistor level, 20 fF load
========================================  ============  ============================

Sampling. ``test`` and ``row_sel_in`` are taken on S only, the rising edge
on which ``track`` rises. A value applied at any time from S (plus the
hold time) to 2 ns before the next S takes effect on that next S and holds
for the whole period. A change inside the window from 2 ns before to S
may be taken on that S or on the next one. A driver that changes the
inputs on the falling edge of ``track``, or on any CLK edge, meets both
limits.

Reset. Driving ``rst_n`` low clears ``track``, ``row_sel``, ``dac_code``
and the sampled test bit at once, with or without a clock, and holds them
low. ``rst_n`` is released synchronously: it must rise at least 1 ns after
a rising CLK edge and at least 2 ns before the next one. That next edge,
S0, is the first period start: ``track`` rises on S0, ``row_sel`` takes
``row_sel_in`` sampled on S0 (or 0 in test mode) and ``dac_code`` is 0.
Releasing ``rst_n`` on a falling CLK edge leaves 4 ns and 3 ns of margin.
There is no reset synchroniser, because it would move S0 by two clocks.

Limits. Static timing of the netlist (OpenSTA, ideal clock, 20 fF on each
output) needs 0.92 ns of input setup and has 0.36 ns of hold margin with
the kit's ss_100C_1v60 liberty (the kit has no ss liberty at 1.71 V; this
one is slower), and 0.10 ns of hold margin with ff_n40C_1v95. Its removal time is 0.68 ns and its
recovery time 0.23 ns at ss_100C_1v60. The longest register-to-register
path is 0.93 ns against the 10 ns clock. The required values in the table
leave margin for clock skew on the chip; the hold limit of 0 ns assumes
the driver's clock skew to ``clk`` is smaller than its own clock-to-output
delay.
The placed and routed block, with its clock tree and a 5% derate, meets
the table's setup, hold, recovery and removal times at both of these
views (Sequencer place and route).

Loads
-----

========================  =====================================
Pin                       Load or drive (tt, liberty)
========================  =====================================
clk                       24 fF, 13 flip-flops
rst_n                     47 fF
test                      7 fF
row_sel_in[i]             2.5 fF
outputs                   sky130_fd_sc_hd__dfrtp_1 Q, at most 0.17 pF
========================  =====================================

An output line longer than that limit needs a kit buffer outside the block.

Implementation
--------------

The tt liberty maps the logic onto 40 cells, 493 um2: 11 dfrtp_1 and 2
dfstp_1 flip-flops (``phase`` resets to 9), and 27 gates. There are no
constant drivers and no latches.

Build:

.. code-block:: sh

   mkdir -p build
   TMPDIR=/tmp yosys -q -l build/sequencer_synth.log -c scripts/synth.tcl
   python3 scripts/spice_netlist.py build/sequencer.v -o build/sequencer.spice \
       --ports "clk rst_n test row_sel_in row_sel dac_code track"

``scripts/synth.tcl`` reads the RTL with read_slang, maps the flip-flops
with dfflibmap and the logic with abc onto the tt liberty, keeps
power-gating and probe cells out, and writes ``build/sequencer.v``.
``scripts/spice_netlist.py`` writes one ``x`` instance per cell with its
ports in the order of the kit's cell SPICE, VPWR and VPB on ``vddd``, VGND
and VNB on ``vss``. It stops with an error on any statement it does not
parse, any cell that the kit SPICE or liberty lacks, an unconnected input,
a net with other than one driver, and SPICE names that clash when case is
ignored.

Verification
------------

``tests/sequencer_smoke.sp`` runs the netlist at transistor level on the
kit cells, with CLK, ``rst_n`` and ``test`` through sky130_fd_sc_hd__buf_2,
``rst_n`` released at 35 ns, ``test`` high and ``row_sel_in`` at 1010. It
checks that all outputs are low in reset, that the first period starts on
the edge at 40 ns, the codes 0 to 7 and the wrap to 0 in nine periods with
``row_sel`` low, and ``track`` high 80 ns and low 20 ns, and prints
``failures``.

====================  ==========  ==========  ==========  ==========  ========
Corner                track high  track low   clk to      clk to      failures
                                              track       dac_code
====================  ==========  ==========  ==========  ==========  ========
tt, 1.8 V, 27 C       79.98 ns    20.02 ns    0.39 ns     0.46 ns     0
ss, 1.71 V, 85 C      79.96 ns    20.04 ns    0.53 ns     0.61 ns     0
====================  ==========  ==========  ==========  ==========  ========

A run of 1 us takes about 73 s of one core at tt, of which about 16 s
reads the models and the cell SPICE.

The RTL and the synthesised netlist (with the kit's functional Verilog
models) passed an Icarus bench against a reference model, checking reset
values, pass-through of ``row_sel_in`` sampled on S only, test entry in
the middle of a period with code 0 first, the wrap from 7 to 0, test exit
and an asynchronous reset in the middle of a period.
