coolcolumn disturb: a 30 mV, 10 ns pulse on vdd during track at 20 uA, held value against vrefl
.include cells/column.spice
.include benches/models/bus_ladder.spice
.include benches/models/photodiode.spice
.include benches/models/tester.spice
.include benches/models/column_load.spice

* the pulse starts 40 ns into the track window of the fourth period (335 ns)
* and reaches vdd through the supply's 1 ohm, with 1 ns edges
.param step=30m t_step=375n
.option method=gear reltol=1e-4

vsupply supply 0 pwl(0 {vdd} {t_step} {vdd} {t_step+1n} {vdd+step} {t_step+10n} {vdd+step} {t_step+11n} {vdd})
rsupply supply vdd 1
vddd vddd 0 {vddd}
vtester vtester 0 {vddd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* 100 mhz clock; reset released between edges, so the first period starts at 35 ns
vclk clk_in 0 pulse(0 {vddd} 5n 0.2n 0.2n 4.8n 10n)
vrst rst_in 0 pwl(0 0 30n 0 30.2n {vddd})
xdclk clk_in clk vtester 0 tester_logic
xdrst rst_in rst_n vtester 0 tester_logic

* row 1 (20 uA) throughout
xsequencer clk rst_n 0 0 vtester 0 0 row0 row1 row2 row3 code0 code1 code2 track vddd 0 sequencer
xcolumn bus out hold vrefl track code0 code1 code2 iref itref vdd 0 column
xload bus row0 row1 row2 row3 vtester 0 column_load

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 540n 0 0.5n
let hold = v(hold)
let vrefl = v(vrefl)
let vbus = v(xcolumn.vbus)
let vtarget = v(xcolumn.xbias.vrefin)
wrdata disturb.dat hold vrefl vbus vtarget
alterparam step = 0
reset
tran 0.1n 540n 0 0.5n
let hold = v(hold)
let vrefl = v(vrefl)
let vbus = v(xcolumn.vbus)
let vtarget = v(xcolumn.xbias.vrefin)
wrdata disturb_quiet.dat hold vrefl vbus vtarget
* the disturbed period and the next, held 3 ns before each next period
echo t_sample = 432n > params.txt
echo period = 100n >> params.txt
echo count = 2 >> params.txt
echo track_start = 335n >> params.txt
echo track_stop = 415n >> params.txt
.endc
.end
