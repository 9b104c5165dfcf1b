.subckt sample_hold out vrefl track hold vdd vss

* 15 kohm load, wide poly for matching
xrload out vrefl vss sky130_fd_pr__res_high_po_0p69 l=30.75

* local switch driver, four phases
xpphase1 phase1 track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnphase1 phase1 track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpphase2 phase2 phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnphase2 phase2 phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpphase3 phase3 phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnphase3 phase3 phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpphase4 phase4 phase3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnphase4 phase4 phase3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lvt transmission gate, on at out = 0.85 V and 1.71 V
xnsw out phase2 hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsw out phase1 hold vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummies close after both main devices open
* widths trimmed for a flat pedestal
xndm hold phase3 hold vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
xpdm hold phase4 hold vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.7 as=0.7 pd=5.38 ps=5.38

* 200 fF hold
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends
