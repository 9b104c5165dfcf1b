.subckt bias iref vbn vbnc vbp vbpc vbus vrefl vfl_amp vfl_gate vdd vss

* reference diode, wide-swing cascoded, four units of the core's
xnrefc1 iref vbnc nref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrefc2 iref vbnc nref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrefc3 iref vbnc nref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrefc4 iref vbnc nref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref1 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref3 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref4 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* iref to vbn strap
rstrap iref vbn sky130_fd_pr__res_generic_m1 w=1 l=2

* pfet reference, 10 uA, wide-swing cascoded
xnp1 vpn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 vpn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp3 vpn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp4 vpn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpc1 vbp vbnc vpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpc2 vbp vbnc vpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpc3 vbp vbnc vpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpc4 vbp vbnc vpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc1 vbp vbpc vpp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xppc2 vbp vbpc vpp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xppc3 vbp vbpc vpp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xppc4 vbp vbpc vpp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp1 vpp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp2 vpp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp3 vpp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp4 vpp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nfet cascode bias, 2.5 uA from vbn alone so it starts without help
xnc1 vcn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1 vcn vcn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc2 vbnc vcn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode replica at 1.25 uA/um
xncd vbnc vbnc vcs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.25 V at 2.5 uA
xrcn vcs vss vss sky130_fd_pr__res_high_po_0p35 l=100

* pfet cascode bias, 2.5 uA
xnc2 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode replica at 0.3125 uA/um
xpcd vbpc vbpc vps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.2 V at 2.5 uA
xrcp vdd vps vss sky130_fd_pr__res_high_po_0p35 l=80

* vdd divider, 36 units: vbus at 12, vrefl target at 11
xrd1 vdd vd1 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd2 vd1 vd2 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd3 vd2 vd3 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd4 vd3 vd4 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd5 vd4 vd5 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd6 vd5 vd6 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd7 vd6 vd7 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd8 vd7 vd8 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd9 vd8 vd9 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd10 vd9 vd10 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd11 vd10 vd11 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd12 vd11 vd12 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd13 vd12 vd13 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd14 vd13 vd14 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd15 vd14 vd15 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd16 vd15 vd16 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd17 vd16 vd17 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd18 vd17 vd18 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd19 vd18 vd19 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd20 vd19 vd20 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd21 vd20 vd21 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd22 vd21 vd22 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd23 vd22 vd23 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd24 vd23 vbusd vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd25 vbusd vrefd vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd26 vrefd vd26 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd27 vd26 vd27 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd28 vd27 vd28 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd29 vd28 vd29 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd30 vd29 vd30 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd31 vd30 vd31 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd32 vd31 vd32 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd33 vd32 vd33 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd34 vd33 vd34 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd35 vd34 vd35 vss sky130_fd_pr__res_high_po_0p35 l=4.1
xrd36 vd35 vss vss sky130_fd_pr__res_high_po_0p35 l=4.1
* vbus filter, 600 kohm and 2 pf: at least 1 us at res and cap low
xrfb1 vbusd vbf1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb2 vbf1 vbf2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb3 vbf2 vbf3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb4 vbf3 vbf4 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb5 vbf4 vbf5 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb6 vbf5 vbf6 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb7 vbf6 vbf7 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb8 vbf7 vbf8 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb9 vbf8 vbf9 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb10 vbf9 vbf10 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb11 vbf10 vbf11 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb12 vbf11 vbf12 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfb13 vbf12 vbus vss sky130_fd_pr__res_high_po_0p35 l=50
xcbus vbus vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* vrefl target filter, 280 kohm and 4 pf; the larger capacitor takes the buffer pair's kick
xrfr1 vrefd vrf1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfr2 vrf1 vrf2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfr3 vrf2 vrf3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfr4 vrf3 vrf4 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfr5 vrf4 vrf5 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfr6 vrf5 vrefin vss sky130_fd_pr__res_high_po_0p35 l=50
xcref vrefin vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* start-up bypass: the filters are shorted until a 1 pf ramp from a weak pfet
* crosses the inverter, about 1.6 us after a 1 us supply ramp, so a fast ramp
* does not wait four filter time constants; the divider itself lags by 0.24 us
xpchg por vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpor por vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xpinv bypass por vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv bypass por vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbyb vbusd bypass vbus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbyr vrefd bypass vrefin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vrefl buffer tail, 20 uA
xpt1 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt2 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt3 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt4 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt5 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt6 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt7 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt8 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt pair for the 0.55 V input
* load sized as the output device, for no systematic offset
xpin1 vld vrefl vtail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpin2 vfl_amp vrefin vtail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnld1 vld vld vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnld2 vfl_amp vld vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* miller capacitor on the gate side of the break
* nulling resistor, about 9 kohm
xcc vfl_gate vcz sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrz vcz vrefl vss sky130_fd_pr__res_high_po_0p35 l=8.3

* vrefl output, sinks up to 35 uA against a 10 uA pull-up
xno vrefl vfl_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo1 vrefl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo2 vrefl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo3 vrefl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo4 vrefl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
