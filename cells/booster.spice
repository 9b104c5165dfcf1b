.subckt booster in ref out vbn vbnc vbp vdd vss
* native pair, since the bus sits at 0.6 V
* every device in four units of its replica's, so the densities match
xin1 out in tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin2 out in tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin3 out in tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin4 out in tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref1 side ref tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref2 side ref tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref3 side ref tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref4 side ref tail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail 20 uA
xtail1 tailc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tailc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tailc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tailc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailc1 tail vbnc tailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailc2 tail vbnc tailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailc3 tail vbnc tailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailc4 tail vbnc tailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* poly loads beside 7 uA pfet sources, 27 kohm on out for a gain of about 8
* 40 kohm on side, which sets no gain, keeps its pfet sources saturated
* at 40 kohm the loop kept 42 degrees at ss, 1.89 V, 0 C, passives high, extracted
xrout1 vdd outr vss sky130_fd_pr__res_high_po_0p69 l=28
xrout2 outr out vss sky130_fd_pr__res_high_po_0p69 l=28
xrside1 vdd sider vss sky130_fd_pr__res_high_po_0p69 l=42
xrside2 sider side vss sky130_fd_pr__res_high_po_0p69 l=42
xpout1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpout2 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpout3 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpout4 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpside1 side vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpside2 side vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpside3 side vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpside4 side vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink for the rest of the load current, so out sits where m1 needs its gate at every corner
xsink1 out level vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 out level vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3 out level vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4 out level vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of the booster (a quarter) and m1 (a sixth) sets level, loads of 108 and 160 kohm
* it lies outside the signal path, so the servo adds no slow tail to a step
xrin rout rbus rtail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrref rside ref rtail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrtail rtailc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtailc rtail vbnc rtailc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrout1 vdd rout1 vss sky130_fd_pr__res_high_po_0p69 l=56
xrrout2 rout1 rout2 vss sky130_fd_pr__res_high_po_0p69 l=56
xrrout3 rout2 rout3 vss sky130_fd_pr__res_high_po_0p69 l=56
xrrout4 rout3 rout vss sky130_fd_pr__res_high_po_0p69 l=56
xrrside1 vdd rside1 vss sky130_fd_pr__res_high_po_0p69 l=84
xrrside2 rside1 rside2 vss sky130_fd_pr__res_high_po_0p69 l=84
xrrside3 rside2 rside3 vss sky130_fd_pr__res_high_po_0p69 l=84
xrrside4 rside3 rside vss sky130_fd_pr__res_high_po_0p69 l=84
xrpout rout vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpside rside vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsink rout level vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1r vdd rout rbus vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbus rbusc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbusc rbus vbnc rbusc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator holds the replica bus at ref
xsa sd rbus stail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb level ref stail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstail stail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd sd sd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsm level sd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs level vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
