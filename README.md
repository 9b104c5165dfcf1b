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
signoff/coolcolumn.toml` inside `.ci/run` on a clean clone of commit b011ca6 with the shared
documents beside it, whose verdicts were `SIGNOFF PASS` for coa and `SIGNOFF OPEN` for the column;
all three planted faults of the column and the layout fault of coa were caught. Each entry is the
worst value at that corner, over both edges, the pixel currents or every loop, as the row asks
(`scripts/results.py` on that run's values). Mismatch rows are the sigma of 30 samples and run at
four corners. A figure in bold misses and stands in `signoff/pending`.

| Row | Limit | tt | ss_hot_rhigh_clow | ss_hot_rlow_chigh | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| settling to 0.1%, 20 uA step, 600 ns after each edge (ns) | at most 80 | 62.8 | 72.3 | 55.4 | 72.4 | 59.9 |
| main loop phase margin (deg) | at least 55 | 63.7 | 60.6 | 67.3 | 65.2 | 59.9 |
| main loop crossing, least (MHz), and least over most | | 25.0, 0.91 | 22.7, 0.93 | 18.9, 0.93 | 25.8, 0.81 | 26.7, 0.91 |
| auxiliary and booster loop margins (deg) | at least 45 | 53.4 | 58.3 | 65.6 | 45.4 | 54.8 |
| start-up from a 1 us ramp (us) | at most 10 | 1.835 | 1.935 | 1.935 | 1.935 | 1.735 |
| bus shift, 0 to 20 uA (mV) | at most 10 | 1.24 | 1.53 | 1.74 | 1.05 | 1.23 |
| THD, 1 to 19 uA at 1 MHz (dB) | at most -50 | -57.0 | -56.5 | -55.1 | -53.7 | -58.3 |
| offset sigma (nA) | at most 100 | 81.4 | 72.7 | | 85.1 | 87.3 |
| gain error sigma (%), stretch | at most 0.5 | 0.457 | 0.418 | | 0.478 | 0.485 |
| supply current, dark, DAC off (uA) | at most 400 | 365.5 | | | | |
| readout error at 10 MHz (% of full scale) | at most 0.1 | 0.074 | 0.064 | 0.059 | 0.051 | 0.060 |
| smallest test-mode step (LSB) | at least 0.5 | 0.978 | 0.976 | 0.977 | 0.974 | 0.977 |
| model settling against the transistors (%), model | at most 10 | **24.4** | **20.1** | **15.4** | 9.4 | **10.9** |
| model settling (ns), model | at most 88 | 72.0 | 83.4 | 65.5 | 65.8 | 54.1 |
| sequencer bench failures and unknown outputs after reset | 0 and 0 | 0, 0 | | | | |
| routed sequencer: setup and hold slack (ns), violations | at least 0, 0 | 0.0985, 0.0951, 0 | | | | |
| least current of the nfet cascodes, 0 to 20 uA (uA), own row | at least 1 | 1.52 | 1.56 | 1.56 | 1.51 | 1.49 |
| reference filter time constant (us), own row | at least 1 | 1.46 | 1.48 | 1.40 | 1.78 | 1.13 |
| bus clamp leak, bus 10 mV down (nA), own row | at most 20 | 0.73 | 1.05 | 7.82 | 0.11 | 1.13 |
| pixel after a 40 uA pixel (% of full scale), own row | at most 0.1 | 0.016 | 0.059 | 0.097 | **0.137** | 0.032 |
| held value after a 30 mV, 10 ns VDD pulse (mV), own row | at most 0.3 | **0.685** | 0.026 | 0.027 | **2.33** | **1.81** |

The reference filter is in the bias block and the clamp leak comes from the bench of the bus clamp
alone, both schematics. The sequencer's rows have no corner: its bench runs in Icarus and its flow
times the kit's slow and fast Liberty with a 5% derate. The core alone (`signoff run
signoff/coa.toml`, same run): DRC clean in the kit's KLayout deck and Magic's full rules, LVS
matched, 99,608 um2, loop_pm 59.6 degrees worst at ff_cold. The quiescent current of the class AB
stage is 5.10 to 5.25 uA dark and 4.95 to 5.12 uA 100 ns after a 20 uA to dark step (cascode bench).
Outside CI, the crossings (Crossings) meet every judged row but the booster loop at the two cold
crossings at 1.89 V with the passives high (42.2 and 43.6 degrees), and the core's area and wiring
miss the plan's layout targets; both stand in the pending list.

### CI time

That `.ci/run` took 1109 s of wall time (18.5 minutes) on this machine's 8 cores, and 119.9
CPU-minutes of user and system time (`/usr/bin/time -v` around it, package installation included;
`times` in the script gave the same). The script samples the CPU time of every process under the
clone (`scripts/cpu_time.py`); summed per bench and corner from that run's record, with a process
that had exited counted once (a fix made after the run), it comes to 114.2 CPU-minutes:

| Bench | tt | ss_hot_rhigh_clow | ss_hot_rlow_chigh | ss_cold | ff_cold | all |
|---|---|---|---|---|---|---|
| readout | 7.94 | 7.99 | 7.45 | 8.32 | 7.57 | 39.27 |
| startup | 5.40 | 4.46 | 4.57 | 5.50 | 5.61 | 25.54 |
| testmode | 2.22 | 1.98 | 1.97 | 2.35 | 2.29 | 10.82 |
| match, 30 samples | 1.98 | 1.68 | | 1.91 | 2.04 | 7.60 |
| model | 0.59 | 0.62 | 0.62 | 0.63 | 0.63 | 3.08 |
| loop | 0.52 | 0.53 | 0.50 | 0.61 | 0.53 | 2.69 |
| aux | 0.55 | 0.55 | 0.52 | 0.53 | 0.57 | 2.72 |
| cascode | 0.58 | 0.48 | 0.50 | 0.57 | 0.56 | 2.70 |
| overload | 0.48 | 0.51 | 0.39 | 0.40 | 0.41 | 2.18 |
| settle | 0.25 | 0.40 | 0.25 | 0.22 | 0.34 | 1.45 |
| disturb | 0.27 | 0.27 | 0.22 | 0.25 | 0.25 | 1.26 |
| bus, clamp, thd, references | 0.60 | 0.52 | 0.49 | 0.65 | 0.61 | 2.86 |
| supply | 2.61 | | | | | 2.61 |
| seq_flow | 0.90 | | | | | 0.90 |
| aux under fault_circuit | 0.52 | 0.55 | 0.43 | 0.53 | 0.50 | 2.52 |
| model under fault_circuit_model | 0.65 | 0.70 | 0.56 | 0.60 | 0.61 | 3.12 |
| other (Magic, KLayout, Yosys, Icarus, Python) | | | | | | 2.87 |
| all | 26.07 | 21.24 | 18.46 | 23.06 | 22.49 | 114.19 |

The coa configuration's loop runs are under loop. The longest single run is readout, about 8
minutes at each corner, so a two-core machine would take about an hour.

Two later clean-clone runs of the same benches gave other figures. Commit cfe9eef, with nothing
beside the clone, took 1335 s and 141.6 CPU-minutes while one other simulation ran on the machine.
Commit 40bd7e5, whose benches are those of b011ca6, took 1596 s and 173.1 CPU-minutes alone, with
every bench at about 1.5 times its CPU time in the first run (readout 11.7 minutes at tt). The
machine's speed varies by that much, so the budget of 150 CPU-minutes is met only on a fast run.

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
