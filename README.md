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
signoff/coolcolumn.toml` on commit 25acbae, whose verdict was `SIGNOFF FAIL` only because the offset
row, a figure at its limit, missed at two corners; that row now stands in `signoff/pending` with
model agreement and supply disturbance, and all three planted faults of the column were caught.
Each entry is the worst value at that corner, over both edges, the pixel currents or every loop, as
the row asks (`scripts/results.py` on that run's values). Mismatch rows are the sigma of 30 samples
and run at four corners. A figure in bold misses and stands in `signoff/pending`.

| Row | Limit | tt | ss_hot_rhigh_clow | ss_hot_rlow_chigh | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| settling to 0.1%, 20 uA step, against the level 2.25 to 3 us after each edge (ns) | at most 80 | 49.6 | 59.0 | 60.8 | 60.2 | 52.5 |
| main loop phase margin (deg) | at least 55 | 63.6 | 61.2 | 64.8 | 68.0 | 58.5 |
| main loop crossing, least (MHz), and least over most | | 22.7, 0.91 | 20.5, 0.94 | 17.5, 0.92 | 22.9, 0.82 | 24.7, 0.91 |
| auxiliary and booster loop margins (deg) | at least 45 | 68.6 | 68.4 | 65.2 | 58.6 | 66.3 |
| start-up from a 1 us ramp (us) | at most 10 | 1.935 | 2.035 | 2.035 | 2.135 | 1.835 |
| bus shift, 0 to 20 uA (mV) | at most 10 | 1.48 | 1.82 | 2.00 | 1.29 | 1.43 |
| THD, 1 to 19 uA at 1 MHz (dB) | at most -50 | -55.8 | -55.8 | -53.3 | -52.6 | -56.8 |
| offset sigma (nA) | at most 100 | 96.2 | 87.0 | | **101.7** | **101.8** |
| gain error sigma (%), stretch | at most 0.5 | 0.334 | 0.295 | | 0.346 | 0.355 |
| supply current, dark, DAC off (uA) | at most 400 | 392.2 | | | | |
| readout error at 10 MHz (% of full scale) | at most 0.1 | 0.024 | 0.032 | 0.026 | 0.037 | 0.029 |
| smallest test-mode step (LSB) | at least 0.5 | 0.978 | 0.975 | 0.976 | 0.974 | 0.977 |
| model settling against the transistors (%), model | at most 10 | **16.6** | 8.4 | 6.3 | **33.4** | 0.7 |
| model settling (ns), model | at most 88 | 57.4 | 56.7 | 56.4 | 79.8 | 53.4 |
| sequencer bench failures and unknown outputs after reset | 0 and 0 | 0, 0 | | | | |
| routed sequencer: setup and hold slack (ns), violations | at least 0, 0 | 0.0985, 0.0951, 0 | | | | |
| least current of the nfet cascodes, 0 to 20 uA (uA), own row | at least 1 | 1.52 | 1.56 | 1.56 | 1.51 | 1.50 |
| reference filter time constant (us), own row | at least 1 | 1.46 | 1.47 | 1.40 | 1.78 | 1.13 |
| bus clamp leak, bus 10 mV down (nA), own row | at most 20 | 0.73 | 1.05 | 7.82 | 0.11 | 1.13 |
| pixel after a 40 uA pixel (% of full scale), own row | at most 0.1 | 0.041 | 0.055 | 0.030 | 0.083 | 0.045 |
| held value after a 30 mV, 10 ns VDD pulse (mV), own row | at most 0.3 | **0.428** | **1.46** | **0.681** | **1.97** | **1.90** |

The reference filter is in the bias block and the clamp leak comes from the bench of the bus clamp
alone, both schematics. The sequencer's rows have no corner: its bench runs in Icarus and its flow
times the kit's slow and fast Liberty with a 5% derate. The core alone (`signoff run
signoff/coa.toml` on the same commit): DRC clean in the kit's KLayout deck and Magic's full rules,
LVS matched, 104,854 um2, loop_pm 58.5 degrees worst at ff_cold. The quiescent current of the
class AB stage is 5.10 to 5.25 uA dark and 4.97 to 5.15 uA 100 ns after a 20 uA to dark step
(cascode bench, same run). The offset sigma sits at the
specification's limit: 96.4 nA at ff_cold from 100 samples on the schematic (Offset budget), and
the row's 30 samples pass or miss as a change of the extracted netlist moves the draws among the
devices (71.8 to 84.2 nA on commit fd1bc4d, whose circuit is the same at DC). Outside CI, the
crossings (Crossings), among them ss at 1.89 V and 85 C with the resistors low and the MIM high,
meet every judged row; the largest settling tail after 80 ns is 0.091% of the step, at ss_cold
(Design failures, Slow tail from the node A source near triode); and the core's area and wiring
miss the plan's layout targets, which stand in the pending list.

### CI time

That `.ci/run` took 958 s of wall time (16.0 minutes) on this machine's 8 cores, and 99.6
CPU-minutes of user and system time (`/usr/bin/time -v` around it, package installation included).
The script samples the CPU time of every process under the clone (`scripts/cpu_time.py`); summed per
bench and corner from that run's record, it comes to 93.5 CPU-minutes:

| Bench | tt | ss_hot_rhigh_clow | ss_hot_rlow_chigh | ss_cold | ff_cold | all |
|---|---|---|---|---|---|---|
| readout | 5.46 | 6.25 | 5.43 | 6.08 | 5.65 | 28.87 |
| startup | 4.18 | 3.83 | 4.03 | 4.32 | 4.32 | 20.68 |
| testmode | 1.60 | 1.67 | 1.74 | 1.60 | 2.19 | 8.80 |
| match, 30 samples | 1.74 | 1.46 | | 1.58 | 1.58 | 6.37 |
| model | 0.55 | 0.60 | 0.62 | 0.63 | 0.63 | 3.03 |
| aux | 0.60 | 0.59 | 0.54 | 0.56 | 0.64 | 2.94 |
| cascode | 0.55 | 0.50 | 0.48 | 0.54 | 0.60 | 2.67 |
| loop | 0.53 | 0.50 | 0.48 | 0.56 | 0.55 | 2.62 |
| overload | 0.43 | 0.43 | 0.40 | 0.42 | 0.42 | 2.09 |
| settle | 0.30 | 0.36 | 0.32 | 0.29 | 0.34 | 1.60 |
| disturb | 0.23 | 0.26 | 0.22 | 0.23 | 0.22 | 1.17 |
| bus, clamp, thd, references | 0.59 | 0.53 | 0.48 | 0.63 | 0.74 | 2.97 |
| supply | 1.39 | | | | | 1.39 |
| seq_flow | 0.90 | | | | | 0.90 |
| aux under fault_circuit | 0.45 | 0.41 | 0.40 | 0.44 | 0.41 | 2.12 |
| model under fault_circuit_model | 0.57 | 0.58 | 0.52 | 0.53 | 0.57 | 2.77 |
| other (Magic, KLayout, Yosys, Icarus, Python) | | | | | | 2.56 |
| all | 20.08 | 17.98 | 15.65 | 18.40 | 18.86 | 93.54 |

The coa configuration's loop runs are under loop. The longest single run is readout, about 6
minutes at each corner, so a two-core machine would take about 50 minutes.

The same benches take other CPU times on other runs, because this machine's speed varies. Commit
b011ca6 took 119.9 CPU-minutes, and commit 40bd7e5, with the same benches, 173.1 alone, with
every bench at about 1.5 times its time in the run before (readout 11.7 minutes at tt); since then
the readout record is 200 ns shorter and the supply record 500 ns shorter. A run of commit 4a07ad4
with the sequencer's decks at a coarser time step took 105.2 CPU-minutes, while two readout runs
ran beside it, and failed its test sequence at ss_cold (Design failures, Test sequence shifted by a
coarser time step). Commit 93fb617, whose benches are those of 849bfe6, took 1137 s and 118.5
CPU-minutes with nothing beside the clone, also green, and commit bcf8059 (the layout script's
net classifier shared by its two track orders, with the extracted core unchanged) took 1033 s and
108.6 CPU-minutes with the shared documents beside it, green with the same verdicts and figures.
The budget of 150 CPU-minutes is met on both
runs; a run 1.5 times slower than the one tabled, as that of commit 40bd7e5 was, would take about
150.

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

- The booster's gain is about 8, not 16: 16 left the booster loop at 40 degrees at ss_cold, and 12
  at 42 degrees at the cold crossings at 1.89 V with the passives high. Its output level is set by a sink whose gate comes from a replica, not by diode loads.
- The input stage carries 15 uA, not 10 uA, so that node A is not slew-limited on the step to dark.
  Its local pfet reference line is bypassed to vdd by 10 pF of MIM, which removed a slow tail of 0.1
  to 0.2% of the step after each edge (Design failures, Slow tail after each step).
- The auxiliary amplifiers cross unity at 7 to 20 MHz, not three times the main loop's crossing as
  the plan budgets; their margins are 58 to 84 degrees on the schematic, and smaller compensation
  capacitors did not change the settling.
- The bus clamp never conducts in the overload row: the core's node A clamp lets M1 supply the
  excess, so the bus falls only about 30 mV.
- The core is drawn as one row of device columns under a band of metal-4 lines, repacked, at 104,854
  um2 against the plan's 40,000, and its signal nets miss the plan's wiring budget (Layout of the
  amplifier core); the two-dimensional floorplan that the plan asks for is not drawn.
