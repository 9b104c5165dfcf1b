coolcolumn aux: booster, output cascode and vrefl buffer loops, each broken at its port pair
.include benches/models/bus_ladder.spice
.include benches/models/tester.spice

vdd vdd 0 {vdd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

* breaks: return is the amplifier output, forward the gate it drives
vinj_booster forward_booster return_booster dc 0 ac 0
iinj_booster 0 forward_booster dc 0 ac 0
vsense_booster forward_booster m1_gate dc 0
vinj_auxp forward_auxp return_auxp dc 0 ac 0
iinj_auxp 0 forward_auxp dc 0 ac 0
vsense_auxp forward_auxp casp_gate dc 0
vinj_auxn forward_auxn return_auxn dc 0 ac 0
iinj_auxn 0 forward_auxn dc 0 ac 0
vsense_auxn forward_auxn casn_gate dc 0
vinj_vrefl forward_vrefl return_vrefl dc 0 ac 0
iinj_vrefl 0 forward_vrefl dc 0 ac 0
vsense_vrefl forward_vrefl vfl_gate dc 0

xcoa bus bus out return_booster m1_gate return_auxp casp_gate return_auxn casn_gate vbn vbnc vbp vbpc vbus vdd 0 coa
xbias iref vbn vbnc vbp vbpc vbus vrefl return_vrefl vfl_gate vdd 0 bias
xsh out vrefl vdd hold vdd 0 sample_hold
xdac bus itref 0 0 0 vdd 0 test_dac

* pixel current at the far end, with the source impedance of a pixel
xladder bus far 0 bus_ladder
ipixel far 0 dc 0
rpixel far 0 10meg

.control
set wr_singlescale
set wr_vecnames
echo currents = 0 1 10 20 > params.txt
foreach current 0 1 10 20
  alter ipixel dc = {$current}u
  foreach loop booster auxp auxn vrefl
    alter vinj_{$loop} acmag = 1
    ac dec 20 1 10g
    let vreturn = v(return_{$loop})
    let vforward = v(forward_{$loop})
    wrdata aux_v_{$loop}_{$current}.dat vreturn vforward
    alter vinj_{$loop} acmag = 0
    alter iinj_{$loop} acmag = 1
    ac dec 20 1 10g
    let ireturn = i(vinj_{$loop})
    let iforward = i(vsense_{$loop})
    wrdata aux_i_{$loop}_{$current}.dat ireturn iforward
    alter iinj_{$loop} acmag = 0
  end
end
.endc
.end
