coolcolumn overload: a 40 uA pixel before each of 20, 10 and 0 uA, against the same pixels selected for two periods
.include cells/column.spice
.include benches/models/bus_ladder.spice
.include benches/models/photodiode.spice
.include benches/models/tester.spice
.include benches/models/overload_load.spice

* over = 1 selects the 40 uA pixel; over = 0 selects the next pixel one period early in its place
.param over=1
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vtester vtester 0 {vddd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* tester sources in place of the sequencer, timed as its outputs: a period starts at 35 ns
* and every 100 ns after, track high for the first 80 ns of each
vtrack track_in 0 pulse(0 {vddd} 35.3n 0.2n 0.2n 79.8n 100n)
xdtrack track_in track vtester 0 tester_logic

* rows 0 3 1 3 2 3 0: dark, 40 uA, 20 uA, 40 uA, 10 uA, 40 uA, dark
* reference rows 0 1 1 2 2 0 0: each judged pixel selected for two periods
vrow0 row0_in 0 pwl(0 {vddd}
+ 135.3n {vddd} 135.5n 0
+ 535.3n 0 535.5n {(1-over)*vddd}
+ 635.3n {(1-over)*vddd} 635.5n {vddd})
vrow1 row1_in 0 pwl(0 0
+ 135.3n 0 135.5n {(1-over)*vddd}
+ 235.3n {(1-over)*vddd} 235.5n {vddd}
+ 335.3n {vddd} 335.5n 0)
vrow2 row2_in 0 pwl(0 0
+ 335.3n 0 335.5n {(1-over)*vddd}
+ 435.3n {(1-over)*vddd} 435.5n {vddd}
+ 535.3n {vddd} 535.5n 0)
vrow3 row3_in 0 pwl(0 0
+ 135.3n 0 135.5n {over*vddd}
+ 235.3n {over*vddd} 235.5n 0
+ 335.3n 0 335.5n {over*vddd}
+ 435.3n {over*vddd} 435.5n 0
+ 535.3n 0 535.5n {over*vddd}
+ 635.3n {over*vddd} 635.5n 0)
xdrow0 row0_in row0 vtester 0 tester_logic
xdrow1 row1_in row1 vtester 0 tester_logic
xdrow2 row2_in row2 vtester 0 tester_logic
xdrow3 row3_in row3 vtester 0 tester_logic

xcolumn bus out hold vrefl track 0 0 0 iref itref vdd 0 column
xload bus row0 row1 row2 row3 vtester 0 overload_load

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 740n 0 0.5n
let hold = v(hold)
let bus = v(bus)
wrdata overload.dat hold bus
alterparam over = 0
reset
tran 0.1n 740n 0 0.5n
let hold = v(hold)
let bus = v(bus)
wrdata overload_ref.dat hold bus
* held 3 ns before the next period starts; periods 2, 4 and 6 follow the 40 uA pixel
echo t_sample = 132n > params.txt
echo period = 100n >> params.txt
echo count = 7 >> params.txt
echo judged = 2 4 6 >> params.txt
.endc
.end
