coolcolumn model: main loop at 0, 10 and 20 uA, double injection, and the output current against the fed-back one
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/models/bus_ladder.spice
.include $ROOT/benches/models/tester.spice

.param acv=1 aci=0 ipixel=0
vdd vdd 0 {vdd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* the break: return is in_force, forward is in_sense
vinj forward return dc 0 ac {acv}
iinj 0 forward dc 0 ac {aci}
vsense forward sense dc 0

xcoa sense return drive bst bst auxp auxp auxn auxn vbn vbnc vbp vbpc vbus vdd 0 coa
* a meter between the core and the load
vmeter drive out 0
xbias iref vbn vbnc vbp vbpc vbus vrefl follower follower vdd 0 bias
xsh out vrefl vdd hold vdd 0 sample_hold
xdac sense itref 0 0 0 vdd 0 test_dac
cwvrefl vrefl 0 20f

* pixel current at the far end, with the source impedance of a pixel
xladder sense far 0 bus_ladder
ipixel far 0 {ipixel}
rpixel far 0 10meg

.control
set wr_singlescale
set wr_vecnames
foreach current 0 10 20
  alterparam ipixel = {$current}u
  alterparam acv = 1
  alterparam aci = 0
  reset
  ac dec 40 1k 1g
  let vreturn = v(return)
  let vforward = v(forward)
  wrdata loop_v_{$current}.dat vreturn vforward
  alterparam acv = 0
  alterparam aci = 1
  reset
  ac dec 40 1k 1g
  let ireturn = i(vinj)
  let iforward = i(vsense)
  let ioutput = i(vmeter)
  wrdata loop_i_{$current}.dat ireturn iforward ioutput
end
.endc
.end
