* tuning varactor pair with replica gate bias
.subckt vco_varactor tankp tankn vtune vdd vss

* varactors, 312 um for about 210 fF of span through the coupling caps
* Twenty 15.6 um fingers a side, since every extracted finger is one PSP device in each transient.
* The salicided poly (7 ohm/sq) contacted at both ends gives about 1.8 ohm a side, which alone
* limits the varactor's Q at 2.44 GHz to about 40 at vtune 1.0 V and 80 at 0.2 V. The models leave it out.
* Wider fingers move the model's C-V to higher vtune, by 35 mV at 19.5 um.
* rfmode=1 runs the kit's RF model (gate and channel resistance, non-quasi-static), which sets
* the varactor's loss. Extraction carries it onto every finger; on this one ng=20 line the
* schematic alone reads lossier than the drawn fingers.
xvarp vtune gatep vtune vtune sg13_lv_pmos w=312u l=0.25u ng=20 rfmode=1
xvarn vtune gaten vtune vtune sg13_lv_pmos w=312u l=0.25u ng=20 rfmode=1

* coupling, about 4.9 pF, near 5 times the varactor's largest capacitance
xcoupp tankp gatep cap_cmim w=57u l=57u
xcoupn tankn gaten cap_cmim w=57u l=57u

* gate feeds, about 2 mohm so that their noise at 1 mhz is filtered by the coupling caps
xrgatep bias gatep vss rhigh w=0.5u l=760u
xrgaten bias gaten vss rhigh w=0.5u l=760u

* tap near vdd/2, 12 ua with the replica branch
xrtop vdd tap vss rppd w=0.5u l=97u
xrbot tap vss vss rppd w=0.5u l=146u
* replica at the varactor's length, so the gate bias is the tap less a tracking vsg, one finger
xrep bias bias tap tap sg13_lv_pmos w=8u l=0.25u ng=1
* about 4 ua through the replica
xrrep bias vss vss rppd w=0.5u l=97u
.ends
