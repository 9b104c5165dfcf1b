rc low-pass, ac and a settling record
* 1k and 10p: 10 ns, 0.1% in 69.08 ns; hold behind 2k and 10p: 138.16 ns
.param t_rise=100n t_fall=400n
vin in 0 dc 0 ac 1 pwl(0 0 {t_rise} 0 {t_rise+0.01n} 1 {t_fall} 1 {t_fall+0.01n} 0)
r1 in out 1k
c1 out 0 10p
vhold inh 0 pwl(0 0 {t_rise} 0 {t_rise+0.01n} 1 {t_fall} 1 {t_fall+0.01n} 0)
r2 inh hold 2k
c2 hold 0 10p
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.control
set wr_singlescale
set wr_vecnames
ac dec 5 1meg 1g
let magnitude = abs(v(out))
wrdata rc_ac.dat v(out) magnitude i(vin)
tran 0.1n 700n 0 0.5n
let out = v(out)
let hold = v(hold)
wrdata rc_settle.dat out hold
echo t_rise = $&t_rise > rc_params.txt
echo t_fall = $&t_fall >> rc_params.txt
.endc
.end
