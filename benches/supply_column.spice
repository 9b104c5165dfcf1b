.include cells/column.spice
.include benches/models/bus_ladder.spice
.include benches/models/photodiode.spice
.include benches/models/tester.spice
.include benches/models/column_load.spice

.param t_start=200n t_stop=700n
.csparam t_start={t_start}
.csparam t_stop={t_stop}

.option method=gear

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vtester vtester 0 {vddd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* tester: 100 mhz clock, reset released between edges, row 0 (dark)
vclk clk_in 0 pulse(0 {vddd} 5n 0.2n 0.2n 4.8n 10n)
vrst rst_in 0 pwl(0 0 30n 0 30.2n {vddd})
xdclk clk_in clk vtester 0 tester_logic
xdrst rst_in rst_n vtester 0 tester_logic

xcolumn bus out hold vrefl track code0 code1 code2 iref itref vdd 0 column
xload bus row0 row1 row2 row3 vtester 0 column_load

.control
tran 0.1n $&t_stop 0 2n
let idd = -i(vdd) - i(vddd)
set wr_singlescale
set wr_vecnames
wrdata supply.dat idd
echo t_start = $&t_start > params.txt
echo t_stop = $&t_stop >> params.txt
.endc
