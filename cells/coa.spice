.subckt coa in_sense in_force out bst_out m1_gate auxp_out casp_gate auxn_out casn_gate vbn vbnc vbp vbpc vbus vdd vss
* input: boosted common gate
xm1 a m1_gate in_sense vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbst in_sense vbus bst_out vbn vbnc vbpk vdd vss booster

* bus clamp on in_sense
xclamp in_sense vbus vbn vbnc vdd vss bus_clamp

* local 15 uA reference: the bus sink and the node a source are both copies of it
xrefs refsc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xrefsc nref vbpc refsc vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 648 um2 each for offset
xnref nrefc nref vss vss sky130_fd_pr__nfet_01v8 w=54 l=12 ad=15.66 as=15.66 pd=108.58 ps=108.58
xnrefc nref vbnc nrefc vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58

* bus sink 15 uA
xsink sinkc nref vss vss sky130_fd_pr__nfet_01v8 w=54 l=12 ad=15.66 as=15.66 pd=108.58 ps=108.58
xsinkc in_sense vbnc sinkc vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58

* pfet diode fed by a third copy, 1728 um2
xnp nptc nref vss vss sky130_fd_pr__nfet_01v8 w=54 l=12 ad=15.66 as=15.66 pd=108.58 ps=108.58
xnpc pref vbnc nptc vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58
xpref prefc pref vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=12 ad=41.76 as=41.76 pd=288.58 ps=288.58
xprefc pref vbpc prefc vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.5 ad=41.76 as=41.76 pd=288.58 ps=288.58
* 10 pf to vdd: without it a slow 0.15% tail follows each step, as pref recovers
xcpref1 pref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcpref2 pref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcpref3 pref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcpref4 pref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* start-up: pulls pref down while its copy is off, since 15 uA slews its 30 pF slowly
xsts st pref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstk st nref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=12 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsti st2 st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstu st2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstc pref st2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* node a: 15 uA in, all of it to m1; it slews node a up on the step to dark
xtop topc pref vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=12 ad=41.76 as=41.76 pd=288.58 ps=288.58
* l 1: node a's full swing moves topc by about 4 mV
xtopc a vtc topc vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58

* cascode gate line, so that xtop keeps the resistor's drop (0.24 to 0.36 V) as v_sd.
* near triode, xtop's gate-drain capacitance put each step onto pref, which recovers in 300 ns
xtcn vtc nref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=12 ad=1.566 as=1.566 pd=11.38 ps=11.38
* at xtopc's density and body
xtcd vtc vtc vtcs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtcr1 vdd tcr1 vss sky130_fd_pr__res_high_po_0p35 l=26
xtcr2 tcr1 tcr2 vss sky130_fd_pr__res_high_po_0p35 l=26
xtcr3 tcr2 tcr3 vss sky130_fd_pr__res_high_po_0p35 l=26
xtcr4 tcr3 tcr4 vss sky130_fd_pr__res_high_po_0p35 l=26
xtcr5 tcr4 tcr5 vss sky130_fd_pr__res_high_po_0p35 l=26
xtcr6 tcr5 tcr6 vss sky130_fd_pr__res_high_po_0p35 l=26
xtcr7 tcr6 tcr7 vss sky130_fd_pr__res_high_po_0p35 l=26
xtcr8 tcr7 vtcs vss sky130_fd_pr__res_high_po_0p35 l=26
* to vss: a supply step then moves the held value less at tt and ss_cold
xctc vtc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* dominant pole, its zero on the pfet transit pole
* r and c apart keep rc within 5%, so only the crossing moves with c
xcc az vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xrz a az vss sky130_fd_pr__res_high_po_0p69 l=16

* node a clamp: a comparator turns a pfet on once a falls below its 24 uA level
xacl a cmx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcma cmd a cmt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmr cmx clr cmt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 uA tail: the clamp loop is a limit cycle whose swing falls with the comparator's delay
xcmt cmt vbnk vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcmd cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmo cmx cmd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its level: a quarter pfet mirror at 7.5 uA and a follower unit at its density
xclp1 clpm cl1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclp2 cl1 cl1 clpm vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcld clr clr cl1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xcls clsc pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xclsc clr vbpc clsc vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xclk cl1 nref vss vss sky130_fd_pr__nfet_01v8 w=36 l=12 ad=10.44 as=10.44 pd=72.58 ps=72.58

* class ab drive: two followers from node a
* 60 uA in three units to the pfet gates
xfolp vdd a gp vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xfolp2 vdd a gp vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xfolp3 vdd a gp vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* wide sinks at half density, low vdsat, since gp falls low at 20 uA
xfolps gp vbnk vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfolps2 gp vbnk vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfolps3 gp vbnk vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 30 uA in three units to the nfet gates through the gap resistor
xfoln vdd a sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfoln2 vdd a sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfoln3 vdd a sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfolns sn vbnk vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfolns2 sn vbnk vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfolns3 sn vbnk vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gap: 0 to 6 uA up through 75 kohm, bypassed
xrg1 gn rg1 vss sky130_fd_pr__res_high_po_0p69 l=52
xrg2 rg1 rg2 vss sky130_fd_pr__res_high_po_0p69 l=52
xrg3 rg2 sn vss sky130_fd_pr__res_high_po_0p69 l=52
xcg1 gn sn sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg2 gn sn sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg3 gn sn sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg4 gn sn sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcor1 gn ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcor2 gn ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcor3 gn ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of the driver, one follower unit each and a third of the gap current
xrfp vdd ra rgp vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrfps rgp vbnk vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrfn vdd ra rsn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrfns rsn vbnk vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrrg1 rgn rrg1 vss sky130_fd_pr__res_high_po_0p69 l=52
xrrg2 rrg1 rrg2 vss sky130_fd_pr__res_high_po_0p69 l=52
xrrg3 rrg2 rrg3 vss sky130_fd_pr__res_high_po_0p69 l=52
xrrg4 rrg3 rrg4 vss sky130_fd_pr__res_high_po_0p69 l=52
xrrg5 rrg4 rrg5 vss sky130_fd_pr__res_high_po_0p69 l=52
xrrg6 rrg5 rrg6 vss sky130_fd_pr__res_high_po_0p69 l=52
xrrg7 rrg6 rrg7 vss sky130_fd_pr__res_high_po_0p69 l=52
xrrg8 rrg7 rrg8 vss sky130_fd_pr__res_high_po_0p69 l=52
xrrg9 rrg8 rsn vss sky130_fd_pr__res_high_po_0p69 l=52
xrcor rgn ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* and of the mirrors at half scale, self-biased at balance
xrp1 rpm rgp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrp2 ra rgp rpm vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrn1 rnm rgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 rnd rgn rnm vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnc ra vncf rnd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrac ra vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* integrator: replica current against a quarter of the local reference
xip1 ipm rgp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xip2 ctl rgp ipm vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin ctlc nref vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=12 ad=2.784 as=2.784 pd=19.78 ps=19.78
xinc ctl vbnc ctlc vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78
xic ctl vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pfet mirror, two segments each, 48 um2
xpfb1 pfbm gp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpfb2 dpfb gp pfbm vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpout1 poutm gp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpout2 dpout gp poutm vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpfbc in_force vpcf dpfb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpoutc out casp_gate dpout vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xauxp dpfb dpout auxp_out vbnk vbp vbpc vdd vss aux_p

* nfet mirror, two segments each, 16 um2
xnfb1 nfbm gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfb2 dnfb gn nfbm vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnout1 noutm gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnout2 dnout gn noutm vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfbc in_force vncf dnfb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnoutc out casn_gate dnout vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xauxn dnfb dnout auxn_out vbn vbnc vbpk vbpc vdd vss aux_n

* bleed, a tenth of the reference unit (1.4 uA): the nfet cascodes never carry less
* long and outside the loop, matched, so the output sees their difference only
xblfb dnfb nref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=12 ad=1.566 as=1.566 pd=11.38 ps=11.38
xblout dnout nref vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=12 ad=1.566 as=1.566 pd=11.38 ps=11.38

* quiet copies of the bias lines for devices whose drains swing
xknd vbnk vbnk vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
