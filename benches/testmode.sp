coolcolumn testmode: test high, the sequencer steps the dac through its eight codes
.include cells/column.spice
.include benches/models/bus_ladder.spice
.include benches/models/photodiode.spice
.include benches/models/tester.spice
.include benches/models/column_load.spice

.option method=gear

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

* test rises in the middle of the first period, so code 0 is the second period
vtest test_in 0 pwl(0 0 85n 0 85.2n {vddd})
xdtest test_in test vtester 0 tester_logic

* row 1 (20 uA) is requested and must stay deselected in test mode
xsequencer clk rst_n test 0 vtester 0 0 row0 row1 row2 row3 code0 code1 code2 track vddd 0 sequencer
xcolumn bus out hold vrefl track code0 code1 code2 iref itref vdd 0 column
xload bus row0 row1 row2 row3 vtester 0 column_load

.control
tran 0.1n 1040n 0 2n
let hold = v(hold)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat hold
* codes 0 to 7 held 3 ns before each next period, then code 0 after the wrap
echo t_sample = 232n > params.txt
echo period = 100n >> params.txt
.endc
.end
