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

From ``signoff sim signoff/coolcolumn.toml seq_flow`` (no corners). The flow took 83 s on two
threads and the whole bench 86 s.

=========================  ===============  ========  ========  =================
Figure                     Limit            slow      fast      printed (worst)
=========================  ===============  ========  ========  =================
setup slack (ns)           at least 0       0.0985    1.4201    0.0985
hold slack (ns)            at least 0       0.3483    0.0951    0.0951
router violations          at most 0                            0
=========================  ===============  ========  ========  =================

The worst setup path runs from ``test`` to ``test_sampled`` through a hold buffer
(sky130_fd_sc_hd__dlygate4sd3_1, 1.21 ns at the slow corner) that the repair put in for the hold
check at the fast corner, where the input may change right at the clock edge while the clock reaches
the flip-flops 0.21 ns later. The worst hold path runs from ``test`` to ``dac_code[2]`` at the fast
corner. The hold repair stopped at 0.095 ns, short of its 0.1 ns margin, with a warning. In a
separate session on the same final design with the derate set to 1.0, the slack was 0.226 ns for
setup and 0.119 ns for hold. The flow's own final report gives the same worst setup slack, 0.10 ns.

=========================  ==============================================================
Item                       Value
=========================  ==============================================================
design area                848 um2, 35% of the core
cells, without fill        106: 13 flip-flops, 35 gates, 2 inverters, 22 repair buffers,
                           4 clock buffers, 30 tap cells
fill cells                 240
clock tree                 a root and two leaf sky130_fd_sc_hd__clkbuf_8 and one dummy load,
                           0.55 ns latency at the slow corner, 0.21 ns at the fast one
wire                       1098 um on met1 to met3
=========================  ==============================================================

The repair buffers are six input and eight output port buffers, three buffers of the placement
repair and the five hold buffers. The flow synthesises the RTL with its own Yosys script into 51 cells (564 um2), where
``scripts/synth.tcl`` gives 40 cells (493 um2). The transistor-level benches simulate the latter, so
the routed netlist is not the one that they simulate.

Traps
-----

- OpenROAD 26Q2 times scenes, not corners: ``sta::find_corner`` and ``report_checks -corner`` are
  gone. ``sta::find_scene``, ``sta::worst_slack_scene`` and ``report_checks -scenes`` take their
  place.
- The flow's own final report gives one setup slack over both corners and no hold slack, hence the
  final check of its own.
- The sky130hd items of the flow's known traps concern SRAMs and sky130_fd_sc_hd__conb_1. The
  routed netlist has neither, so no padding or run-time copy is set.

The flow's GDS was not run through KLayout's or Magic's DRC, nor LVS, and the routed netlist was
not simulated.
