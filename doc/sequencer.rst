Sequencer
=========

The sequencer drives the column: it opens the sample-and-hold for eight
clocks of every ten, selects the pixel row for each period and, in test
mode, steps the test DAC through its eight codes. It is synchronous
SystemVerilog (``rtl/sequencer.sv``) synthesised to sky130_fd_sc_hd cells
and runs on VDDD, which equals VDD at every corner (1.71 to 1.89 V).

Design
------

A four-bit counter ``phase`` counts the clocks of a period in a cyclic
Gray code, 0000 0001 0011 0010 0110 0111 0101 0100 1100 1000, so one of
its flip-flops toggles on each clock. Its top bit is low for the first
eight codes, so the ``track`` flip-flop holds that bit inverted and is
part of the counter. An unused code goes to the last one. The period
start edge S is the rising CLK edge on which ``phase`` goes from its last
code (9) to its first (0). On S the sequencer

* sets ``track`` high,
* samples ``test`` and ``row_sel_in``,
* loads ``row_sel`` with the sampled ``row_sel_in``, or 0 if the sampled
  ``test`` is high,
* loads ``dac_code``: 0 if the sampled ``test`` is low, 0 if ``test`` was
  low at the previous S, else the previous code plus one, wrapping from 7
  to 0.

``track`` falls on the eighth rising edge after S (phase 8) and stays low
for two clocks.

The eight flip-flops that load only on S (``test`` sampled, ``row_sel``
and ``dac_code``) are clocked through the kit's integrated clock gate,
sky130_fd_sc_hd__dlclkp_1, whose enable is ``phase`` at its last code.
They see one clock edge a period, and only the four counter flip-flops
and the gate's latch run at 100 MHz. Every output is a flip-flop output,
so no output glitches. ``track`` changes one clock-to-output delay after
an edge, and ``row_sel`` and ``dac_code`` one clock-gate delay later.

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
clock to output                           0.59-1.26 ns  transistor level, 20 fF load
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
The placed and routed block, with its extracted wiring and a 5% derate, meets
the table's setup, hold, recovery and removal times at both of these
views (Sequencer place and route).

Loads
-----

========================  =====================================
Pin                       Load or drive (tt, liberty)
========================  =====================================
clk                       11 fF, 4 flip-flops and the clock gate;
                          19 fF routed, with 8 fF of wire
rst_n                     43 fF
test                      14 fF
row_sel_in[i]             1.5 fF
outputs                   sky130_fd_sc_hd__dfrtp_1 Q, at most 0.17 pF
========================  =====================================

An output line longer than that limit needs a kit buffer outside the block.
The routed block has no buffer on clk (Sequencer place and route), so the
chip's clock driver charges the routed 19 fF itself, 3.5 uA at 100 MHz and
1.8 V.

Implementation
--------------

The tt liberty maps the logic onto 34 cells, 434 um2: 12 dfrtp_1
flip-flops (``phase`` resets to its last code, 1000, with ``track`` low),
the clock gate sky130_fd_sc_hd__dlclkp_1, instantiated in the RTL, and 21
gates. There are no constant drivers and no latches outside the clock
gate.

Build (``make build/sequencer.spice``):

.. code-block:: sh

   mkdir -p build
   TMPDIR=/tmp yosys -q -l build/sequencer_synth.log -c scripts/synth.tcl
   python3 scripts/json_spice.py build/sequencer.json -o build/sequencer.spice \
       --ports "clk rst_n test row_sel_in row_sel dac_code track" --wire-load 2

``scripts/synth.tcl`` reads the RTL with read_slang, maps the flip-flops
with dfflibmap and the logic with abc onto the tt liberty, keeps
power-gating and probe cells out, and writes ``build/sequencer.v``. It then
reads that netlist back, with the liberty cells as black boxes, and writes
it as Yosys JSON (``build/sequencer.json``), so the Verilog and SPICE views
share their net and instance names.

``scripts/json_spice.py`` writes the SPICE subcircuit from the JSON. Each
cell becomes one ``x`` instance with its pins in the order of the cell's
``.subckt`` line in the kit's cell SPICE, VPWR and VPB on ``vddd`` and VGND
and VNB on ``vss``. A bit of a vector takes its index as a suffix
(``row_sel_in0``), and a port's name is used before any other name of the
same net. The script stops with an error on a cell that the kit SPICE
lacks, a supply or unknown pin in the netlist, an unconnected input, a
constant on a pin, a port order that does not name each port once, and
node names that are equal when case is ignored. Driven and undriven nets
are checked by ``check -assert`` in the synthesis script. ``--wire-load``
puts an estimated wire capacitance on every signal net: 2 fF, above the
mean net capacitance of the routed block (1.64 fF over its 67 nets in the
flow's ``6_final.spef``, Sequencer place and route).

The kit's cell SPICE carries neither junction areas nor wiring. ``make
build/sequencer_cells.spice`` extracts every kit cell that the netlist
uses from its own layout (``signoff extract``, capacitance only) into one
file, and every transistor-level bench simulates the sequencer on those
cells (``signoff/coolcolumn.toml``). The file is generated, not committed.
``tests/test_json_spice.py`` tests it on a small netlist in ``tests/cases``.

Verification
------------

Testbench
~~~~~~~~~

``benches/seq_bench.sv`` is a self-checking testbench around the sequencer
and the column's real-number model (``model/column_model.sv``, at its
default tt parameters). ``benches/seq_bench.sh`` runs it in Icarus twice,
on the RTL and on ``build/sequencer.v``, both with the kit's functional
cell models (``primitives.v`` and ``sky130_fd_sc_hd.v`` with
``-DFUNCTIONAL``), which the RTL needs for its clock gate. The RTL run
has no cell delay; the netlist run has ``-DUNIT_DELAY=#1``, so every
flip-flop and the clock gate switch 1 ns after their clock edge and gates
have no delay. It is the ``seq_bench`` command of
``signoff/coolcolumn.toml``. Each run prints ``failures`` for the
specification's logic_bench row and ``unknown_outputs`` for its
logic_reset row, and both must be 0. The script exits non-zero when a
netlist does not compile, a run stops, or a run does not print both
counts. The testbench stops itself after 10 us of simulated time without
printing counts.

The testbench keeps its own count of periods. The first rising CLK edge
after the release of ``rst_n`` is a period start S, and S recurs every ten
clocks. On each S it takes the ``test`` and ``row_sel_in`` that it drives
and works out ``row_sel``, ``dac_code`` and ``track`` for the period. The
outputs are sampled on every falling CLK edge, and the held output of the
model 0.5 ns before the next S. A check is counted once, when its period
ends, and fails if any of its samples differs. A kind of check that was
never made counts as one more failure.

The stimulus, with a 100 MHz clock and the first S at 35 ns:

* ``rst_n`` low from 1 ns and released at 32 ns, with ``test`` and
  ``row_sel_in`` unknown until 20 ns
* with TEST low, ``row_sel_in`` changed in mid-period, 2 ns before S, and
  0.1 ns after S
* TEST raised in mid-period for ten periods, lowered in mid-period, and
  raised again 2 ns before S
* ``rst_n`` pulled low 43 ns into a period with TEST high and released
  3 ns before a clock edge, then a full sweep of the codes and the wrap.

===================================================================  ============
Check                                                                Made per run
===================================================================  ============
``track`` high on clocks 0 to 7 and low on 8 and 9 of every period   30
``row_sel`` equals ``row_sel_in`` taken on S, TEST low               5
``row_sel_in`` changed 2 ns before S is taken on that S              2
``row_sel_in`` changed 0.1 ns after S waits for the next period      1
``row_sel`` is 0, TEST high                                          22
``dac_code`` is 0, TEST low                                          8
TEST raised in mid-period, code 0 in the first full TEST period      1
TEST raised 2 ns before S, code 0 in that period                     1
TEST high through reset, code 0 in the first period                  1
``dac_code`` steps by one, TEST high                                 17
``dac_code`` wraps from 7 to 0                                       2
held output above that of the code before it                         17
all outputs 0 in reset, from 2 ns after ``rst_n`` falls              2
===================================================================  ============

The first sample of each reset is taken 2 ns after ``rst_n`` falls and
before the next clock edge, so the reset check covers the asynchronous
clear.

Reset test
~~~~~~~~~~

From 2 ns after ``rst_n`` first falls (3 ns, before the first clock edge)
to the end of the run, each of the eight output bits (``row_sel``,
``dac_code``, ``track``) is tested for X or Z whenever an output changes
and on every falling CLK edge. ``unknown_outputs`` is the number of output
bits that were ever unknown. The inputs are unknown during the first part
of the reset, so the reset values do not depend on them.

Results
~~~~~~~

``signoff sim signoff/coolcolumn.toml seq_bench --corner tt``, with the
model of commit 7875e90 at its default parameters:

===========================  ========  ===============  ============
Netlist                      failures  unknown_outputs  checks made
===========================  ========  ===============  ============
RTL                          0         0                109
synthesised, kit cells       0         0                109
===========================  ========  ===============  ============

The model's held outputs at the end of each hold in the first sweep, the
same on both netlists:

====  ======  ======  ======  ======  ======  ======  ======  ======
Code  0       1       2       3       4       5       6       7
====  ======  ======  ======  ======  ======  ======  ======  ======
V     0.5511  0.5885  0.6260  0.6635  0.7010  0.7385  0.7760  0.8135
====  ======  ======  ======  ======  ======  ======  ======  ======

The planted fault ``fault_logic`` (``tests/faults/test_every_clock.patch``)
samples TEST on every clock. TEST raised in mid-period then starts the
sweep at code 1, and every later code of that sweep is one ahead.
signoff's faults check, run on the two logic rows alone, plants it in a copy, rebuilds ``build/sequencer.v``
(``make build/sequencer.v``) and runs seq_bench, which reads 11 failures
on each netlist: the mid-period entry, eight code steps, the wrap, and the
held output of the period that expects code 7, in which the sequencer has
already wrapped to code 0 and the output falls.

Transistor level
~~~~~~~~~~~~~~~~

``tests/sequencer_smoke.sp`` runs the netlist at transistor level on the
kit cells extracted from their layouts, with CLK, ``rst_n`` and ``test`` through sky130_fd_sc_hd__buf_2,
``rst_n`` released at 35 ns, ``test`` high and ``row_sel_in`` at 1010. It
checks that all outputs are low in reset, that the first period starts on
the edge at 40 ns, the codes 0 to 7 and the wrap to 0 in nine periods with
``row_sel`` low, and ``track`` high 80 ns and low 20 ns, and prints
``failures``.

====================  ==========  ==========  ==========  ==========  ========
Corner                track high  track low   clk to      clk to      failures
                                              track       dac_code
====================  ==========  ==========  ==========  ==========  ========
tt, 1.8 V, 27 C       79.94 ns    20.06 ns    0.59 ns     0.93 ns     0
ss, 1.71 V, 85 C      79.96 ns    20.04 ns    0.81 ns     1.26 ns     0
====================  ==========  ==========  ==========  ==========  ========

A run of 1 us takes about 31 s of one core at tt. The tt row is from
``make smoke`` on the netlist written by ``scripts/json_spice.py``, the ss
row from a copy of the deck with the ss models, 1.71 V and 85 C. The
clock gate puts its own delay, about 0.35 ns at tt, between ``track`` and
the other outputs.

In the column's testmode bench the sequencer is this netlist on the kit
cells extracted from their layouts. The signoff run of commit 7e78d9a,
with the core extracted, gives min_step_lsb = 0.977 at tt and at least
0.974 at the five corners.
