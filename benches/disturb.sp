coolcolumn disturb: a 30 mV, 10 ns pulse on vdd during track at 20 uA, held value against vrefl
.include cells/column.spice
.include benches/models/bus_ladder.spice
.include benches/models/photodiode.spice
.include benches/models/tester.spice
.include benches/models/column_load.spice

* the pulse starts 40 ns into the track window of the third period (235 ns)
* and reaches vdd through the supply's 1 ohm, with 1 ns edges
.param step=30m t_step=275n
.option method=gear reltol=1e-4

vsupply supply 0 pwl(0 {vdd} {t_step} {vdd} {t_step+1n} {vdd+step} {t_step+10n} {vdd+step} {t_step+11n} {vdd})
rsupply supply vdd 1
vtester vtester 0 {vddd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* tester sources in place of the sequencer, timed as its outputs: a period starts at 35 ns
* and every 100 ns after, track high for the first 80 ns of each
vtrack track_in 0 pulse(0 {vddd} 35.3n 0.2n 0.2n 79.8n 100n)
xdtrack track_in track vtester 0 tester_logic

* row 1 (20 uA) throughout
xdrow1 vtester row1 vtester 0 tester_logic
xcolumn bus out hold vrefl track 0 0 0 iref itref vdd 0 column
xload bus 0 row1 0 0 vtester 0 column_load

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 440n 0 0.5n
let hold = v(hold)
let vrefl = v(vrefl)
let vbus = v(xcolumn.vbus)
let vtarget = v(xcolumn.xbias.vrefin)
wrdata disturb.dat hold vrefl vbus vtarget
alterparam step = 0
reset
tran 0.1n 440n 0 0.5n
let hold = v(hold)
let vrefl = v(vrefl)
let vbus = v(xcolumn.vbus)
let vtarget = v(xcolumn.xbias.vrefin)
wrdata disturb_quiet.dat hold vrefl vbus vtarget
* the disturbed period and the next, held 3 ns before each next period
echo t_sample = 332n > params.txt
echo period = 100n >> params.txt
echo count = 2 >> params.txt
echo track_start = 235n >> params.txt
echo track_stop = 315n >> params.txt
.endc
.end
