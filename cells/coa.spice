.subckt coa in_sense in_force out bst_out m1_gate auxp_out casp_gate auxn_out casn_gate vbn vbnc vbp vbpc vbus vdd vss
* input: boosted common gate
xm1 a m1_gate in_sense vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbst in_sense vbus bst_out vbn vbnc vbp vdd vss booster

* local 10 uA reference: the bus sink and the node a source are both copies of it
xrefs refsc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrefsc nref vbpc refsc vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnref nrefc nref vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnrefc nref vbnc nrefc vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* bus sink 10 uA, 192 um2 for offset
xsink sinkc nref vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsinkc in_sense vbnc sinkc vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xclamp in_sense vbus vbn vbnc vdd vss bus_clamp

* pfet diode fed by a third copy
xnp nptc nref vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnpc pref vbnc nptc vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpref prefc pref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 ad=18.56 as=18.56 pd=129.16 ps=129.16
xprefc pref vbpc prefc vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=129.16 ps=129.16

* node a: 10 uA in, all of it to m1, 512 um2 for offset
xtop topc pref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 ad=18.56 as=18.56 pd=129.16 ps=129.16
xtopc a vbpc topc vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=129.16 ps=129.16

* dominant pole, with a zero near the bus pole
xcc az vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrz a az vss sky130_fd_pr__res_high_po_0p69 l=18

* class ab drive: two followers whose vgs differ by the gap between the gates
* 60 and 30 uA in three units each, so the gate poles stay clear of the crossing at ff_cold
xfolp vdd a gp vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfolp2 vdd a gp vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfolp3 vdd a gp vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfolps gp vbnk vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfolps2 gp vbnk vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfolps3 gp vbnk vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfoln vdd a gn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfoln2 vdd a gn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfoln3 vdd a gn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfolns gn vbnk vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfolns2 gn vbnk vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfolns3 gn vbnk vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pfet mirror, 48 um2 each for offset
xpfb dpfb gp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpout dpout gp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpfbc in_force vpcf dpfb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpoutc out casp_gate dpout vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xauxp dpfb dpout auxp_out vbnk vbp vbpc vdd vss aux_p

* nfet mirror, 16 um2 each
xnfb dnfb gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnout dnout gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfbc in_force vncf dnfb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnoutc out casn_gate dnout vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xauxn dnfb dnout auxn_out vbn vbnc vbpk vbpc vdd vss aux_n

* quiet copies of the bias lines for devices whose drains swing
xknd vbnk vbnk vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkns vbnks vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xknsc vbnk vbpc vbnks vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xknc vbnk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkpd vbpk vbpk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkps vbpks vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkpsc vbpk vbnc vbpks vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkpc vbpk vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feedback cascode gates
xvpcf vpcf vpcf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvpcfk vpcfk vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvpcfkc vpcf vbnc vpcfk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvncf vncf vncf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvncfs vncfs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvncfsc vncf vbpc vncfs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
