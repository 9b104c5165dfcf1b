sequencer smoke test, synthesised netlist on kit cells extracted from their layouts

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* the first definition of a cell stands: extracted cells, then the kit's buffers
.include ../build/sequencer_cells.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/sequencer.spice

.param vddd=1.8
.temp 27
.option klu

vvddd vddd 0 {vddd}

* ideal edges, then kit buffers
vclk clk_source 0 pulse(0 {vddd} 0 0.1n 0.1n 4.9n 10n)
vrst rst_source 0 pwl(0 0 35n 0 35.1n {vddd})
vtest test_source 0 {vddd}
xclk clk_source 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xrst rst_source 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
xtest test_source 0 0 vddd vddd test sky130_fd_sc_hd__buf_2

* row_sel_in 1010, held off by test
xsequencer clk rst_n test 0 vddd 0 vddd row_sel0 row_sel1 row_sel2 row_sel3
+ dac_code0 dac_code1 dac_code2 track vddd 0 sequencer

* output wiring
c0 row_sel0 0 20f
c1 row_sel1 0 20f
c2 row_sel2 0 20f
c3 row_sel3 0 20f
c4 dac_code0 0 20f
c5 dac_code1 0 20f
c6 dac_code2 0 20f
c7 track 0 20f

.control
set num_threads=1
save v(vddd) v(clk) v(track) v(row_sel0) v(row_sel1) v(row_sel2) v(row_sel3) v(dac_code0) v(dac_code1) v(dac_code2)
tran 1n 1000n
* ngspice reads > as redirection, so compare with gt
let half = v(vddd)[0] / 2
let failures = 0
* during reset, all outputs low
foreach node track row_sel0 row_sel1 row_sel2 row_sel3 dac_code0 dac_code1 dac_code2
  let level = 1
  meas tran level find v($node) at=30n
  if level gt 0.1 * half
    let failures = failures + 1
    echo $node not low during reset
  end
end
* one code a period, the first period starts at the first edge after release (40 ns)
let k = 0
while k lt 9
  let at = 90n + k * 100n
  let value = 0
  let rows = 0
  let weight = 1
  foreach node dac_code0 dac_code1 dac_code2
    let level = -1
    meas tran level find v($node) at=$&at
    let value = value + weight * (level gt half) + 100 * (level lt -0.5)
    let weight = 2 * weight
  end
  foreach node row_sel0 row_sel1 row_sel2 row_sel3
    let level = -1
    meas tran level find v($node) at=$&at
    let rows = rows + (level gt half) + (level lt -0.5)
  end
  let expected = k * (k lt 8)
  echo period $&k dac_code $&value row_sel_high $&rows
  if value ne expected or rows ne 0
    let failures = failures + 1
    echo period $&k expected dac_code $&expected with row_sel low
  end
  let k = k + 1
end
* track high for eight clocks and low for two
let track_start = 0
let track_high = 0
let track_low = 0
let track_periods = 0
let clock_to_track = 0
let clock_to_code = 0
meas tran track_start when v(track)=$&half rise=1
meas tran track_high trig v(track) val=$&half rise=1 targ v(track) val=$&half fall=1
meas tran track_low trig v(track) val=$&half fall=1 targ v(track) val=$&half rise=2
meas tran track_periods trig v(track) val=$&half rise=1 targ v(track) val=$&half rise=9
meas tran clock_to_track trig v(clk) val=$&half rise=5 targ v(track) val=$&half rise=1
meas tran clock_to_code trig v(clk) val=$&half rise=15 targ v(dac_code0) val=$&half rise=1
let track_start_ns = track_start * 1e9
let track_high_ns = track_high * 1e9
let track_low_ns = track_low * 1e9
let period_ns = track_periods * 1e9 / 8
let clock_to_track_ns = clock_to_track * 1e9
let clock_to_code_ns = clock_to_code * 1e9
if abs(track_high_ns - 80) gt 0.5 or abs(track_low_ns - 20) gt 0.5 or abs(period_ns - 100) gt 0.1
  let failures = failures + 1
  echo track is not eight clocks high and two low
end
if track_start_ns lt 40 or track_start_ns gt 42
  let failures = failures + 1
  echo first period does not start on the first edge after release
end
echo track_start_ns = $&track_start_ns
echo track_high_ns = $&track_high_ns
echo track_low_ns = $&track_low_ns
echo period_ns = $&period_ns
echo clock_to_track_ns = $&clock_to_track_ns
echo clock_to_code_ns = $&clock_to_code_ns
echo failures = $&failures
.endc
.end
