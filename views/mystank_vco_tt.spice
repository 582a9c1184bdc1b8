* generated file, do not edit
* written by `python3 views/generate.py build/signoff/vco/spec/model`
* from the model bench's run folders in build/signoff/vco/spec/model (input tables sha256 271e42eaae2f)
* corner tt, phase-noise estimate -118.3569 dBc/Hz at 1 MHz,
* white FM of 2.91969 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.7718291, 0.05, 2.76969489, 0.1, 2.76585693, 0.15, 2.75946084, 0.2, 2.7507137,
+ 0.25, 2.74089612, 0.3, 2.72959066, 0.35, 2.71646798, 0.4, 2.70230698, 0.45, 2.68748949,
+ 0.5, 2.67239283, 0.55, 2.65678262, 0.6, 2.64059215, 0.65, 2.62492969, 0.7, 2.60936626,
+ 0.75, 2.59424106, 0.8, 2.57944966, 0.85, 2.56525125, 0.9, 2.55188747, 0.95, 2.54151302,
+ 1, 2.532504, 1.05, 2.52509588, 1.1, 2.51978787, 1.15, 2.51676423, 1.2, 2.51543821)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.67959116, 0.05, 2.67774009, 0.1, 2.67433899, 0.15, 2.66859743, 0.2, 2.66069521,
+ 0.25, 2.65180931, 0.3, 2.64155109, 0.35, 2.62960464, 0.4, 2.61668928, 0.45, 2.60315442,
+ 0.5, 2.58934733, 0.55, 2.57504884, 0.6, 2.56019803, 0.65, 2.54580004, 0.7, 2.53148191,
+ 0.75, 2.51755444, 0.8, 2.50392328, 0.85, 2.49083595, 0.9, 2.47852382, 0.95, 2.46894202,
+ 1, 2.46063821, 1.05, 2.45383371, 1.1, 2.44899944, 1.15, 2.44630764, 1.2, 2.44515909)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.59580835, 0.05, 2.59419284, 0.1, 2.59115956, 0.15, 2.58597367, 0.2, 2.57879196,
+ 0.25, 2.57070095, 0.3, 2.56133702, 0.35, 2.55039926, 0.4, 2.53855313, 0.45, 2.52612064,
+ 0.5, 2.51342421, 0.55, 2.50025696, 0.6, 2.48656422, 0.65, 2.47326316, 0.7, 2.46002684,
+ 0.75, 2.44718746, 0.8, 2.43476847, 0.85, 2.42283954, 0.9, 2.4116209, 0.95, 2.40287113,
+ 1, 2.39530592, 1.05, 2.38913126, 1.1, 2.38475376, 1.15, 2.38230939, 1.2, 2.38129988)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.51925423, 0.05, 2.5178283, 0.1, 2.51511667, 0.15, 2.5104079, 0.2, 2.50384685,
+ 0.25, 2.49644085, 0.3, 2.48784895, 0.35, 2.47778377, 0.4, 2.46686349, 0.45, 2.45538688,
+ 0.5, 2.44375947, 0.55, 2.4317705, 0.6, 2.41927796, 0.65, 2.40711962, 0.7, 2.39500913,
+ 0.75, 2.38320706, 0.8, 2.37163642, 0.85, 2.36052315, 0.9, 2.35008077, 0.95, 2.34192432,
+ 1, 2.33489021, 1.05, 2.32917281, 1.1, 2.32514109, 1.15, 2.32291315, 1.2, 2.32202272)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.44915016, 0.05, 2.44790234, 0.1, 2.44551694, 0.15, 2.44129695, 0.2, 2.43537843,
+ 0.25, 2.42867919, 0.3, 2.42088256, 0.35, 2.41171927, 0.4, 2.40175361, 0.45, 2.39125862,
+ 0.5, 2.38051197, 0.55, 2.36933201, 0.6, 2.35767179, 0.65, 2.34631746, 0.7, 2.3350039,
+ 0.75, 2.32397262, 0.8, 2.31315169, 0.85, 2.30276028, 0.9, 2.29300574, 0.95, 2.28537704,
+ 1, 2.27881545, 1.05, 2.27350444, 1.1, 2.2697792, 1.15, 2.26774081, 1.2, 2.2669529)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.38542003, 0.05, 2.38428904, 0.1, 2.38212814, 0.15, 2.37824132, 0.2, 2.37276102,
+ 0.25, 2.36654589, 0.3, 2.35929693, 0.35, 2.35075986, 0.4, 2.34146108, 0.45, 2.33165709,
+ 0.5, 2.32161071, 0.55, 2.31114856, 0.6, 2.30022865, 0.65, 2.28959112, 0.7, 2.27898881,
+ 0.75, 2.26864595, 0.8, 2.25849486, 0.85, 2.24874921, 0.9, 2.23961093, 0.95, 2.23245677,
+ 1, 2.22632011, 1.05, 2.22137416, 1.1, 2.21792348, 1.15, 2.21605279, 1.2, 2.21535389)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.32625383, 0.05, 2.32522436, 0.1, 2.32326019, 0.15, 2.31966791, 0.2, 2.31457691,
+ 0.25, 2.30879063, 0.3, 2.30202727, 0.35, 2.29404599, 0.4, 2.28533914, 0.45, 2.27614941,
+ 0.5, 2.26672602, 0.55, 2.25690264, 0.6, 2.24664246, 0.65, 2.23664528, 0.7, 2.22667933,
+ 0.75, 2.21695259, 0.8, 2.20740145, 0.85, 2.19823421, 0.9, 2.18964905, 0.95, 2.18292285,
+ 1, 2.177169, 1.05, 2.17255227, 1.1, 2.1693473, 1.15, 2.16762598, 1.2, 2.16700394)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.27112268, 0.05, 2.27018276, 0.1, 2.26839244, 0.15, 2.26506269, 0.2, 2.26031872,
+ 0.25, 2.25491562, 0.3, 2.24858537, 0.35, 2.24110032, 0.4, 2.23292202, 0.45, 2.22428115,
+ 0.5, 2.21541505, 0.55, 2.2061636, 0.6, 2.19649388, 0.65, 2.18707207, 0.7, 2.17767815,
+ 0.75, 2.16850549, 0.8, 2.15949423, 0.85, 2.15084817, 0.9, 2.14276149, 0.95, 2.13642229,
+ 1, 2.13101547, 1.05, 2.12669639, 1.1, 2.12371298, 1.15, 2.12212458, 1.2, 2.12156969)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.35936855, 0.05, 1.35468368, 0.1, 1.349676, 0.15, 1.34421574, 0.2, 1.33841436,
+ 0.25, 1.33246569, 0.3, 1.32641725, 0.35, 1.32158003, 0.4, 1.31661598, 0.45, 1.31166341,
+ 0.5, 1.30686852, 0.55, 1.30213908, 0.6, 1.29770813, 0.65, 1.29684598, 0.7, 1.29642806,
+ 0.75, 1.29649935, 0.8, 1.29665863, 0.85, 1.29692136, 0.9, 1.29730281, 0.95, 1.29879889,
+ 1, 1.30077738, 1.05, 1.3029363, 1.1, 1.30530929, 1.15, 1.30776406, 1.2, 1.31029922)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.35110373, 0.05, 1.34644123, 0.1, 1.34146047, 0.15, 1.33601868, 0.2, 1.33022999,
+ 0.25, 1.32429207, 0.3, 1.31824818, 0.35, 1.31337646, 0.4, 1.30837394, 0.45, 1.30337832,
+ 0.5, 1.29853703, 0.55, 1.29376326, 0.6, 1.28928662, 0.65, 1.28841907, 0.7, 1.28799878,
+ 0.75, 1.2880709, 0.8, 1.28822714, 0.85, 1.2884845, 0.9, 1.28886081, 0.95, 1.29035288,
+ 1, 1.29233722, 1.05, 1.29450414, 1.1, 1.29687618, 1.15, 1.2993213, 1.2, 1.30185611)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.34300291, 0.05, 1.33837098, 0.1, 1.3334136, 0.15, 1.32799179, 0.2, 1.32221618,
+ 0.25, 1.3162906, 0.3, 1.31025513, 0.35, 1.30534127, 0.4, 1.30029711, 0.45, 1.29525779,
+ 0.5, 1.29036621, 0.55, 1.28554569, 0.6, 1.28101984, 0.65, 1.28014077, 0.7, 1.27971391,
+ 0.75, 1.27976808, 0.8, 1.27985248, 0.85, 1.28003915, 0.9, 1.28034943, 0.95, 1.28179468,
+ 1, 1.28373662, 1.05, 1.28587537, 1.1, 1.28823424, 1.15, 1.29067782, 1.2, 1.29321552)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.33501642, 0.05, 1.33041843, 0.1, 1.32548637, 0.15, 1.32008675, 0.2, 1.31432566,
+ 0.25, 1.30841278, 0.3, 1.30238502, 0.35, 1.29742914, 0.4, 1.29234227, 0.45, 1.28725745,
+ 0.5, 1.28228653, 0.55, 1.27735117, 0.6, 1.27271466, 0.65, 1.27176212, 0.7, 1.27126739,
+ 0.75, 1.27127416, 0.8, 1.27135772, 0.85, 1.27154188, 0.9, 1.27184896, 0.95, 1.27329496,
+ 1, 1.27523993, 1.05, 1.27737981, 1.1, 1.27974385, 1.15, 1.28218991, 1.2, 1.2847244)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.32711591, 0.05, 1.32254631, 0.1, 1.3176325, 0.15, 1.31223003, 0.2, 1.30645281,
+ 0.25, 1.30051933, 0.3, 1.29446321, 0.35, 1.28942396, 0.4, 1.28424427, 0.45, 1.2790663,
+ 0.5, 1.27403514, 0.55, 1.26906038, 0.6, 1.26438578, 0.65, 1.26342668, 0.7, 1.26293041,
+ 0.75, 1.26293781, 0.8, 1.26301742, 0.85, 1.26319457, 0.9, 1.26349517, 0.95, 1.26493867,
+ 1, 1.26688582, 1.05, 1.26902515, 1.1, 1.27139077, 1.15, 1.27383851, 1.2, 1.27636845)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.31887639, 0.05, 1.31435676, 0.1, 1.30949102, 0.15, 1.30412353, 0.2, 1.29837925,
+ 0.25, 1.29247723, 0.3, 1.28644778, 0.35, 1.28138388, 0.4, 1.27617169, 0.45, 1.27096028,
+ 0.5, 1.26589452, 0.55, 1.26088225, 0.6, 1.25616394, 0.65, 1.25519571, 0.7, 1.2546958,
+ 0.75, 1.25470094, 0.8, 1.25477456, 0.85, 1.25494193, 0.9, 1.2552325, 0.95, 1.25666998,
+ 1, 1.25861741, 1.05, 1.26075796, 1.1, 1.26312098, 1.15, 1.26556883, 1.2, 1.26809808)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.31073802, 0.05, 1.3062673, 0.1, 1.30145108, 0.15, 1.2961254, 0.2, 1.29041119,
+ 0.25, 1.28454169, 0.3, 1.27853827, 0.35, 1.27344888, 0.4, 1.26820579, 0.45, 1.26295699,
+ 0.5, 1.25785433, 0.55, 1.25280376, 0.6, 1.24804132, 0.65, 1.24706284, 0.7, 1.24655535,
+ 0.75, 1.24655598, 0.8, 1.24662095, 0.85, 1.246779, 0.9, 1.2470583, 0.95, 1.24848497,
+ 1, 1.25043114, 1.05, 1.25257119, 1.1, 1.25493212, 1.15, 1.25737784, 1.2, 1.2599058)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.30267649, 0.05, 1.29825344, 0.1, 1.29348902, 0.15, 1.28820602, 0.2, 1.28252872,
+ 0.25, 1.27668881, 0.3, 1.27071181, 0.35, 1.26559589, 0.4, 1.26032113, 0.45, 1.2550349,
+ 0.5, 1.24989322, 0.55, 1.24480232, 0.6, 1.23999819, 0.65, 1.23900511, 0.7, 1.23848804,
+ 0.75, 1.23848238, 0.8, 1.23853651, 0.85, 1.2386821, 0.9, 1.23895125, 0.95, 1.2403701,
+ 1, 1.24231066, 1.05, 1.24444917, 1.1, 1.24680929, 1.15, 1.24925022, 1.2, 1.25177614)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {170870.916*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
