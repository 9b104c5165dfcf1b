coolcolumn cascode: least current of the nfet cascodes from 0 to 20 uA, and the quiescent current after a step to dark
.include cells/bias.spice
.include cells/sample_hold.spice
.include cells/test_dac.spice
.include benches/models/bus_ladder.spice
.include benches/models/tester.spice

.param t_step=300n t_stop=1.35u
.csparam t_step={t_step}
.csparam t_stop={t_stop}

vdd vdd 0 {vdd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u
xitref itref vtester tester_ref i=2.5u

xcoa bus bus out bst bst auxp auxp auxn auxn vbn vbnc vbp vbpc vbus vdd 0 coa
xbias iref vbn vbnc vbp vbpc vbus vrefl follower follower vdd 0 bias
xsh out vrefl vdd hold vdd 0 sample_hold
xdac bus itref 0 0 0 vdd 0 test_dac

* pixel current at the far end, 20 uA to dark at t_step in the transient
xladder bus far 0 bus_ladder
vpixel far sink dc 0
ipixel sink 0 dc 0 pwl(0 20u {t_step} 20u {t_step+1n} 0)
rpixel sink 0 10meg

* probes: copies of the cascodes and output stacks, driven by buffered copies of the core's node
* voltages, so that they load nothing and read the same on the schematic and on the extracted core
efbd fbd 0 bus 0 1
efbg fbg 0 xcoa.vncf 0 1
efbs fbs 0 xcoa.dnfb 0 1
eoutd outd 0 out 0 1
eoutg outg 0 auxn 0 1
eouts outs 0 xcoa.dnout 0 1
egn gnc 0 xcoa.gn 0 1
egp gpc 0 xcoa.gp 0 1
edp dpc 0 xcoa.dpout 0 1
vfb fbd fbdm 0
vout outd outdm 0
vnq outs nqd 0
vpq pqd dpc 0
xprobefb fbdm fbg fbs 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobeout outdm outg outs 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobenq1 nqm gnc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobenq2 nqd gnc nqm 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobepq1 pqm gpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xprobepq2 pqd gpc pqm vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
set wr_singlescale
set wr_vecnames
dc ipixel 0 20u 0.5u
let pixel = i(vpixel)
let cascode_fb = i(vfb)
let cascode_out = i(vout)
let nfet_quiescent = i(vnq)
let pfet_quiescent = i(vpq)
wrdata cascode_dc.dat pixel cascode_fb cascode_out nfet_quiescent pfet_quiescent
reset
save i(vnq) i(vpq)
tran 1n $&t_stop 0 2n
let nfet_quiescent = i(vnq)
let pfet_quiescent = i(vpq)
wrdata cascode_tran.dat nfet_quiescent pfet_quiescent
echo t_step = $&t_step > params.txt
.endc
.end
