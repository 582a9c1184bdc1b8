* band code drivers
.subckt vco_band_driver band0 band1 band2 b0 b1 b2 bn0 bn1 bn2 vdd vss

* bn feeds the switch bias dividers, up to 0.1 mA at bit 2, and a 4 um pmos keeps it within 60 mV of vdd
xpn0 bn0 band0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xnn0 bn0 band0 vss vss sg13_lv_nmos w=2u l=0.13u
xpn1 bn1 band1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xnn1 bn1 band1 vss vss sg13_lv_nmos w=2u l=0.13u
xpn2 bn2 band2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xnn2 bn2 band2 vss vss sg13_lv_nmos w=2u l=0.13u

* b drives the switch gates, at most 120 um of gate, with edges under 2 ns
xpb0 b0 bn0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb0 b0 bn0 vss vss sg13_lv_nmos w=1u l=0.13u
xpb1 b1 bn1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb1 b1 bn1 vss vss sg13_lv_nmos w=1u l=0.13u
xpb2 b2 bn2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb2 b2 bn2 vss vss sg13_lv_nmos w=1u l=0.13u
.ends
