* unit switched capacitor, 72 fF step
.subckt vco_switch_unit tankp tankn b bn vss
* two 144 fF in series give the 72 fF step
* both top plates face the tank so that the bottom plates' substrate load sits on a and b, the same on both sides
xca tankp sa cap_cmim w=9.76u l=9.76u
xcb tankn sb cap_cmim w=9.76u l=9.76u
* 30 um keeps ron near 30 ohm for a unit q of 30
* Five fingers give a and b one end strip each, so both sides carry the same junction. Six put both ends on b,
* and alternating the units' orientation instead would still leave bit 0, a single unit, lopsided.
xsw sa b sb vss sg13_lv_nmos w=30u l=0.13u ng=5

* off bias at 0.65 vdd from bn
* thevenin 22 kohm settles a and b in about 6 ns
* rhigh keeps each resistor one short straight body, because an extracted serpentine of rppd
* pieces adds hundreds of nets and made a transient about 40 times slower
xrta bn sa vss rhigh w=0.5u l=11.2u
xrba sa vss vss rhigh w=0.5u l=21u
xrtb bn sb vss rhigh w=0.5u l=11.2u
xrbb sb vss vss rhigh w=0.5u l=21u
.ends
