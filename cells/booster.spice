.subckt booster in ref out vbn vbnc vbp vdd vss
* native pair, since the bus sits at 0.6 V
xin out in tail vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref side ref tail vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail 20 uA
xtail tailc vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtailc tail vbnc tailc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* poly loads of 28 kohm, gain about 8
xrout vdd out vss sky130_fd_pr__res_high_po_0p69 l=56
xrside vdd side vss sky130_fd_pr__res_high_po_0p69 l=56

* sink for the rest of the load current, so out sits where m1 needs its gate at every corner
xsink out level vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* quarter replica of the booster and m1 sets level
* it lies outside the signal path, so the servo adds no slow tail to a step
xrin rout rbus rtail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrref rside ref rtail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrtail rtailc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtailc rtail vbnc rtailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrout1 vdd rout1 vss sky130_fd_pr__res_high_po_0p69 l=56
xrout2 rout1 rout2 vss sky130_fd_pr__res_high_po_0p69 l=56
xrout3 rout2 rout3 vss sky130_fd_pr__res_high_po_0p69 l=56
xrout4 rout3 rout vss sky130_fd_pr__res_high_po_0p69 l=56
xrside1 vdd rside1 vss sky130_fd_pr__res_high_po_0p69 l=56
xrside2 rside1 rside2 vss sky130_fd_pr__res_high_po_0p69 l=56
xrside3 rside2 rside3 vss sky130_fd_pr__res_high_po_0p69 l=56
xrside4 rside3 rside vss sky130_fd_pr__res_high_po_0p69 l=56
xrsink rout level vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1r vdd rout rbus vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbus rbusc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbusc rbus vbnc rbusc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator holds the replica bus at ref
xsa sd rbus stail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb level ref stail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstail stail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd sd sd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm level sd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs level vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
