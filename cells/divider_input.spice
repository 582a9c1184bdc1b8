* prescaler first stage, pmos pair with pmos tail
.subckt divider_input inp inn vdd vss

* tail bias, about 50 ua through the diode
xrbias bias vss vss rppd w=0.5u l=23u
xdiode bias bias vdd vdd sg13_lv_pmos w=2u l=0.5u
* tail, 8 diode units for 0.4 ma
xtail tail bias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2

* input pair
xinp outn inp tail vdd sg13_lv_pmos w=8u l=0.13u ng=2
xinn outp inn tail vdd sg13_lv_pmos w=8u l=0.13u ng=2

* loads, 1.5k for about 0.3 v of swing at 0.2 ma
xrlp outp vss vss rppd w=1u l=5.8u
xrln outn vss vss rppd w=1u l=5.8u
.ends
