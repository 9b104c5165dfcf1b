coolcolumn settle: dark to 20 uA and back by the row selects, track held
.include cells/column.spice
.include benches/models/bus_ladder.spice
.include benches/models/photodiode.spice
.include benches/models/tester.spice
.include benches/models/column_load.spice

* each final value from the last quarter of its 3 us, where the bias lines have recovered
.param t_rise=300n t_fall=3300n t_stop=6300n
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}

.option method=gear

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* row 0 dark, then row 1 at 20 uA, then row 0
vrow0 row0_in 0 pwl(0 {vddd} {t_rise} {vddd} {t_rise+0.2n} 0 {t_fall} 0 {t_fall+0.2n} {vddd})
vrow1 row1_in 0 pwl(0 0 {t_rise} 0 {t_rise+0.2n} {vddd} {t_fall} {vddd} {t_fall+0.2n} 0)
xdrive0 row0_in row0 vddd 0 tester_logic
xdrive1 row1_in row1 vddd 0 tester_logic

xcolumn bus out hold vrefl vddd 0 0 0 iref itref vdd 0 column
xload bus row0 row1 0 0 vtester 0 column_load

.control
tran 0.2n $&t_stop 0 0.5n
let out = v(out)
let hold = v(hold)
set wr_singlescale
set wr_vecnames
wrdata settle.dat out hold
echo t_rise = $&t_rise > params.txt
echo t_fall = $&t_fall >> params.txt
.endc
.end
