# coolcolumn

coolcolumn is one column of a current-mode readout for the line sensor of a spectral-domain OCT
chip, on SKY130 at transistor level. A pixel sinks 0 to 20 uA from a 2 pF column bus. A current
amplifier holds the bus near 0.6 V and copies the pixel current into a 15 kOhm poly load, and a
sample-and-hold stores the load voltage on a MIM capacitor. A 20 uA step settles to 0.1% within 80 ns,
so the sensor reads one pixel every 100 ns (10 MHz). The amplifier's class AB current output stage
has cascoded mirrors whose cascodes are gain-enhanced by single-stage differential-pair auxiliary
amplifiers.

```
 pixels (row_sel[3:0]) ---- bus ladder, 2 pF ----+---- in_sense, in_force     coa      out ----+---- 15 kOhm poly ---- VREFL
                                                  |     booster on M1, node A, class AB      |
 test DAC (code[2:0], ITREF) --------------------+     output mirrors, aux_p and aux_n      +---- transmission gate ---- C_hold ---- hold
                                                        bias from IREF, VBUS                             ^ track
 sequencer (clk, rst_n, test, row_sel_in[3:0]) ---> row_sel[3:0], code[2:0], track
```

## Results

The datasheet (Datasheet, `doc/datasheet.rst`) gives the pins, operating conditions, curves and
known limits. Every figure below is from the column with the amplifier core (coa) extracted from its
layout (capacitance only) and every other block as its schematic, made by `signoff run
signoff/coolcolumn.toml` inside `.ci/run` on a clean clone of commit e03d29c, whose verdicts were
`SIGNOFF PASS` for coa and `SIGNOFF OPEN` for the column; all three planted faults of the column
and the layout fault of coa were caught. Each
entry is the worst value at that corner, over both edges, the four pixel currents or every loop, as
the row asks. Mismatch rows are the sigma of 30 samples. A figure in bold misses and stands in
`signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| settling to 0.1%, 20 uA step (ns) | at most 80 | 68.9 | 75.5 | 72.8 | 62.9 |
| main loop phase margin (deg) | at least 55 | 71.1 | 74.1 | 75.0 | 67.0 |
| auxiliary and booster loop margins (deg) | at least 45 | 51.5 | 52.5 | 51.2 | 51.1 |
| start-up from a 1 us ramp (us) | at most 10 | 1.835 | 1.935 | 2.035 | 1.735 |
| bus shift, 0 to 20 uA (mV) | at most 10 | 1.23 | 1.66 | 1.18 | 1.11 |
| THD, 1 to 19 uA at 1 MHz (dB) | at most -50 | -62.5 | -64.6 | -63.9 | -62.2 |
| offset sigma (nA) | at most 100 | 71.3 | 63.2 | 73.1 | 77.3 |
| gain error sigma (%), stretch | at most 0.5 | 0.447 | 0.406 | 0.463 | 0.474 |
| supply current, dark, DAC off (uA) | at most 400 | 358.7 | | | |
| readout error at 10 MHz (% of full scale) | at most 0.1 | **0.111** | 0.065 | 0.029 | 0.070 |
| smallest test-mode step (LSB) | at least 0.5 | 0.978 | 0.977 | 0.979 | 0.977 |
| model settling against the transistors (%), model | at most 10 | 3.1 | 9.8 | 9.7 | **11.0** |
| model settling (ns), model | at most 88 | 64.5 | 77.2 | 75.5 | 59.0 |
| sequencer bench failures and unknown outputs after reset | 0 and 0 | 0, 0 | | | |
| routed sequencer: setup and hold slack (ns), violations | at least 0, 0 | 0.0985, 0.0951, 0 | | | |
| reference filter time constant (us), own row | at least 1 | 1.46 | 1.86 | 1.78 | 1.13 |
| bus clamp leak, bus 10 mV down (nA), own row | at most 20 | 0.73 | 1.05 | 0.11 | 1.13 |
| pixel after a 40 uA pixel (% of full scale), own row | at most 0.1 | 0.082 | 0.065 | **0.107** | 0.034 |
| held value after a 30 mV, 10 ns VDD pulse (mV), own row | at most 0.3 | **2.90** | **3.21** | **4.16** | 0.13 |

The reference filter is in the bias block and the clamp leak comes from the bench of the bus clamp
alone, both schematics. The sequencer's rows have no corner: its bench runs in Icarus and its flow
times the kit's slow and fast Liberty with a 5% derate. The core alone (`signoff run
signoff/coa.toml`): DRC clean in the kit's KLayout deck and Magic's full rules, LVS matched, 6.4 pF
of extracted wiring, 152,130 um2, loop_pm 67.0 degrees at ff_cold. Figures of the schematic alone
are in Current amplifier core, Offset budget, Headroom and Crossings.

Readout at tt, overload at ss_cold, the supply-disturbance row at three corners and the model's
agreement at ff_cold miss, and stand in `signoff/pending` with their attempts in Design failures.
The pending list also holds settling at two crossings outside CI (Crossings).

On this machine (8 cores) that `.ci/run`, package installation included, took 4052 s, while a
second `.ci/run` of the same commit in a clone with nothing beside it ran at the same time (4007 s,
the same verdicts). The last run alone on the machine, on commit 74cba16 before the model, the
sequencer's bench and its flow, took 1824 s, already above the 30 minutes that CI aims at. The
longest benches are readout, overload, disturb, startup and testmode, 4 to 8 minutes a corner each.

## Use

The project needs the kit at `$PDK_ROOT` (sky130A), ngspice 45, Yosys with the sky130_fd_sc_hd
library, Magic, Netgen and KLayout for the drawn core, Icarus Verilog for the model and the
sequencer's bench, OpenROAD-flow-scripts at `$FLOW_HOME` for the sequencer's flow, Python 3 with
NumPy and pytest, and
`signoff`, the project's sign-off tool, which must be installed on the machine. Only a run whose
last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list, `signoff/pending`.

```
make test       # measurement tests, the drawn core, then signoff run on each configuration
make readout    # the column reading a pixel sequence at tt, with the held values
make readout-mismatch    # the same sequence with five mismatch seeds at tt and ss_cold, outside CI
make crossings  # each block's shortest bench at the crossing corners, outside CI
make plots      # the datasheet's plots, outside CI
make model-transfer model-sequence    # long records with the real-number model, outside CI
```

`make` alone synthesises the sequencer with Yosys and writes its transistor-level netlist to
`build/sequencer.spice`. `make layout` draws the core into `build/layout/coa.gds` and renders
`doc/layout.png`. `make sim BENCH=settle CORNER=tt` runs one bench at one corner. CI (`.ci/run`)
installs what it needs, runs `make test`, prints the pending list and fails unless each
configuration's verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`.

## Contents

| Path | Content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: pixel, coa with booster, aux_p, aux_n and bus_clamp, bias, sample_hold, test_dac, and column, the level above |
| `rtl/sequencer.sv` | the sequencer: period counter, track strobe, row selects and the test sequence |
| `model/column_model.sv` | the timed real-number model of the column, with its bench and long records in `benches/model/` (`make model-transfer`, `make model-sequence`) |
| `benches/` | plain ngspice decks, one a specification row, their scripts in `benches/post/`, and the bench models (bus ladder, photodiode, tester sources) in `benches/models/` |
| `measure/` | the measurements that the bench scripts use (settling, loop gain by double injection, THD, slope, start-up, readout error, the model's parameters), with tests in `tests/` |
| `layout/coa.tcl` | the Magic script that draws coa from the kit's device generators (`make layout`), and `layout/render.py`, which renders doc/layout.png |
| `signoff/` | the column's configuration (kind models), the core's (kind analog), the locked limits and the pending list |
| `flow/` | the sequencer's configuration, constraints and scripts for the stock OpenROAD flow, run by the `seq_flow` bench |
| `crossings/` | the configurations of the crossing corners and of the readout with mismatch seeds, outside CI (`make crossings`, `make readout-mismatch`) |
| `scripts/` | the sequencer's netlist writer, the headroom and offset-group runs, the plots, the layout's wiring table, the results table and the CPU time of CI per bench and corner |
| `tests/faults/` | the planted faults, each a patch with its first lines saying that it is a deliberate test bug |
| `doc/plots/` | the datasheet's plots with their captions, generated by `scripts/plots.py` (`make plots`) |
| `doc/` | Datasheet, Current amplifier core, Layout of the amplifier core, Plain blocks of the column, Crossings, Sequencer, Sequencer place and route, Real-number model, Measurement, Offset budget, Headroom, Design review, Design failures |

## Departures from the plan

- The booster's gain is about 12, not 16, since 16 left the booster loop at 40 degrees at ss_cold.
  Its output level is set by a sink whose gate comes from a replica, not by diode loads.
- The input stage carries 15 uA, not 10 uA, so that node A is not slew-limited on the step to dark.
  Its local pfet reference line is bypassed to vdd by 10 pF of MIM, which removed a slow tail of 0.1
  to 0.2% of the step after each edge (Design failures, Slow tail after each step).
- The auxiliary amplifiers cross unity at 7 to 20 MHz, not three times the main loop's crossing as
  the plan budgets; their margins are 58 to 84 degrees on the schematic, and smaller compensation
  capacitors did not change the settling.
- The bus clamp never conducts in the overload row: the core's node A clamp lets M1 supply the
  excess, so the bus falls only about 30 mV.
- The core is drawn as one row of device columns under a band of metal-4 lines, repacked, at 99,608
  um2 against the plan's 40,000, and its signal nets miss the plan's wiring budget (Layout of the
  amplifier core); the two-dimensional floorplan that the plan asks for is not drawn.
