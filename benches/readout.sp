coolcolumn readout: a pixel sequence at 10 MHz, then each pixel read again after a long settle
.include cells/column.spice
.include benches/models/bus_ladder.spice
.include benches/models/photodiode.spice
.include benches/models/tester.spice
.include benches/models/column_load.spice

* the default reltol leaves 0.6 mv of charge error in the pedestal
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

* a dark period settled from the operating point, then the rows read
* 0 1 0 3 2 0 1 2: dark, 20 uA, dark, 20 uA, 10 uA, dark, 20 uA, 10 uA
* then 2 2 3 3 3 1: rows 2 and 3 read again in their third period at their own current,
* and row 1 after row 3, at the same current
* each change 50 ns into the period before it takes effect
vrow0 row0_in 0 pwl(0 {vddd}
+ 185n {vddd} 185.2n 0
+ 285n 0 285.2n {vddd}
+ 385n {vddd} 385.2n 0
+ 585n 0 585.2n {vddd}
+ 685n {vddd} 685.2n 0)
vrow1 row1_in 0 pwl(0 0
+ 185n 0 185.2n {vddd}
+ 285n {vddd} 285.2n 0
+ 685n 0 685.2n {vddd}
+ 785n {vddd} 785.2n 0
+ 1385n 0 1385.2n {vddd})
vrow2 row2_in 0 pwl(0 0
+ 485n 0 485.2n {vddd}
+ 585n {vddd} 585.2n 0
+ 785n 0 785.2n {vddd}
+ 1085n {vddd} 1085.2n 0)
vrow3 row3_in 0 pwl(0 0
+ 385n 0 385.2n {vddd}
+ 485n {vddd} 485.2n 0
+ 1085n 0 1085.2n {vddd}
+ 1385n {vddd} 1385.2n 0)
xdrow0 row0_in row_sel_in0 vtester 0 tester_logic
xdrow1 row1_in row_sel_in1 vtester 0 tester_logic
xdrow2 row2_in row_sel_in2 vtester 0 tester_logic
xdrow3 row3_in row_sel_in3 vtester 0 tester_logic

xsequencer clk rst_n 0 row_sel_in0 row_sel_in1 row_sel_in2 row_sel_in3 row0 row1 row2 row3 code0 code1 code2 track vddd 0 sequencer
xcolumn bus out hold vrefl track code0 code1 code2 iref itref vdd 0 column
xload bus row0 row1 row2 row3 vtester 0 column_load

.control
save hold
set wr_singlescale
set wr_vecnames
tran 0.1n 1540n 0 2n
let hold = v(hold)
wrdata readout.dat hold
* held 3 ns before the next period starts
echo t_sample = 232n > params.txt
echo period = 100n >> params.txt
echo rows = 0 1 0 3 2 0 1 2 >> params.txt
echo ref_rows = 0 2 3 1 >> params.txt
echo ref_periods = -1 9 12 13 >> params.txt
.endc
.end
