coolcolumn references: vdd to vbus and to the vrefl target, pixel dark
.include cells/column.spice
.include benches/models/bus_ladder.spice
.include benches/models/tester.spice

vdd vdd 0 dc {vdd} ac 1
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

xcolumn bus out hold vrefl vdd 0 0 0 iref itref vdd 0 column
xladder bus far 0 bus_ladder
rpixel far 0 10meg

.control
ac dec 40 1k 100meg
let vbus = v(xcolumn.vbus)
let vtarget = v(xcolumn.xbias.vrefin)
set wr_singlescale
set wr_vecnames
wrdata references.dat vbus vtarget
.endc
.end
