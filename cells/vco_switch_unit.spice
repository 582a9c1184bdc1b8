* unit switched capacitor, 66 fF step
.subckt vco_switch_unit tankp tankn b bn vss
* two 132 fF in series give the 66 fF step
xca tankp sa cap_cmim w=9.3u l=9.3u
xcb sb tankn cap_cmim w=9.3u l=9.3u
* 30 um keeps ron near 30 ohm for a unit q of 30
xsw sa b sb vss sg13_lv_nmos w=30u l=0.13u ng=6

* off bias at 0.65 vdd from bn
* thevenin 22 kohm settles a and b in about 6 ns
xrta bn sa vss rppd w=0.5u l=65u
xrba sa vss vss rppd w=0.5u l=121u
xrtb bn sb vss rppd w=0.5u l=65u
xrbb sb vss vss rppd w=0.5u l=121u
.ends
