coolcolumn model: bus current in 10 uA steps up to 20 uA and back, for slew and the load and hold lags
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/models/bus_ladder.spice
.include $ROOT/benches/models/tester.spice

* never the 0 to 20 uA step that the agreement judges; 150 ns a step
.param t_up1=150n t_up2=300n t_down1=450n t_down2=600n t_stop=750n
.csparam t_up1={t_up1}
.csparam t_up2={t_up2}
.csparam t_down1={t_down1}
.csparam t_down2={t_down2}
.csparam t_stop={t_stop}
* a little past the last window, so that every window lies inside the record
.csparam t_end={t_stop+2n}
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
ipixel far 0 pwl(0 0 {t_up1} 0 {t_up1+0.2n} 10u {t_up2} 10u {t_up2+0.2n} 20u
+ {t_down1} 20u {t_down1+0.2n} 10u {t_down2} 10u {t_down2+0.2n} 0)
rpixel far 0 10meg

.control
save v(out) v(hold) v(vrefl) i(vmeter)
tran 0.2n $&t_end 0 0.5n
let output = i(vmeter)
let out = v(out)
let hold = v(hold)
let reference = v(vrefl)
set wr_singlescale
set wr_vecnames
wrdata step.dat output out hold reference
echo t_up1 = $&t_up1 > step_params.txt
echo t_up2 = $&t_up2 >> step_params.txt
echo t_down1 = $&t_down1 >> step_params.txt
echo t_down2 = $&t_down2 >> step_params.txt
echo t_stop = $&t_stop >> step_params.txt
.endc
.end
