* generated file, do not edit
* written by `python3 views/generate.py /tmp/ci_main_refit/build/signoff/vco/spec/model`
* from the model bench's run folders in /tmp/ci_main_refit/build/signoff/vco/spec/model (input tables sha256 f602bb980796)
* corner fast_mos_slow_passives, phase-noise estimate -118.0762 dBc/Hz at 1 MHz,
* white FM of 3.11465 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.65912918, 0.05, 2.65920161, 0.1, 2.65927507, 0.15, 2.65718815, 0.2, 2.65301349,
+ 0.25, 2.64781713, 0.3, 2.64113877, 0.35, 2.63329169, 0.4, 2.62421244, 0.45, 2.61437311,
+ 0.5, 2.60423089, 0.55, 2.59341163, 0.6, 2.58205526, 0.65, 2.57071947, 0.7, 2.55934086,
+ 0.75, 2.54798189, 0.8, 2.53664728, 0.85, 2.52550967, 0.9, 2.51473579, 0.95, 2.50433878,
+ 1, 2.4944476, 1.05, 2.48509357, 1.1, 2.47652265, 1.15, 2.46895078, 1.2, 2.46222794)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.56994359, 0.05, 2.57004212, 0.1, 2.57011446, 0.15, 2.56821677, 0.2, 2.56441773,
+ 0.25, 2.55968283, 0.3, 2.55359356, 0.35, 2.54643703, 0.4, 2.53815199, 0.45, 2.52916776,
+ 0.5, 2.51990051, 0.55, 2.51000666, 0.6, 2.49961502, 0.65, 2.48923754, 0.7, 2.47881427,
+ 0.75, 2.46840064, 0.8, 2.45800144, 0.85, 2.44784782, 0.9, 2.43826353, 0.95, 2.42899838,
+ 1, 2.42017583, 1.05, 2.4118258, 1.1, 2.40418736, 1.15, 2.39746762, 1.2, 2.39152704)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.48887484, 0.05, 2.48899657, 0.1, 2.48906775, 0.15, 2.48733167, 0.2, 2.48385375,
+ 0.25, 2.4795135, 0.3, 2.47392838, 0.35, 2.46736318, 0.4, 2.45975917, 0.45, 2.45150875,
+ 0.5, 2.44322704, 0.55, 2.43442498, 0.6, 2.42516524, 0.65, 2.41590556, 0.7, 2.40659063,
+ 0.75, 2.39726895, 0.8, 2.38794501, 0.85, 2.37876329, 0.9, 2.3698637, 0.95, 2.36125537,
+ 1, 2.35306009, 1.05, 2.34530589, 1.1, 2.33823264, 1.15, 2.33204282, 1.2, 2.32659824)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.4159429, 0.05, 2.41608349, 0.1, 2.41615168, 0.15, 2.41460502, 0.2, 2.41150383,
+ 0.25, 2.40762691, 0.3, 2.40263259, 0.35, 2.39675724, 0.4, 2.38994532, 0.45, 2.38254497,
+ 0.5, 2.37489617, 0.55, 2.36671127, 0.6, 2.35809748, 0.65, 2.34948289, 0.7, 2.34081409,
+ 0.75, 2.33213458, 0.8, 2.3234496, 0.85, 2.31489361, 0.9, 2.30659776, 0.95, 2.29856906,
+ 1, 2.29092794, 1.05, 2.28370054, 1.1, 2.27712724, 1.15, 2.27140642, 1.2, 2.26640089)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.35007546, 0.05, 2.3502394, 0.1, 2.35030745, 0.15, 2.34886916, 0.2, 2.34598378,
+ 0.25, 2.3423716, 0.3, 2.33771558, 0.35, 2.3322388, 0.4, 2.32588768, 0.45, 2.31898555,
+ 0.5, 2.31184872, 0.55, 2.30420698, 0.6, 2.29616259, 0.65, 2.28811625, 0.7, 2.28001676,
+ 0.75, 2.27190426, 0.8, 2.26378341, 0.85, 2.25578064, 0.9, 2.24801861, 0.95, 2.24050293,
+ 1, 2.23335292, 1.05, 2.2265928, 1.1, 2.22046315, 1.15, 2.21515858, 1.2, 2.21054276)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.28888187, 0.05, 2.28906618, 0.1, 2.28913401, 0.15, 2.28779178, 0.2, 2.28509767,
+ 0.25, 2.28172011, 0.3, 2.27736491, 0.35, 2.27224222, 0.4, 2.26630056, 0.45, 2.2598413,
+ 0.5, 2.25315947, 0.55, 2.24600173, 0.6, 2.23846443, 0.65, 2.23092401, 0.7, 2.22333174,
+ 0.75, 2.21572509, 0.8, 2.20810781, 0.85, 2.20059879, 0.9, 2.19331426, 0.95, 2.18625747,
+ 1, 2.1795471, 1.05, 2.17320594, 1.1, 2.1674742, 1.15, 2.16254282, 1.2, 2.15827627)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.2319901, 0.05, 2.23219223, 0.1, 2.23225968, 0.15, 2.2310027, 0.2, 2.22847882,
+ 0.25, 2.22531037, 0.3, 2.22122295, 0.35, 2.21641557, 0.4, 2.21083858, 0.45, 2.20477372,
+ 0.5, 2.19849747, 0.55, 2.19177156, 0.6, 2.1846868, 0.65, 2.17759772, 0.7, 2.17045846,
+ 0.75, 2.16330374, 0.8, 2.15613672, 0.85, 2.14906979, 0.9, 2.14221274, 0.95, 2.13556723,
+ 1, 2.12925127, 1.05, 2.1232864, 1.1, 2.11791235, 1.15, 2.11331622, 1.2, 2.10936325)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.17891826, 0.05, 2.17913624, 0.1, 2.17920338, 0.15, 2.17802284, 0.2, 2.17565142,
+ 0.25, 2.17267014, 0.3, 2.16882229, 0.35, 2.16429708, 0.4, 2.15904637, 0.45, 2.15333478,
+ 0.5, 2.14742226, 0.55, 2.14108309, 0.6, 2.13440384, 0.65, 2.12771966, 0.7, 2.1209868,
+ 0.75, 2.11423767, 0.8, 2.10747538, 0.85, 2.10080602, 0.9, 2.09433367, 0.95, 2.08805863,
+ 1, 2.08209819, 1.05, 2.07647303, 1.1, 2.07142205, 1.15, 2.06712851, 1.2, 2.06345826)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.50669466, 0.05, 1.50651341, 0.1, 1.50628119, 0.15, 1.50590831, 0.2, 1.50539875,
+ 0.25, 1.50481375, 0.3, 1.50408445, 0.35, 1.50317694, 0.4, 1.50208887, 0.45, 1.50084566,
+ 0.5, 1.49947395, 0.55, 1.49779948, 0.6, 1.49597805, 0.65, 1.49423759, 0.7, 1.49257144,
+ 0.75, 1.49101205, 0.8, 1.48949686, 0.85, 1.48805911, 0.9, 1.48672425, 0.95, 1.48547152,
+ 1, 1.48438964, 1.05, 1.48347659, 1.1, 1.48276465, 1.15, 1.48228593, 1.2, 1.48197978)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.50041345, 0.05, 1.50022997, 0.1, 1.49999198, 0.15, 1.49959811, 0.2, 1.49905431,
+ 0.25, 1.49843023, 0.3, 1.4976533, 0.35, 1.49668963, 0.4, 1.49554335, 0.45, 1.49423811,
+ 0.5, 1.49280193, 0.55, 1.49105808, 0.6, 1.48916367, 0.65, 1.4873529, 0.7, 1.48561805,
+ 0.75, 1.48399185, 0.8, 1.48241136, 0.85, 1.48086446, 0.9, 1.47926449, 0.95, 1.47775383,
+ 1, 1.47643367, 1.05, 1.47531119, 1.1, 1.47440912, 1.15, 1.47376969, 1.2, 1.47333714)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.49391281, 0.05, 1.49372747, 0.1, 1.49348361, 0.15, 1.49306928, 0.2, 1.49249254,
+ 0.25, 1.49183113, 0.3, 1.49100943, 0.35, 1.48999465, 0.4, 1.48879386, 0.45, 1.4874312,
+ 0.5, 1.4857892, 0.55, 1.48379114, 0.6, 1.48163344, 0.65, 1.47956128, 0.7, 1.47756633,
+ 0.75, 1.47568353, 0.8, 1.47385485, 0.85, 1.47210589, 0.9, 1.47047093, 0.95, 1.46892375,
+ 1, 1.46758208, 1.05, 1.46645095, 1.1, 1.46553677, 1.15, 1.46489636, 1.2, 1.4644789)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.4864827, 0.05, 1.48629882, 0.1, 1.48605007, 0.15, 1.48558253, 0.2, 1.48490785,
+ 0.25, 1.48412825, 0.3, 1.4831578, 0.35, 1.48197606, 0.4, 1.48058223, 0.45, 1.47901158,
+ 0.5, 1.47729998, 0.55, 1.47526357, 0.6, 1.47306916, 0.65, 1.47095706, 0.7, 1.46892363,
+ 0.75, 1.46701203, 0.8, 1.46514777, 0.85, 1.46336373, 0.9, 1.46169513, 0.95, 1.46012045,
+ 1, 1.45875363, 1.05, 1.45761241, 1.1, 1.45668699, 1.15, 1.45604676, 1.2, 1.45564537)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.47824255, 0.05, 1.47805795, 0.1, 1.4778025, 0.15, 1.47731791, 0.2, 1.4766184,
+ 0.25, 1.47581229, 0.3, 1.47481622, 0.35, 1.47360413, 0.4, 1.47217753, 0.45, 1.47057256,
+ 0.5, 1.46882439, 0.55, 1.46675594, 0.6, 1.46452184, 0.65, 1.46237152, 0.7, 1.46030764,
+ 0.75, 1.45836165, 0.8, 1.4564632, 0.85, 1.45464594, 0.9, 1.45295378, 0.95, 1.45134472,
+ 1, 1.44995378, 1.05, 1.44880313, 1.1, 1.44786795, 1.15, 1.44723059, 1.2, 1.44684808)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.46997481, 0.05, 1.46978982, 0.1, 1.46952773, 0.15, 1.46902631, 0.2, 1.46830452,
+ 0.25, 1.46747642, 0.3, 1.46645079, 0.35, 1.46520782, 0.4, 1.46374952, 0.45, 1.46211196,
+ 0.5, 1.46033512, 0.55, 1.45822923, 0.6, 1.45595661, 0.65, 1.453773, 0.7, 1.45167703,
+ 0.75, 1.44969687, 0.8, 1.44776511, 0.85, 1.44592489, 0.9, 1.44420221, 0.95, 1.44256013,
+ 1, 1.44114578, 1.05, 1.43998975, 1.1, 1.43905012, 1.15, 1.43841638, 1.2, 1.43805163)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.46169004, 0.05, 1.46150608, 0.1, 1.46123873, 0.15, 1.46072322, 0.2, 1.45997896,
+ 0.25, 1.45912576, 0.3, 1.45807106, 0.35, 1.45679803, 0.4, 1.455309, 0.45, 1.45364414,
+ 0.5, 1.45183784, 0.55, 1.4496953, 0.6, 1.44738617, 0.65, 1.44517302, 0.7, 1.44304223,
+ 0.75, 1.44102921, 0.8, 1.43907225, 0.85, 1.43720229, 0.9, 1.43545225, 0.95, 1.43377897,
+ 1, 1.43234795, 1.05, 1.43118826, 1.1, 1.43024056, 1.15, 1.42960992, 1.2, 1.42926369)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.4533927, 0.05, 1.45320887, 0.1, 1.45293516, 0.15, 1.45240344, 0.2, 1.45163604,
+ 0.25, 1.45075784, 0.3, 1.44967496, 0.35, 1.44837288, 0.4, 1.44685738, 0.45, 1.44516497,
+ 0.5, 1.44332676, 0.55, 1.44115169, 0.6, 1.43881407, 0.65, 1.43656595, 0.7, 1.43440155,
+ 0.75, 1.43236163, 0.8, 1.43037611, 0.85, 1.42847614, 0.9, 1.42669795, 0.95, 1.42500301,
+ 1, 1.42355649, 1.05, 1.42239252, 1.1, 1.42143811, 1.15, 1.42081173, 1.2, 1.42048484)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {176483.801*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
