.subckt pixel bus row_sel pd vss
* readout, saturated at 20 uA with its drain near 0.53 V
xread mid pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row select, about 10 mV drop at 20 uA
xselect bus row_sel mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
