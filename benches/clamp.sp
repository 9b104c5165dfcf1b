coolcolumn clamp: bus clamp current with the bus held below vbus
.include cells/bus_clamp.spice
.include benches/models/tester.spice

vdd vdd 0 {vdd}
vtester vtester 0 {vdd}
xiref iref vtester tester_ref i=10u

xbias iref vbn vbnc vbp vbpc vbus vrefl follower follower vdd 0 bias
xclamp bus vbus vbn vbnc vdd 0 bus_clamp

* the bench holds the bus a set depth below vbus
ebus level 0 vbus 0 1
vdepth level bus dc 0

.control
dc vdepth 0 0.6 2m
let depth = v(level) - v(bus)
let iclamp = -i(vdepth)
set wr_singlescale
set wr_vecnames
wrdata clamp.dat depth iclamp
* the regulated bus stays within the bus_shift limit of vbus
echo regulated = 10m > params.txt
echo full = 18u >> params.txt
.endc
.end
