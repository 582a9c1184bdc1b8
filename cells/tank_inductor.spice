* tank inductor, lumped
.subckt tank_inductor p n
* 4 nH, Q 10 at 2.44 GHz
l1 p mid 4n
r1 mid n 6.13
.ends
