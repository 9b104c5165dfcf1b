.subckt booster in ref out vbn vbnc vbp vdd vss
* native pair, since the bus sits at 0.6 V
xin out in tail vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref side ref tail vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail 20 uA
xtail tailc vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtailc tail vbnc tailc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* diode loads set the gain near 4 and keep the pole high
xdout out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdside side side vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bleeds carry 7.5 uA of each 10 uA
xbout out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbside side vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends
