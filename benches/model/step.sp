coolcolumn model: 20 uA step of the bus current and back, for slew and the load and hold lags
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/models/bus_ladder.spice
.include $ROOT/benches/models/tester.spice

.param t_rise=300n t_fall=600n t_stop=900n
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}
.option method=gear

vdd vdd 0 {vdd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* the column, with a meter between the core and the load, tracking
xcoa bus bus drive bst bst auxp auxp auxn auxn vbn vbnc vbp vbpc vbus vdd 0 coa
vmeter drive out 0
xbias iref vbn vbnc vbp vbpc vbus vrefl follower follower vdd 0 bias
xsh out vrefl vdd hold vdd 0 sample_hold
xdac bus itref 0 0 0 vdd 0 test_dac
cwvrefl vrefl 0 20f

* pixel current at the far end, 0.2 ns edges
xladder bus far 0 bus_ladder
ipixel far 0 pwl(0 0 {t_rise} 0 {t_rise+0.2n} 20u {t_fall} 20u {t_fall+0.2n} 0)
rpixel far 0 10meg

.control
save v(out) v(hold) v(vrefl) i(vmeter)
tran 0.2n $&t_stop 0 0.5n
let output = i(vmeter)
let out = v(out)
let hold = v(hold)
let reference = v(vrefl)
set wr_singlescale
set wr_vecnames
wrdata step.dat output out hold reference
echo t_rise = $&t_rise > step_params.txt
echo t_fall = $&t_fall >> step_params.txt
.endc
.end
