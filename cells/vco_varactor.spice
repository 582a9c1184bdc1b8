* tuning varactor pair with replica gate bias
.subckt vco_varactor tankp tankn vtune vdd vss

* varactors, 299.6 um for about 195 fF of span through the coupling caps
* Twenty-eight 10.7 um fingers a side. Shorter fingers lower the loss in the kit's RF mode (Q at
* vtune 1.0 V of 26 against 16 for twenty 15.6 um fingers at tt), which lifts the start-up margin at
* slow, -40 C from 2.20 to 2.32. Every extracted finger is one PSP device, so the main run costs 14%
* more CPU. The shorter fingers also add capacitance, so the width is 299.6 um rather than 312 um,
* to keep c_vt06_ff 10 fF under its 315 fF and the band's top where it was.
* rfmode=1 runs the kit's RF model (gate and channel resistance, non-quasi-static), which sets
* the varactor's loss. Extraction carries it onto every finger; on this one ng=28 line the
* schematic alone reads lossier than the drawn fingers.
xvarp vtune gatep vtune vtune sg13_lv_pmos w=299.6u l=0.25u ng=28 rfmode=1
xvarn vtune gaten vtune vtune sg13_lv_pmos w=299.6u l=0.25u ng=28 rfmode=1

* coupling, about 4.9 pF, near 5 times the varactor's largest capacitance
xcoupp tankp gatep cap_cmim w=57u l=57u
xcoupn tankn gaten cap_cmim w=57u l=57u

* gate feeds, about 2 mohm so that their noise at 1 mhz is filtered by the coupling caps
xrgatep bias gatep vss rhigh w=0.5u l=760u
xrgaten bias gaten vss rhigh w=0.5u l=760u

* tap near vdd/2, 12 ua with the replica branch
xrtop vdd tap vss rppd w=0.5u l=97u
xrbot tap vss vss rppd w=0.5u l=146u
* replica with the varactor's length and finger width, so the gate bias is the tap less a tracking vsg
xrep bias bias tap tap sg13_lv_pmos w=10.7u l=0.25u ng=1
* about 4 ua through the replica
xrrep bias vss vss rppd w=0.5u l=97u

* well capacitor, about 9.6 pF from vtune to vss in three cmim clear of the routed tank busses
* The varactors' well carries their common-mode current at twice the carrier. Returned here, the
* well's ripple no longer depends on what drives vtune (2.6% of frequency at fast, code 0, between
* 1 kohm alone and a loop filter's 10 pF at the pin); 6 pF would leave 0.12% of that.
xwellt vss vtune cap_cmim w=48u l=40.75u
xwellm vss vtune cap_cmim w=48u l=51.94u
xwellb vss vtune cap_cmim w=48u l=40.75u
.ends
