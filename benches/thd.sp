coolcolumn thd: 10 uA plus 9 uA sine at 1 MHz sunk at the bus
.include cells/column.spice
.include benches/models/bus_ladder.spice
.include benches/models/tester.spice

.param f0=1meg
.csparam f0={f0}
.option method=gear

vdd vdd 0 {vdd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

xcolumn bus out hold vrefl vdd 0 0 0 iref itref vdd 0 column

* the bench's sine sink behind a pixel-like source impedance
xladder bus far 0 bus_ladder
isine far 0 sin(10u 9u {f0})
rsine far 0 10meg
csine far 0 20f

.control
tran 1n 5u 0 2n
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata thd.dat out
echo f0 = $&f0 > params.txt
.endc
.end
