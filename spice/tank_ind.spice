* Centre-tapped tank inductor

* The kit has no inductor model, so this is the one ideal part of the IP.
* 4 nH a side with series loss for a Q of 8 at 2.44 GHz: 2*pi*2.44G*4n/8 = 7.665 Ohm.
.subckt tank_ind p n ct
lp p xp 4n
rp xp ct 7.665
ln n xn 4n
rn xn ct 7.665
.ends tank_ind
