* source inductor, lumped
.subckt source_inductor p n
* 2.9 nH resonates with about 0.37 pF at src near 4.88 GHz; Q 3 there
l1 p mid 2.9n
r1 mid n 29.6
.ends
