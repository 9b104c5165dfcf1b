.subckt bus_clamp bus vbus vbn vbnc vdd vss

* clamp, off by the margin while the bus is regulated
* twice the replica's width: about 5 uA once the bus is the margin below vbus
xclamp vdd gate bus vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica follower at 2.5 uA, its source held 250 mV below vbus
xreplica vdd gate follow vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 follow vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 follow vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* margin, 2.5 uA through about 100 kohm
xmargin shifted follow vss sky130_fd_pr__res_high_po_0p35 l=107
xpmargin shifted pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pfet bias from vbn alone
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbias pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* servo amplifier: native pair for the 0.6 V inputs, 2.5 uA tail
xpaira gate shifted tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpairb mirror vbus tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tailc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailc tail vbnc tailc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadout gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole, and holds the gate when the bus falls
xcgate gate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
