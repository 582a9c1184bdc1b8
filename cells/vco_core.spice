* tail-less complementary core with its switched capacitor array
.subckt vco_core tankp tankn src b0 b1 b2 bn0 bn1 bn2 vdd vss
xpair tankp tankn src vdd vss vco_cross_pair
xarray tankp tankn b0 b1 b2 bn0 bn1 bn2 vss vco_band_array
.ends
