* binary-weighted switched capacitor array
.subckt vco_band_array tankp tankn b0 b1 b2 bn0 bn1 bn2 vss
* fixed trim, sized to centre the band on the extracted cells and routing
xtrim tankp tankn cap_cmim w=5.3u l=5.3u

* band array, bit k has 2^k units
xu0 tankp tankn b0 bn0 vss vco_switch_unit
xu1a tankp tankn b1 bn1 vss vco_switch_unit
xu1b tankp tankn b1 bn1 vss vco_switch_unit
xu2a tankp tankn b2 bn2 vss vco_switch_unit
xu2b tankp tankn b2 bn2 vss vco_switch_unit
xu2c tankp tankn b2 bn2 vss vco_switch_unit
xu2d tankp tankn b2 bn2 vss vco_switch_unit
.ends
