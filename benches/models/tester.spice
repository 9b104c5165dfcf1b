.subckt tester_ref out vdd i=10u
* source impedance of the tester
iref vdd out {i}
rref vdd out 100meg
cref vdd out 0.5p
* compliance, out stays below vdd + 0.3 V while the load is off
dcompliance out vdd compliance_model
.model compliance_model d is=1e-15 n=0.5
.ends

.subckt tester_logic in out vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends
