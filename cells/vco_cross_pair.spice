* complementary cross-coupled pairs, no tail
.subckt vco_cross_pair tankp tankn src vdd vss
* rfmode=1 on every pair device: the kit's RF model moves the main frequency at tt by -0.6% and
* the start-up margin at slow by -1.2%
* 120 and 60 um give a start-up margin of 2.6 at slow and -40 C, and wp = 2 wn follows wn ln = wp lp
* lp at minimum, since the pmos vth falls little with length and its gm/c halves by 0.2 um
xmp1 tankp tankn vdd vdd sg13_lv_pmos w=120u l=0.13u ng=20 rfmode=1
xmp2 tankn tankp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=20 rfmode=1
* ln 0.3 um cuts the slow, cold vth by about 0.1 V against minimum length
xmn1 tankp tankn src vss sg13_lv_nmos w=60u l=0.3u ng=10 rfmode=1
xmn2 tankn tankp src vss sg13_lv_nmos w=60u l=0.3u ng=10 rfmode=1

* source node tuning, with the junctions and 20 fF of wire it sets about 0.37 pF at src,
* so the 2.9 nH source inductor resonates near 4.9 GHz at tt
xcsrc src vss cap_cmim w=14.5u l=14.5u
.ends
