double injection at the break of a three-pole loop
.param av=1 ai=0 polarity=1
* loop amplifier, two poles
g1 0 n1 nfwd 0 1m
r1 n1 0 100k
c1 n1 0 15.9n
g2 n2 0 n1 0 {1m*polarity}
r2 n2 0 10k
c2 n2 0 159p
* return side: 2k source resistance
e1 ne 0 n2 0 1
rout ne nret 2k
* injection at the break
vinj nfwd nret dc 0 ac {av}
iinj 0 nfwd dc 0 ac {ai}
* forward side: 5k with 2p, through an ammeter
vsense nfwd nload dc 0
rload nload 0 5k
cload nload 0 2p
.control
set wr_singlescale
set wr_vecnames
foreach sign 1 -1
  alterparam polarity = $sign
  alterparam av = 1
  alterparam ai = 0
  reset
  ac dec 20 1 1g
  let vreturn = v(nret)
  let vforward = v(nfwd)
  wrdata loop_v_{$sign}.dat vreturn vforward
  alterparam av = 0
  alterparam ai = 1
  reset
  ac dec 20 1 1g
  let ireturn = i(vinj)
  let iforward = i(vsense)
  wrdata loop_i_{$sign}.dat ireturn iforward
end
.endc
.end
