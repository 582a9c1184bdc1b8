* tail-less complementary core with its switched capacitor array
.subckt vco_core tankp tankn src b0 b1 b2 bn0 bn1 bn2 vdd vss
xpair tankp tankn src vdd vss vco_cross_pair
xarray tankp tankn b0 b1 b2 bn0 bn1 bn2 vss vco_band_array
.ends

.subckt vco_cross_pair tankp tankn src vdd vss
* lp at minimum: pmos vth varies little with l, so length buys only capacitance
xmp1 tankp tankn vdd vdd sg13_lv_pmos w=144u l=0.13u ng=24
xmp2 tankn tankp vdd vdd sg13_lv_pmos w=144u l=0.13u ng=24
* ln 0.3 um cuts the slow, cold vth by about 0.1 V against minimum length
xmn1 tankp tankn src vss sg13_lv_nmos w=72u l=0.3u ng=12
xmn2 tankn tankp src vss sg13_lv_nmos w=72u l=0.3u ng=12
.ends

.subckt vco_band_array tankp tankn b0 b1 b2 bn0 bn1 bn2 vss
* fixed trim, margin for extraction
xtrim tankp tankn cap_cmim w=9.7u l=9.7u

* band array, bit k has 2^k units
xu0 tankp tankn b0 bn0 vss vco_switch_unit
xu1a tankp tankn b1 bn1 vss vco_switch_unit
xu1b tankp tankn b1 bn1 vss vco_switch_unit
xu2a tankp tankn b2 bn2 vss vco_switch_unit
xu2b tankp tankn b2 bn2 vss vco_switch_unit
xu2c tankp tankn b2 bn2 vss vco_switch_unit
xu2d tankp tankn b2 bn2 vss vco_switch_unit
.ends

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
