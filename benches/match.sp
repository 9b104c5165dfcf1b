coolcolumn match: output current against pixel current, 0 to 20 uA
.include benches/models/bus_ladder.spice
.include benches/models/tester.spice

vdd vdd 0 {vdd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

xcoa bus bus out bst bst auxp auxp auxn auxn vbn vbnc vbp vbpc vbus vdd 0 coa
xbias iref vbn vbnc vbp vbpc vbus vrefl follower follower vdd 0 bias
vout out load dc 0
xsh load vrefl vdd hold vdd 0 sample_hold
xdac bus itref 0 0 0 vdd 0 test_dac

* pixel current at the far end, with the source impedance of a pixel
xladder bus far 0 bus_ladder
vpixel far sink dc 0
ipixel sink 0 dc 0
rpixel sink 0 10meg

.control
dc ipixel 0 20u 10u
let iin = i(vpixel)
let iout = i(vout)
set wr_singlescale
set wr_vecnames
wrdata match.dat iin iout
.endc
.end
