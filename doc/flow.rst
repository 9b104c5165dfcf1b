Sequencer place and route
=========================

The sequencer (``rtl/sequencer.sv``) is taken from RTL to a routed layout by the stock OpenROAD
flow (OpenROAD-flow-scripts) on its sky130hd platform. ``flow/run.sh`` runs the flow with the
design configuration ``flow/config.mk`` and the constraints ``flow/sequencer.sdc``, checks the final
design again with ``flow/final.tcl``, and prints the slack and the router's violations. It is the
command bench ``seq_flow`` of ``signoff/coolcolumn.toml``, which has no corners, because the flow
times its own slow and fast Liberty corners. The flow works in the bench's run folder, and nothing of
it is written into the source tree.

Setup
-----

==============================  ==========================================  ==========================================
Variable                        Value                                       Reason
==============================  ==========================================  ==========================================
PLATFORM                        sky130hd                                    the kit's high-density cells
SYNTH_HDL_FRONTEND              slang                                       reads the SystemVerilog as scripts/synth.tcl does
DIE_AREA, CORE_AREA             60 by 60 um, core 50 by 50 um               room for one met4 and one met5 strap of the grid
PLACE_DENSITY                   0.5
CORNERS                         slow fast                                   the flow repairs and reports both
SLOW_LIB_FILES                  sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB_FILES                  sky130_fd_sc_hd__ff_n40C_1v95.lib
HOLD_SLACK_MARGIN               0.1 ns
SKIP_CTS_REPAIR_TIMING          1                                           repair runs in POST_CTS_TCL instead
POST_CTS_TCL                    flow/post_cts.tcl                           constraints read again on the built tree
OR_SEED                         1                                           the router's only seed
NUM_CORES                       2                                           given by run.sh
CTS_ARGS                        -clk_nets clk_start,                        a tree behind the clock gate alone, so
                                -buf_list sky130_fd_sc_hd__clkbuf_2,        that clk's five sinks are driven from
                                -no_insertion_delay,                        the port; no dummy load and no delay
                                -dont_use_dummy_load, with the flow's       to balance the gate's latency, since
                                sink clustering and clock net repair        its registers share no path with the
                                                                            others
==============================  ==========================================  ==========================================

The kit has no cell Liberty at the specification's 1.71 V and 85 C, nor at 1.89 V and 0 C. The
slow view (1.60 V, 100 C) and the fast view (1.95 V, -40 C) lie outside the specification's range
on either side, so they bound it.

After clock tree synthesis, ``flow/post_cts.tcl`` sets ``::clock_tree_built``, reads the
constraints again (the flow has unset SDC_FILE by then, so the path comes as SEQUENCER_SDC), so the
clock is propagated, then runs the flow's ``repair_timing_helper`` with the hold margin and legalises
the placement. The global route step repairs once more with the same margin.

Constraints
-----------

The port times are those of the Sequencer document, counted from the clk pin.

=====================  =====================================================================
Item                   Constraint
=====================  =====================================================================
clk                    10 ns, propagated once the tree is built
test, row_sel_in[3:0]  input delay 8.0 ns late and 0.0 ns early (2 ns setup, 0 ns hold)
rst_n                  input delay 8.0 ns late and 1.0 ns early (recovery and removal)
outputs                output delay 2.0 ns late and 0.0 ns early, 20 fF load
every input            driven by sky130_fd_sc_hd__buf_2, as in the transistor-level benches
derate                 0.95 early and 1.05 late, on cells and nets (set_timing_derate)
=====================  =====================================================================

The flow writes the derate into the constraints of every step, so repair sees it too.

Final check
-----------

``flow/final.tcl`` opens ``6_final.odb`` in its own OpenROAD session with both Liberty corners and
the parasitics that the flow extracted with OpenRCX and the platform's rules (one extraction, read
at both corners). It reads the constraints with the tree built, writes the worst setup and hold
slack of each corner into ``7_final.rpt``, and runs the detailed router's rule check
(``drt::check_drc``) on the final design, whose count goes into the same report and whose list goes
into ``7_final_drc.rpt``. ``benches/post/seq_flow.py`` (``measure/flow.py``) prints the worst slack
over both corners, the count, and each corner's slack. It fails on a missing report, a missing or
repeated line, a number it cannot read, a slack of an unconstrained design, and a count that
differs from the list. The rule check was seen to count: with one cell moved onto another in a
scratch session, it listed three violations.

Results
-------

From the seq_flow bench of ``signoff sim signoff/coolcolumn.toml seq_flow`` on commit 6479725, with
the clock gate and the configuration above (no corners). The flow took 84 s on two threads.

=========================  ===============  ========  ========  =================
Figure                     Limit            slow      fast      printed (worst)
=========================  ===============  ========  ========  =================
setup slack (ns)           at least 0       0.3268    1.4919    0.3268
hold slack (ns)            at least 0       0.6295    0.2351    0.2351
router violations          at most 0                            0
=========================  ===============  ========  ========  =================

=========================  ==============================================================
Item                       Value
=========================  ==============================================================
design area                719 um2, 30% of the core
cells, without fill        58: 12 flip-flops, the clock gate, 22 gates, 20 repair buffers
                           (14 sky130_fd_sc_hd__clkdlybuf4s15_1, 6 dlygate4sd3_1),
                           3 clock buffers
clock tree                 none on clk, whose port drives four flip-flops and the gate;
                           sky130_fd_sc_hd__clkbuf_2, a root and two leaves, on the gated
                           clock (eight flip-flops)
clk load                   11.3 fF of pins (tt Liberty) and 8.07 fF of wire
wire                       804 um; 110 fF over 67 nets in 6_final.spef, 1.64 fF a net
=========================  ==============================================================

With clk given to it as well, the flow's tree synthesis built a root and two leaves on it with
either clustering setting tried, and a dummy load inverter unless told not to: three clkbuf_2 at
100 MHz, which the supply_routed bench read as 402.35 uA at tt against the limit of 400 (Design
failures, Supply current with the routed sequencer's clock tree). Without the tree, the four
flip-flops and the gate lie within 40 um of each other, so the port's own wire sets their skew. The
gated clock runs at 10 MHz, so its tree costs little. The repair buffers hold the input ports' hold
times at the fast corner. The flow synthesises the RTL with its own Yosys script, where
``scripts/synth.tcl`` gives 34 cells (434 um2).

Routed netlist in the column
----------------------------

``make`` runs ``flow/run.sh`` once more in ``build/flow`` and turns its ``6_final.v`` into
``build/sequencer_routed.spice``, the subcircuit ``sequencer_routed``. Yosys reads the netlist
against the tt Liberty and writes it as JSON with the modules of the cells it uses, and
``scripts/json_spice.py --spef`` writes each cell as for the synthesised netlist and puts on each
signal net one capacitor to vss of its total capacitance in ``6_final.spef``. The script stops on a
SPEF net that the netlist lacks or that reaches no cell, a signal net that the SPEF lacks, an unknown
name-map reference, a repeated net, and a capacitance or unit that it cannot read. An output that the
netlist leaves open gets a node of its own, with the direction taken from the cell's module. The
kit cells are extracted from their layouts as for the other netlist
(``build/sequencer_routed_cells.spice``). The supply_routed bench simulates this netlist in the column
(Datasheet, Supply current and area). Every other transistor-level bench simulates the synthesised
netlist with 2 fF of estimated wire a net.

Traps
-----

- OpenROAD 26Q2 times scenes, not corners: ``sta::find_corner`` and ``report_checks -corner`` are
  gone. ``sta::find_scene``, ``sta::worst_slack_scene`` and ``report_checks -scenes`` take their
  place.
- The flow's own final report gives one setup slack over both corners and no hold slack, hence the
  final check of its own.
- The sky130hd items of the flow's known traps concern SRAMs and sky130_fd_sc_hd__conb_1. The
  routed netlist has neither, so no padding or run-time copy is set.

The flow's GDS was not run through KLayout's or Magic's DRC, nor LVS.
