.subckt bus_ladder near far vss
* five pi sections of 2 um metal 2, 1 mm each, 0.4 pF per section
rsection1 near node1 sky130_fd_pr__res_generic_m2 w=2 l=1000
rsection2 node1 node2 sky130_fd_pr__res_generic_m2 w=2 l=1000
rsection3 node2 node3 sky130_fd_pr__res_generic_m2 w=2 l=1000
rsection4 node3 node4 sky130_fd_pr__res_generic_m2 w=2 l=1000
rsection5 node4 far sky130_fd_pr__res_generic_m2 w=2 l=1000
* wire capacitance, the kit has no device for it
cnear near vss 0.2p
cnode1 node1 vss 0.4p
cnode2 node2 vss 0.4p
cnode3 node3 vss 0.4p
cnode4 node4 vss 0.4p
cfar far vss 0.2p
.ends
