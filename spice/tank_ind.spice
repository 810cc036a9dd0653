* Centre-tapped tank inductor

* The kit has no inductor model, so this is the one ideal part of the IP.
* 2.5 nH a side with series loss for a Q of 8 at 2.44 GHz: 2*pi*2.44G*2.5n/8 = 4.79 Ohm.
.subckt tank_ind p n ct
lp p xp 2.5n
rp xp ct 4.79
ln n xn 2.5n
rn xn ct 4.79
.ends tank_ind
