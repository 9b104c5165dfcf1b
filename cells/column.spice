.subckt column bus out hold vrefl track code0 code1 code2 iref itref vdd vss
xcoa bus bus out bst bst auxp auxp auxn auxn vbn vbnc vbp vbpc vbus vdd vss coa
xbias iref vbn vbnc vbp vbpc vbus vrefl follower follower vdd vss bias
xsh out vrefl track hold vdd vss sample_hold
xdac bus itref code0 code1 code2 vdd vss test_dac

* estimated wire load, bias to sample_hold
cwvrefl vrefl vss 20f
.ends
