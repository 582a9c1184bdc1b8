* tuning varactor pair with replica gate bias
.subckt vco_varactor tankp tankn vtune vdd vss

* varactors
xvarp vtune gatep vtune vtune sg13_lv_pmos w=240u l=0.25u ng=120
xvarn vtune gaten vtune vtune sg13_lv_pmos w=240u l=0.25u ng=120

* coupling
xcoupp tankp gatep cap_cmim w=50u l=50u
xcoupn tankn gaten cap_cmim w=50u l=50u

* gate bias resistors
xrgatep bias gatep vss rhigh w=0.5u l=700u
xrgaten bias gaten vss rhigh w=0.5u l=700u

* divider and replica
xrtop vdd tap vss rppd w=0.5u l=97u
xrbot tap vss vss rppd w=0.5u l=146u
xrep bias bias tap tap sg13_lv_pmos w=8u l=0.25u ng=4
xrrep bias vss vss rppd w=0.5u l=97u
.ends
