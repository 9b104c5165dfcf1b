coolcolumn model: output current and load voltage against the bus current, the test dac, and the input device
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/models/bus_ladder.spice
.include $ROOT/benches/models/tester.spice

.param dac_level=0
.csparam supply={vdd}
vdd vdd 0 {vdd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u
vcode code 0 {dac_level}

* the column, with a meter between the core and the load
xcoa bus bus drive bst bst auxp auxp auxn auxn vbn vbnc vbp vbpc vbus vdd 0 coa
vmeter drive out 0
xbias iref vbn vbnc vbp vbpc vbus vrefl follower follower vdd 0 bias
xsh out vrefl vdd hold vdd 0 sample_hold
xdac bus itref code code code vdd 0 test_dac
cwvrefl vrefl 0 20f

* pixel current at the far end, up to the overload of a specular reflection
xladder bus far 0 bus_ladder
ipixel far 0 0
rpixel far 0 10meg

.control
set wr_singlescale
set wr_vecnames
* the input device's standing current, dark
op
let sense = $INPUT_CURRENT
echo input_current = $&sense > input_params.txt
dc ipixel 0 20u 2.5u
let output = i(vmeter)
let load = v(out) - v(vrefl)
let reference = v(vrefl)
wrdata transfer.dat output load reference
dc ipixel 35u 40u 5u
let output = i(vmeter)
wrdata overload.dat output
alterparam dac_level = $&supply
reset
dc ipixel 0 1u 1u
let output = i(vmeter)
wrdata dac.dat output
.endc
.end
