* generated file, do not edit
* written by `python3 views/generate.py build/signoff/vco/spec/model`
* from the model bench's run folders in build/signoff/vco/spec/model (input tables sha256 271e42eaae2f)
* corner fast, phase-noise estimate -117.3742 dBc/Hz at 1 MHz,
* white FM of 3.66105 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.65717865, 0.05, 2.65458645, 0.1, 2.65124438, 0.15, 2.64598737, 0.2, 2.63885635,
+ 0.25, 2.63063498, 0.3, 2.62102866, 0.35, 2.61063347, 0.4, 2.59921839, 0.45, 2.58716327,
+ 0.5, 2.57483526, 0.55, 2.56200698, 0.6, 2.54863223, 0.65, 2.53678082, 0.7, 2.52488696,
+ 0.75, 2.5132088, 0.8, 2.50169544, 0.85, 2.49054104, 0.9, 2.47992861, 0.95, 2.47223046,
+ 1, 2.46533414, 1.05, 2.45939256, 1.1, 2.45470114, 1.15, 2.45146862, 1.2, 2.44940907)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.58393892, 0.05, 2.58157981, 0.1, 2.57854106, 0.15, 2.57371294, 0.2, 2.56713651,
+ 0.25, 2.559553, 0.3, 2.55068269, 0.35, 2.54106278, 0.4, 2.53049198, 0.45, 2.51931968,
+ 0.5, 2.50788415, 0.55, 2.49597484, 0.6, 2.4835469, 0.65, 2.47251508, 0.7, 2.46143762,
+ 0.75, 2.45055629, 0.8, 2.44005173, 0.85, 2.42987897, 0.9, 2.42019488, 0.95, 2.41314918,
+ 1, 2.40684429, 1.05, 2.40142629, 1.1, 2.39716419, 1.15, 2.39424663, 1.2, 2.39239705)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.51634853, 0.05, 2.51419126, 0.1, 2.51141495, 0.15, 2.50695956, 0.2, 2.50086635,
+ 0.25, 2.49383922, 0.3, 2.48561196, 0.35, 2.4766718, 0.4, 2.46684211, 0.45, 2.4564453,
+ 0.5, 2.44589292, 0.55, 2.43504522, 0.6, 2.42370729, 0.65, 2.41362393, 0.7, 2.40348972,
+ 0.75, 2.39352794, 0.8, 2.38369344, 0.85, 2.37415565, 0.9, 2.36507516, 0.95, 2.35845189,
+ 1, 2.35253351, 1.05, 2.34746169, 1.1, 2.34348724, 1.15, 2.34078423, 1.2, 2.3390909)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.45369987, 0.05, 2.45171815, 0.1, 2.44919173, 0.15, 2.4451636, 0.2, 2.43963037,
+ 0.25, 2.43324599, 0.3, 2.42576031, 0.35, 2.41760703, 0.4, 2.40863199, 0.45, 2.39912636,
+ 0.5, 2.38937687, 0.55, 2.37920184, 0.6, 2.36856006, 0.65, 2.35908795, 0.7, 2.3495652,
+ 0.75, 2.34020287, 0.8, 2.33095685, 0.85, 2.3219878, 0.9, 2.31344842, 0.95, 2.30720466,
+ 1, 2.30163359, 1.05, 2.29687268, 1.1, 2.29315636, 1.15, 2.29064541, 1.2, 2.28909139)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.39689749, 0.05, 2.39510545, 0.1, 2.39280679, 0.15, 2.38904203, 0.2, 2.38385179,
+ 0.25, 2.3778659, 0.3, 2.37084403, 0.35, 2.36318635, 0.4, 2.35475313, 0.45, 2.3458176,
+ 0.5, 2.33664801, 0.55, 2.32707239, 0.6, 2.31705187, 0.65, 2.30812658, 0.7, 2.29915142,
+ 0.75, 2.29032638, 0.8, 2.28160821, 0.85, 2.27314977, 0.9, 2.26509655, 0.95, 2.25919431,
+ 1, 2.25393586, 1.05, 2.2494549, 1.1, 2.24597066, 1.15, 2.24363205, 1.2, 2.24220261)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.34370144, 0.05, 2.34203251, 0.1, 2.33989867, 0.15, 2.33636881, 0.2, 2.33148527,
+ 0.25, 2.3258562, 0.3, 2.31924981, 0.35, 2.31203715, 0.4, 2.30409114, 0.45, 2.29566866,
+ 0.5, 2.2870214, 0.55, 2.27798599, 0.6, 2.2685264, 0.65, 2.26009549, 0.7, 2.25161611,
+ 0.75, 2.24327792, 0.8, 2.23503833, 0.85, 2.22704316, 0.9, 2.21943141, 0.95, 2.21384008,
+ 1, 2.20886592, 1.05, 2.20463945, 1.1, 2.20136599, 1.15, 2.1991834, 1.2, 2.19786641)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.29380681, 0.05, 2.29224775, 0.1, 2.29026067, 0.15, 2.28694103, 0.2, 2.28233259,
+ 0.25, 2.27702382, 0.3, 2.27079095, 0.35, 2.26397791, 0.4, 2.25647089, 0.45, 2.24851088,
+ 0.5, 2.24033446, 0.55, 2.23178719, 0.6, 2.22283488, 0.65, 2.21485202, 0.7, 2.20682169,
+ 0.75, 2.19892471, 0.8, 2.19111941, 0.85, 2.18354493, 0.9, 2.17633431, 0.95, 2.17102586,
+ 1, 2.16631097, 1.05, 2.16231631, 1.1, 2.15923447, 1.15, 2.1571935, 1.2, 2.15597815)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.24687338, 0.05, 2.24541263, 0.1, 2.24355723, 0.15, 2.24042682, 0.2, 2.23606615,
+ 0.25, 2.23104619, 0.3, 2.22515051, 0.35, 2.21869976, 0.4, 2.21158998, 0.45, 2.20404829,
+ 0.5, 2.19629831, 0.55, 2.18819421, 0.6, 2.17970271, 0.65, 2.17212756, 0.7, 2.1645063,
+ 0.75, 2.15701127, 0.8, 2.14960129, 0.85, 2.14240999, 0.9, 2.13556524, 0.95, 2.13051549,
+ 1, 2.12603739, 1.05, 2.12225422, 1.1, 2.11934707, 1.15, 2.11743515, 1.2, 2.11631215)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.51319625, 0.05, 1.50812489, 0.1, 1.50274785, 0.15, 1.49691529, 0.2, 1.49073094,
+ 0.25, 1.48434987, 0.3, 1.47785321, 0.35, 1.47324842, 0.4, 1.4685656, 0.45, 1.46391004,
+ 0.5, 1.45939732, 0.55, 1.45495327, 0.6, 1.45083051, 0.65, 1.45029926, 0.7, 1.45024085,
+ 0.75, 1.4507096, 0.8, 1.45128556, 0.85, 1.45197088, 0.9, 1.45276856, 0.95, 1.45427116,
+ 1, 1.45627058, 1.05, 1.45837377, 1.1, 1.46063729, 1.15, 1.46293891, 1.2, 1.46529453)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.50823541, 0.05, 1.50314596, 0.1, 1.49774449, 0.15, 1.49187953, 0.2, 1.48565894,
+ 0.25, 1.47924173, 0.3, 1.47270741, 0.35, 1.46806503, 0.4, 1.46333741, 0.45, 1.45863486,
+ 0.5, 1.45408322, 0.55, 1.44959337, 0.6, 1.44542529, 0.65, 1.44488453, 0.7, 1.444817,
+ 0.75, 1.44527775, 0.8, 1.44572947, 0.85, 1.44629103, 0.9, 1.44697168, 0.95, 1.44839069,
+ 1, 1.45031472, 1.05, 1.45235415, 1.1, 1.45457193, 1.15, 1.45683762, 1.2, 1.45917581)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.5033032, 0.05, 1.4981931, 0.1, 1.49276745, 0.15, 1.4868735, 0.2, 1.48061986,
+ 0.25, 1.47417159, 0.3, 1.46760415, 0.35, 1.4629223, 0.4, 1.45814891, 0.45, 1.45340406,
+ 0.5, 1.44876208, 0.55, 1.4440989, 0.6, 1.43976082, 0.65, 1.43908966, 0.7, 1.43889443,
+ 0.75, 1.43923266, 0.8, 1.43968231, 0.85, 1.44024691, 0.9, 1.44093075, 0.95, 1.44235325,
+ 1, 1.44427983, 1.05, 1.44632654, 1.1, 1.44854801, 1.15, 1.45081407, 1.2, 1.45315328)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.49837438, 0.05, 1.4932439, 0.1, 1.48778845, 0.15, 1.48182366, 0.2, 1.47547561,
+ 0.25, 1.46892012, 0.3, 1.46223264, 0.35, 1.45741391, 0.4, 1.4524937, 0.45, 1.44760302,
+ 0.5, 1.44285774, 0.55, 1.43816691, 0.6, 1.43380626, 0.65, 1.43313498, 0.7, 1.43293936,
+ 0.75, 1.43327714, 0.8, 1.43372683, 0.85, 1.43429246, 0.9, 1.43497758, 0.95, 1.43640117,
+ 1, 1.43832755, 1.05, 1.44038043, 1.1, 1.44260199, 1.15, 1.44486684, 1.2, 1.44720768)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.4927656, 0.05, 1.48760381, 0.1, 1.48212768, 0.15, 1.47615288, 0.2, 1.46979191,
+ 0.25, 1.46322471, 0.3, 1.45652399, 0.35, 1.45167855, 0.4, 1.44673582, 0.45, 1.44181679,
+ 0.5, 1.43704279, 0.55, 1.43232684, 0.6, 1.4279411, 0.65, 1.42726786, 0.7, 1.42706992,
+ 0.75, 1.42740522, 0.8, 1.42785298, 0.85, 1.42841728, 0.9, 1.42910217, 0.95, 1.43052559,
+ 1, 1.43245391, 1.05, 1.43450717, 1.1, 1.43672762, 1.15, 1.43899126, 1.2, 1.44133089)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.48715776, 0.05, 1.48199845, 0.1, 1.47651833, 0.15, 1.47053508, 0.2, 1.46416262,
+ 0.25, 1.45758518, 0.3, 1.45087381, 0.35, 1.44600371, 0.4, 1.44103697, 0.45, 1.43608879,
+ 0.5, 1.43128614, 0.55, 1.42654674, 0.6, 1.42213321, 0.65, 1.42145778, 0.7, 1.42125599,
+ 0.75, 1.42158703, 0.8, 1.42203119, 0.85, 1.4225926, 0.9, 1.42327513, 0.95, 1.4246964,
+ 1, 1.42662671, 1.05, 1.42867862, 1.1, 1.43089688, 1.15, 1.43316213, 1.2, 1.43549624)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.48159585, 0.05, 1.47643624, 0.1, 1.47095342, 0.15, 1.46496358, 0.2, 1.45858142,
+ 0.25, 1.45199477, 0.3, 1.44527285, 0.35, 1.44038487, 0.4, 1.43539095, 0.45, 1.43041379,
+ 0.5, 1.42558698, 0.55, 1.42081937, 0.6, 1.41637748, 0.65, 1.41569814, 0.7, 1.41549334,
+ 0.75, 1.41582073, 0.8, 1.4162597, 0.85, 1.41681611, 0.9, 1.41749442, 0.95, 1.41891687,
+ 1, 1.42084193, 1.05, 1.42289023, 1.1, 1.42510713, 1.15, 1.42737053, 1.2, 1.42969849)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.47606701, 0.05, 1.47090593, 0.1, 1.46542239, 0.15, 1.45942771, 0.2, 1.45303959,
+ 0.25, 1.44644675, 0.3, 1.43971695, 0.35, 1.43480443, 0.4, 1.42978369, 0.45, 1.42478089,
+ 0.5, 1.41993158, 0.55, 1.41513615, 0.6, 1.41066828, 0.65, 1.40998391, 0.7, 1.40977362,
+ 0.75, 1.41009458, 0.8, 1.41052896, 0.85, 1.41108455, 0.9, 1.41176201, 0.95, 1.41317803,
+ 1, 1.41509501, 1.05, 1.41713664, 1.1, 1.41935392, 1.15, 1.42161136, 1.2, 1.42393214)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {191338.713*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
