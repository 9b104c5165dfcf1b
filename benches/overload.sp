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
vddd vddd 0 {vddd}
vtester vtester 0 {vddd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* 100 mhz clock; reset released between edges, so the first period starts at 35 ns
vclk clk_in 0 pulse(0 {vddd} 5n 0.2n 0.2n 4.8n 10n)
vrst rst_in 0 pwl(0 0 30n 0 30.2n {vddd})
xdclk clk_in clk vtester 0 tester_logic
xdrst rst_in rst_n vtester 0 tester_logic

* rows 0 3 1 3 2 3 0: dark, 40 uA, 20 uA, 40 uA, 10 uA, 40 uA, dark
* reference rows 0 1 1 2 2 0 0: each judged pixel selected for two periods
* each change 50 ns into the period before it takes effect
vrow0 row0_in 0 pwl(0 {vddd}
+ 85n {vddd} 85.2n 0
+ 185n 0 185.2n 0
+ 285n 0 285.2n 0
+ 385n 0 385.2n 0
+ 485n 0 485.2n {(1-over)*vddd}
+ 585n {(1-over)*vddd} 585.2n {vddd})
vrow1 row1_in 0 pwl(0 0
+ 85n 0 85.2n {(1-over)*vddd}
+ 185n {(1-over)*vddd} 185.2n {vddd}
+ 285n {vddd} 285.2n 0
+ 385n 0 385.2n 0
+ 485n 0 485.2n 0
+ 585n 0 585.2n 0)
vrow2 row2_in 0 pwl(0 0
+ 85n 0 85.2n 0
+ 185n 0 185.2n 0
+ 285n 0 285.2n {(1-over)*vddd}
+ 385n {(1-over)*vddd} 385.2n {vddd}
+ 485n {vddd} 485.2n 0
+ 585n 0 585.2n 0)
vrow3 row3_in 0 pwl(0 0
+ 85n 0 85.2n {over*vddd}
+ 185n {over*vddd} 185.2n 0
+ 285n 0 285.2n {over*vddd}
+ 385n {over*vddd} 385.2n 0
+ 485n 0 485.2n {over*vddd}
+ 585n {over*vddd} 585.2n 0)
xdrow0 row0_in row_sel_in0 vtester 0 tester_logic
xdrow1 row1_in row_sel_in1 vtester 0 tester_logic
xdrow2 row2_in row_sel_in2 vtester 0 tester_logic
xdrow3 row3_in row_sel_in3 vtester 0 tester_logic

xsequencer clk rst_n 0 row_sel_in0 row_sel_in1 row_sel_in2 row_sel_in3 row0 row1 row2 row3 code0 code1 code2 track vddd 0 sequencer
xcolumn bus out hold vrefl track code0 code1 code2 iref itref vdd 0 column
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
