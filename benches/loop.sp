coolcolumn loop: main loop broken between in_force and in_sense, double injection
.include cells/bias.spice
.include cells/sample_hold.spice
.include cells/test_dac.spice
.include benches/models/bus_ladder.spice
.include benches/models/tester.spice

vdd vdd 0 {vdd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* the break: return is in_force, forward is in_sense
vinj forward return dc 0 ac 1
iinj 0 forward dc 0 ac 0
vsense forward sense dc 0

xcoa sense return out bst bst auxp auxp auxn auxn vbn vbnc vbp vbpc vbus vdd 0 coa
xbias iref vbn vbnc vbp vbpc vbus vrefl follower follower vdd 0 bias
xsh out vrefl vdd hold vdd 0 sample_hold
xdac sense itref 0 0 0 vdd 0 test_dac

* pixel current at the far end, with the source impedance of a pixel
xladder sense far 0 bus_ladder
ipixel far 0 dc 0
rpixel far 0 10meg

.control
set wr_singlescale
set wr_vecnames
foreach current 0 1 5 10 12 15 18 20
  alter ipixel dc = {$current}u
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 1g
  let vreturn = v(return)
  let vforward = v(forward)
  wrdata loop_v_{$current}.dat vreturn vforward
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1 1g
  let ireturn = i(vinj)
  let iforward = i(vsense)
  wrdata loop_i_{$current}.dat ireturn iforward
end
.endc
.end
