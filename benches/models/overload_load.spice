.subckt overload_load near row0 row1 row2 row3 vdd vss
* bus ladder with four pixels at its far end
xladder near far vss bus_ladder
xpixel0 far row0 pd0 vss pixel
xpixel1 far row1 pd1 vss pixel
xpixel2 far row2 pd2 vss pixel
xpixel3 far row3 pd3 vss pixel

* dark, 20 uA, 10 uA, and 40 uA for a specular reflection
xpd0 pd0 vss photodiode_dark
xpd1 pd1 vdd vss photodiode_bright i=20u
xpd2 pd2 vdd vss photodiode_bright i=10u
xpd3 pd3 vdd vss photodiode_bright i=40u
.ends
