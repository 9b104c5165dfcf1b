.subckt photodiode_bright pd vdd vss i=20u
* replica of the pixel's select and readout devices at a 0.6 V bus
xselect bus_replica vdd mid_replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xread mid_replica level vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ireplica vss bus_replica {i}
* the loop finds the gate level that sinks i at 0.6 V
* its output is bounded and its loop slow, so an operating point from a dead supply
* cannot settle on a level far outside the supply
vbus_replica bus_target vss 0.6
bservo level vss v = min(max(1000 * (v(bus_replica) - v(bus_target)), 0), 1.8)
cbus_replica bus_replica vss 10n
* source impedance and node capacitance
rsource level pd 10k
xjunction vss pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
.ends

.subckt photodiode_dark pd vss
rsource vss pd 10k
xjunction vss pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
.ends
