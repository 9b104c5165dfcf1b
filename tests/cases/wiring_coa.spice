* coa in the form that Magic's extraction writes, a short case written by hand for the wiring table's tests
.subckt coa in_sense in_force out bst_out m1_gate auxp_out casp_gate auxn_out casn_gate vbn vbnc vbp vbpc vbus vdd vss
X0 a m1_gate in_sense vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.3
X1 gn sn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 gp vbnk vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=4
X3 ctl vdd sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 pref pref vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=4
X5 nref nref vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=4
X6 vbpk vbpk vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=4
X7 a vtc topc vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=4 l=1
Cw0 a vss 10f
Cw1 a az 2e-15
Cw2 az vss 5e-15
Cw3 gp vss 20e-15
Cw4 vbnk gp 1.5e-15
Cw5 gn vss 30e-15
Cw6 gn sn 100e-15
Cw7 sn vss 50e-15
Cw8 sn nref 0.5e-15
Cw9 in_sense vss 38e-15
Cw10 in_sense vbn 2.5e-15
Cw11 vbn m1_gate 1e-15
Cw12 bst_out vbn
+ 1.5e-15
Cw13 out pref 0.25e-15
Cw14 vdd vss 1e-12
Cw15 m1_gate bst_out 3e-15
Cw16 out vtc 0.75e-15
.ends coa
