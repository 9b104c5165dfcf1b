coolcolumn rejection: output current over vdd, 10 khz to 100 mhz, dark and at 20 uA
.include benches/models/bus_ladder.spice
.include benches/models/tester.spice

.param ipixel=0
vdd vdd 0 dc {vdd} ac 1
vtester vtester 0 {vddd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* track held from a quiet source
vtrack track 0 {vddd}
xcoa bus bus out bst bst auxp auxp auxn auxn vbn vbnc vbp vbpc vbus vdd 0 coa
xbias iref vbn vbnc vbp vbpc vbus vrefl follower follower vdd 0 bias
vout out load dc 0
xsh load vrefl track hold vdd 0 sample_hold
xdac bus itref 0 0 0 vdd 0 test_dac
cwvrefl vrefl 0 20f

* pixel current at the far end, with the source impedance of a pixel
xladder bus far 0 bus_ladder
ipixel far 0 {ipixel}
rpixel far 0 10meg


.control
set wr_singlescale
set wr_vecnames
foreach current 0 20
  alterparam ipixel = {$current}u
  reset
  ac dec 20 10k 100meg
  let iout = i(vout)
  wrdata rejection_{$current}.dat iout
end
.endc
.end
