coolcolumn startup: supply ramp from zero, dark periods, then a 20 uA pixel, against the operating point
.include cells/column.spice
.include benches/models/bus_ladder.spice
.include benches/models/photodiode.spice
.include benches/models/tester.spice
.include benches/models/column_load.spice

* ramp is the supply ramp time, s0 the first period start, dark the dark periods before row 1
* on = 1 starts the supplies at their full value, from the operating point
.param ramp=1u s0=1035n dark=15 on=0
.option method=gear

vdd vdd 0 pwl(0 {on*vdd} {ramp} {vdd})
vddd vddd 0 pwl(0 {on*vddd} {ramp} {vddd})
vtester vtester 0 {vddd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* 100 mhz clock; reset released between edges, 4.8 ns before s0
vclk clk_in 0 pulse(0 {vddd} 5n 0.2n 0.2n 4.8n 10n)
vrst rst_in 0 pwl(0 0 {s0-4.8n} 0 {s0-4.6n} {vddd})
xdclk clk_in clk vtester 0 tester_logic
xdrst rst_in rst_n vtester 0 tester_logic

* row 0 (dark), then row 1 (20 uA) from period dark on
vrow0 row0_in 0 pwl(0 {vddd} {s0+dark*100n-50n} {vddd} {s0+dark*100n-49.8n} 0)
vrow1 row1_in 0 pwl(0 0 {s0+dark*100n-50n} 0 {s0+dark*100n-49.8n} {vddd})
xdrow0 row0_in row_sel_in0 vtester 0 tester_logic
xdrow1 row1_in row_sel_in1 vtester 0 tester_logic

xsequencer clk rst_n 0 row_sel_in0 row_sel_in1 0 0 row0 row1 row2 row3 code0 code1 code2 track vddd 0 sequencer
xcolumn bus out hold vrefl track code0 code1 code2 iref itref vdd 0 column
xload bus row0 row1 row2 row3 vtester 0 column_load

.control
set wr_singlescale
set wr_vecnames

* reference: supplies on from the operating point, five dark periods, three bright
alterparam on = 1
alterparam s0 = 35n
alterparam dark = 5
reset
tran 0.1n 840n 0 2n
let idd = -i(vdd) - i(vddd)
meas tran idd_ref avg idd from=235n to=535n
meas tran vbus_ref find v(bus) at=515n
meas tran out_ref find v(out) at=815n
set idd_ref_value = $&idd_ref
set vbus_ref_value = $&vbus_ref
set out_ref_value = $&out_ref

* start-up: ramp from the operating point with both supplies at 0 V
alterparam on = 0
alterparam s0 = 1035n
alterparam dark = 15
reset
tran 0.1n 2840n 0 2n
let idd = -i(vdd) - i(vddd)
let vbus = v(bus)
let out = v(out)
wrdata startup.dat idd vbus out
echo t_ramp = 0 > params.txt
echo t0 = 1035n >> params.txt
echo period = 100n >> params.txt
echo track = 80n >> params.txt
echo idd_ref = $idd_ref_value >> params.txt
echo vbus_ref = $vbus_ref_value >> params.txt
echo out_ref = $out_ref_value >> params.txt
echo t_bright = 2535n >> params.txt
echo t_check = 2815n >> params.txt
.endc
.end
