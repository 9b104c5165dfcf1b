coolcolumn loop: main loop broken between in_force and in_sense, double injection
.include cells/bias.spice
.include cells/sample_hold.spice
.include cells/test_dac.spice
.include benches/models/bus_ladder.spice
.include benches/models/tester.spice

.param acv=1 aci=0 ipixel=0
vdd vdd 0 {vdd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* the break: return is in_force, forward is in_sense
vinj forward return dc 0 ac {acv}
iinj 0 forward dc 0 ac {aci}
vsense forward sense dc 0

xcoa sense return out bst bst auxp auxp auxn auxn vbn vbnc vbp vbpc vbus vdd 0 coa
xbias iref vbn vbnc vbp vbpc vbus vrefl follower follower vdd 0 bias
xsh out vrefl vdd hold vdd 0 sample_hold
xdac sense itref 0 0 0 vdd 0 test_dac

* pixel current at the far end, with the source impedance of a pixel
xladder sense far 0 bus_ladder
ipixel far 0 {ipixel}
rpixel far 0 10meg

.control
set wr_singlescale
set wr_vecnames
foreach current 0 1 5 10 12 15 18 20
  alterparam ipixel = {$current}u
  alterparam acv = 1
  alterparam aci = 0
  reset
  ac dec 20 1 1g
  let vreturn = v(return)
  let vforward = v(forward)
  wrdata loop_v_{$current}.dat vreturn vforward
  alterparam acv = 0
  alterparam aci = 1
  reset
  ac dec 20 1 1g
  let ireturn = i(vinj)
  let iforward = i(vsense)
  wrdata loop_i_{$current}.dat ireturn iforward
end
.endc
.end
