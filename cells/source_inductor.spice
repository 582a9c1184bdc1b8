* source inductor, lumped
.subckt source_inductor p n
* 2.9 nH resonates near 4.88 GHz with the 0.37 pF at src, and 29.6 ohm sets q 3 there
l1 p mid 2.9n
r1 mid n 29.6
.ends
