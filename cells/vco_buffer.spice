* differential nmos source-follower buffer
.subckt vco_buffer tankp tankn outp outn vdd vss

* input coupling, 8u x 8u cmim is about 3x the follower's bootstrapped input
xcinp tankp gatep cap_cmim w=8u l=8u
xcinn tankn gaten cap_cmim w=8u l=8u

* gate bias 0.85 v, 25 ua divider, rbot as two straight bodies beside rtop
xrtop vdd tap vss rppd w=0.5u l=27u
xrbota tap mid vss rppd w=0.5u l=32.5u
xrbotb mid vss vss rppd w=0.5u l=32.5u
* 52k gate feeds put the coupling high-pass near 50 mhz, each in three straight bodies
xrgp1 tap feedp1 vss rppd w=0.5u l=33.335u
xrgp2 feedp1 feedp2 vss rppd w=0.5u l=33.335u
xrgp3 feedp2 gatep vss rppd w=0.5u l=33.335u
xrgn1 tap feedn1 vss rppd w=0.5u l=33.335u
xrgn2 feedn1 feedn2 vss rppd w=0.5u l=33.335u
xrgn3 feedn2 gaten vss rppd w=0.5u l=33.335u

* followers, 0.3u for about 0.12 v lower vth than minimum length, which keeps the output off the rail at slow
xfp vdd gatep outp vss sg13_lv_nmos w=20u l=0.3u ng=4
xfn vdd gaten outn vss sg13_lv_nmos w=20u l=0.3u ng=4

* source loads, 800 ohm for 0.5 ma at about 0.4 v
xrlp outp vss vss rppd w=2u l=6.2u
xrln outn vss vss rppd w=2u l=6.2u
.ends
