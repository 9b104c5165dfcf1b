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
layout (capacitance only), the sequencer on its kit cells extracted from their layouts with 2 fF of
estimated wire a net, and every other block as its schematic, made by `signoff run
signoff/coolcolumn.toml` on commit 7e78d9a, whose verdict was `SIGNOFF FAIL` only because the
offset row, now met, still stood in `signoff/pending`; model agreement and supply disturbance stand
there, and all three planted faults of the column were caught. The two model rows are from
`signoff sim signoff/coolcolumn.toml model` at the five corners on commit b0775c3, whose core is the
same, with the model's slow part, mid part and output copy. Each entry is the worst value at
that corner, over both edges, the pixel currents or every loop, as the row asks. Mismatch rows are
the sigma of 30 samples and run at four corners. A figure in bold misses and stands in
`signoff/pending`.

| Row | Limit | tt | ss_hot_rhigh_clow | ss_hot_rlow_chigh | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| settling to 0.1%, 20 uA step, against the level 2.25 to 3 us after each edge (ns) | at most 80 | 55.6 | 64.3 | 58.2 | 69.3 | 50.4 |
| main loop phase margin (deg) | at least 55 | 65.7 | 62.4 | 65.0 | 70.8 | 61.3 |
| main loop crossing, least (MHz), and least over most | | 19.8, 0.92 | 18.2, 0.94 | 15.6, 0.93 | 19.0, 0.86 | 22.2, 0.92 |
| auxiliary and booster loop margins (deg) | at least 45 | 70.0 | 68.4 | 65.1 | 69.5 | 66.5 |
| start-up from a 1 us ramp (us) | at most 10 | 1.935 | 2.035 | 2.035 | 2.135 | 1.835 |
| bus shift at the bus pin, 0 to 20 uA (mV) | at most 10 | 1.44 | 1.90 | 2.09 | 1.40 | 1.32 |
| THD, 1 to 19 uA at 1 MHz (dB) | at most -50 | -55.5 | -55.5 | -53.0 | -52.3 | -56.5 |
| offset sigma (nA) | at most 100 | 84.1 | 75.9 | | 88.7 | 89.4 |
| gain error sigma (%), stretch | at most 0.5 | 0.387 | 0.349 | | 0.405 | 0.412 |
| supply current, dark, DAC off (uA) | at most 400 | 389.6 | | | | |
| supply current with the routed sequencer (uA), own row | at most 400 | 391.2 | | | | |
| readout error at 10 MHz (% of full scale) | at most 0.1 | 0.036 | 0.036 | 0.026 | 0.055 | 0.032 |
| smallest test-mode step (LSB) | at least 0.5 | 0.977 | 0.974 | 0.975 | 0.978 | 0.978 |
| model settling against the transistors (%), model | at most 10 | 2.2 | 3.5 | 3.6 | **16.8** | 1.7 |
| model settling (ns), model | at most 88 | 54.9 | 64.7 | 59.6 | 53.8 | 50.1 |
| sequencer bench failures and unknown outputs after reset | 0 and 0 | 0, 0 | | | | |
| routed sequencer: setup and hold slack (ns), violations | at least 0, 0 | 0.3268, 0.2351, 0 | | | | |
| least current of the nfet cascodes, 0 to 20 uA (uA), own row | at least 1 | 1.52 | 1.56 | 1.56 | 1.51 | 1.50 |
| reference filter time constant (us), own row | at least 1 | 1.46 | 1.47 | 1.40 | 1.78 | 1.13 |
| bus clamp leak, bus 10 mV down (nA), own row | at most 20 | 0.73 | 1.05 | 7.82 | 0.11 | 1.13 |
| pixel after a 40 uA pixel (% of full scale), own row | at most 0.1 | 0.029 | 0.045 | 0.022 | 0.082 | 0.028 |
| held value after a 30 mV, 10 ns VDD pulse (mV), own row | at most 0.3 | **0.723** | **0.415** | 0.293 | **2.09** | **1.98** |

The reference filter is in the bias block and the clamp leak comes from the bench of the bus clamp
alone, both schematics. The sequencer's rows have no corner: its bench runs in Icarus and its flow
times the kit's slow and fast Liberty with a 5% derate. The routed sequencer's three rows and the
supply current with it are from `signoff sim` of the seq_flow and supply_routed benches on commit
6479725, whose column is the same; that supply row simulates the flow's final netlist with each
net's extracted capacitance, where every other bench has the synthesised netlist with 2 fF of
estimated wire a net (Sequencer place and route). The core alone (`signoff run
signoff/coa.toml` on the same commit): DRC clean in the kit's KLayout deck and Magic's full rules,
LVS matched, 104,854 um2, loop_pm 61.3 degrees worst at ff_cold. The offset sigma sits near the
specification's limit: 96.4 nA at ff_cold from 100 samples on the schematic (Offset budget).
Outside CI, the crossings (Crossings), among them ff at 1.89 V and 85 C with the passives low, where
the main loop keeps 55.9 degrees, meet every judged row; and the core's area and wiring miss the
plan's layout targets, which stand in the pending list.

### CI time

`.ci/run` on a clean clone of commit 6a5cbd7, with the shared documents beside it and nothing else
running, took 1035 s of wall time (17.3 minutes) on this machine's 8 cores and 109.2 CPU-minutes
of user and system time (`/usr/bin/time -v` around it, package installation included), exit 0,
with `SIGNOFF PASS` for coa and `SIGNOFF OPEN` for the column. The script samples the CPU time of
every process under the clone (`scripts/cpu_time.py`); summed per bench and corner from that run's
record, it comes to 103.0 CPU-minutes:

| Bench | tt | ss_hot_rhigh_clow | ss_hot_rlow_chigh | ss_cold | ff_cold | all |
|---|---|---|---|---|---|---|
| readout | 6.89 | 6.77 | 6.51 | 6.90 | 6.68 | 33.76 |
| startup | 4.36 | 4.44 | 4.39 | 4.36 | 4.76 | 22.30 |
| testmode | 2.45 | 1.71 | 2.26 | 2.14 | 2.20 | 10.76 |
| match, 30 samples | 1.71 | 1.48 | | 1.51 | 1.69 | 6.39 |
| settle | 0.65 | 0.70 | 0.73 | 0.74 | 0.67 | 3.49 |
| model | 0.55 | 0.55 | 0.56 | 0.54 | 0.59 | 2.79 |
| cascode | 0.56 | 0.52 | 0.52 | 0.65 | 0.63 | 2.89 |
| overload | 0.42 | 0.45 | 0.43 | 0.45 | 0.55 | 2.30 |
| aux | 0.46 | 0.43 | 0.44 | 0.46 | 0.53 | 2.33 |
| loop | 0.47 | 0.45 | 0.42 | 0.45 | 0.50 | 2.30 |
| disturb | 0.24 | 0.25 | 0.24 | 0.25 | 0.25 | 1.22 |
| bus, clamp, thd, references | 0.55 | 0.46 | 0.44 | 0.55 | 0.53 | 2.52 |
| supply | 1.35 | | | | | 1.35 |
| seq_flow | 0.64 | | | | | 0.64 |
| aux under fault_circuit | 0.46 | 0.43 | 0.45 | 0.46 | 0.53 | 2.34 |
| model under fault_circuit_model | 0.62 | 0.58 | 0.67 | 0.64 | 0.61 | 3.11 |
| other (Magic, KLayout, Yosys, Icarus, Python) | | | | | | 2.48 |
| all | 22.37 | 19.23 | 18.06 | 20.11 | 20.72 | 102.97 |

The coa configuration's loop runs are under loop. The longest single run is readout, about 7
minutes at each corner on this run.

The run keeps within the budget of 150 CPU-minutes. The same benches took 240.4 CPU-minutes in the
CI run of commit 7fddcdc, on a slower day of this machine: the start-up bench at tt took 524 CPU-s
then and 262 CPU-s (4.36 CPU-minutes) in this run, with the sequencer now on its extracted cells.
Earlier runs ranged from 99.6 to 240.4 CPU-minutes (commits 849bfe6 and 7fddcdc). At this run's
speed a two-core machine would need about 55 minutes. A later clean-clone run of commit 48e32c3,
which differs in scripts/json_spice.py alone and writes the same sequencer netlist, took 1176 s of
wall time and 124.7 CPU-minutes, exit 0, with the same verdicts and figures.

The clean-clone runs of commit 09f5923, the model with its slow part, mid part and output copy, came
on a slow day of this machine and did not keep within the budget. With the shared documents beside
the clone: 1814 s of wall time and 190.1 CPU-minutes, exit 0; with nothing beside it: 1626 s and
171.4 CPU-minutes, exit 0; both with `SIGNOFF PASS` for coa and `SIGNOFF OPEN` for the column, the
open rows model agreement at ss_cold and supply disturbance. The benches that the change leaves as
they were took 1.2 to 2.0 times their CPU of the 6a5cbd7 run (readout 64.7 and 52.8 CPU-minutes
against 33.8, start-up 44.2 and 42.9 against 22.3), and the settle bench at tt alone on the idle
machine afterwards took 86 to 90 CPU-seconds against the 39 of that run. The model bench took 4.05
and 3.57 CPU-minutes over its five corners, and 4.94 and 3.49 under its planted fault, against 2.79
and 3.11. At the slower speed a two-core machine would need about 90 minutes, within the two hours
at which CI stops. A later clean-clone run of commit 124ad07, with the shared documents beside it,
whose model is the same to the byte and whose other changes are documents, took 1887 s of wall time
and 201.6 CPU-minutes, exit 0, with the same verdicts and figures (readout 61.6 CPU-minutes, the
model bench 3.98 and 4.57 under its fault): over the budget as well, on the same slow day. The
clean-clone run of commit c22489a, whose code is that of 124ad07 and whose other changes are
documents, with the shared documents beside it, took 2089 s of wall time and 227.0 CPU-minutes,
exit 0, with the same verdicts and figures (readout 73.7, start-up 56.2 CPU-minutes): over the
budget again. The clean-clone run of commit deaee52, which removes a measurement function that no
bench called, took 2211 s and 234.9 CPU-minutes, exit 0, with the same verdicts and figures
(readout 79.7, start-up 52.0 CPU-minutes): over the budget as well. The settle bench at tt alone on the idle machine just after it took 104 CPU-seconds
against the 39 of the 6a5cbd7 run; at that speed a two-core machine would need about 115 minutes,
close to the two hours at which CI stops.

The clean-clone run of commit b8c7afb, which adds the supply_routed bench and the flow run in
`make` that builds its netlist, with the shared documents beside the clone, took 1796 s of wall time
and 173.9 CPU-minutes (`/usr/bin/time -v`), exit 0, with `SIGNOFF PASS` for coa and `SIGNOFF OPEN`
for the column, the open rows model agreement at ss_cold and supply disturbance; 164.4 CPU-minutes
by bench and corner, of which readout took 54.7, start-up 39.9, supply_routed 3.0 and the flow in
`make` 0.8. It is over the budget. The supply bench at tt alone, on the idle machine that day, took
142 CPU-seconds against the 81 of the 6a5cbd7 run; at the run's speed a two-core machine would need
about 90 minutes.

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
