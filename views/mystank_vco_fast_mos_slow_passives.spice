* generated file, do not edit
* written by `python3 views/generate.py build/signoff/vco/spec/model`
* from the model bench's run folders in build/signoff/vco/spec/model (input tables sha256 271e42eaae2f)
* corner fast_mos_slow_passives, phase-noise estimate -117.3862 dBc/Hz at 1 MHz,
* white FM of 3.65102 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.61531885, 0.05, 2.61323299, 0.1, 2.61058915, 0.15, 2.60597311, 0.2, 2.59944264,
+ 0.25, 2.5918716, 0.3, 2.5829117, 0.35, 2.57294404, 0.4, 2.56193377, 0.45, 2.55027582,
+ 0.5, 2.53835136, 0.55, 2.52593695, 0.6, 2.51299213, 0.65, 2.5012521, 0.7, 2.48945507,
+ 0.75, 2.4778356, 0.8, 2.46638237, 0.85, 2.45525285, 0.9, 2.44473409, 0.95, 2.43728113,
+ 1, 2.43044421, 1.05, 2.42434436, 1.1, 2.41925403, 1.15, 2.41538694, 1.2, 2.41249918)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.52755713, 0.05, 2.52571921, 0.1, 2.52339545, 0.15, 2.51924788, 0.2, 2.51333374,
+ 0.25, 2.50647658, 0.3, 2.49834845, 0.35, 2.48927749, 0.4, 2.4792497, 0.45, 2.46862208,
+ 0.5, 2.45774011, 0.55, 2.44649162, 0.6, 2.43495162, 0.65, 2.42445037, 0.7, 2.41388622,
+ 0.75, 2.40347324, 0.8, 2.39319958, 0.85, 2.38320751, 0.9, 2.37363258, 0.95, 2.36673258,
+ 1, 2.36041042, 1.05, 2.35478028, 1.1, 2.3501024, 1.15, 2.34657787, 1.2, 2.34397496)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.44799199, 0.05, 2.44640536, 0.1, 2.44440532, 0.15, 2.44075328, 0.2, 2.43550253,
+ 0.25, 2.42941177, 0.3, 2.42217736, 0.35, 2.41407725, 0.4, 2.40511037, 0.45, 2.39559282,
+ 0.5, 2.38583208, 0.55, 2.3756418, 0.6, 2.36498565, 0.65, 2.35527152, 0.7, 2.34549513,
+ 0.75, 2.3358576, 0.8, 2.32634532, 0.85, 2.31709072, 0.9, 2.3082201, 0.95, 2.30180343,
+ 1, 2.29593128, 1.05, 2.2907119, 1.1, 2.28639436, 1.15, 2.28316813, 1.2, 2.28081264)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.3772292, 0.05, 2.37579727, 0.1, 2.37400248, 0.15, 2.3706548, 0.2, 2.36580809,
+ 0.25, 2.36019021, 0.3, 2.35351211, 0.35, 2.34602113, 0.4, 2.33772518, 0.45, 2.32891424,
+ 0.5, 2.31987164, 0.55, 2.31042481, 0.6, 2.30053757, 0.65, 2.29151084, 0.7, 2.28242322,
+ 0.75, 2.27346453, 0.8, 2.26461934, 0.85, 2.25601148, 0.9, 2.24775928, 0.95, 2.2417682,
+ 1, 2.23629294, 1.05, 2.23143567, 1.1, 2.22743552, 1.15, 2.22447128, 1.2, 2.22233226)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.31226196, 0.05, 2.31096183, 0.1, 2.30934234, 0.15, 2.30625643, 0.2, 2.30175886,
+ 0.25, 2.29655044, 0.3, 2.29035466, 0.35, 2.28339325, 0.4, 2.27568176, 0.45, 2.26748673,
+ 0.5, 2.25907106, 0.55, 2.25027355, 0.6, 2.24106007, 0.65, 2.23263698, 0.7, 2.2241548,
+ 0.75, 2.21579321, 0.8, 2.20753523, 0.85, 2.19949711, 0.9, 2.19179041, 0.95, 2.18617563,
+ 1, 2.18105134, 1.05, 2.1765146, 1.1, 2.17279516, 1.15, 2.17006194, 1.2, 2.16811329)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.25204738, 0.05, 2.25086047, 0.1, 2.24939345, 0.15, 2.24653627, 0.2, 2.24234469,
+ 0.25, 2.23749575, 0.3, 2.23172399, 0.35, 2.2252294, 0.4, 2.2180329, 0.45, 2.21038225,
+ 0.5, 2.20252126, 0.55, 2.1942992, 0.6, 2.18568339, 0.65, 2.17779676, 0.7, 2.16985309,
+ 0.75, 2.16202276, 0.8, 2.15428759, 0.85, 2.14675714, 0.9, 2.13953667, 0.95, 2.13425867,
+ 1, 2.12944845, 1.05, 2.12519822, 1.1, 2.12172919, 1.15, 2.11920149, 1.2, 2.11742121)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.19616314, 0.05, 2.19507459, 0.1, 2.19374024, 0.15, 2.19108445, 0.2, 2.1871626,
+ 0.25, 2.18263074, 0.3, 2.1772336, 0.35, 2.17115218, 0.4, 2.16441231, 0.45, 2.15724528,
+ 0.5, 2.14987786, 0.55, 2.14216696, 0.6, 2.13408247, 0.65, 2.12667407, 0.7, 2.11921079,
+ 0.75, 2.11185464, 0.8, 2.10458633, 0.85, 2.09750967, 0.9, 2.09072445, 0.95, 2.08574824,
+ 1, 2.08121964, 1.05, 2.07722673, 1.1, 2.07398195, 1.15, 2.07163747, 1.2, 2.07000675)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.14410321, 0.05, 2.14310078, 0.1, 2.14188301, 0.15, 2.13940506, 0.2, 2.13572284,
+ 0.25, 2.13147294, 0.3, 2.12640918, 0.35, 2.12069713, 0.4, 2.1143659, 0.45, 2.10763049,
+ 0.5, 2.10070364, 0.55, 2.0934498, 0.6, 2.08584014, 0.65, 2.07885996, 0.7, 2.07182752,
+ 0.75, 2.06489681, 0.8, 2.05804762, 0.85, 2.05137863, 0.9, 2.04498486, 0.95, 2.04028111,
+ 1, 2.03600678, 1.05, 2.032246, 1.1, 2.02920342, 1.15, 2.02702309, 1.2, 2.02552603)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.50774245, 0.05, 1.50249262, 0.1, 1.49693357, 0.15, 1.49090378, 0.2, 1.48451351,
+ 0.25, 1.47792853, 0.3, 1.47122367, 0.35, 1.46646978, 0.4, 1.46162251, 0.45, 1.45679898,
+ 0.5, 1.45212633, 0.55, 1.44751393, 0.6, 1.44322083, 0.65, 1.44251849, 0.7, 1.44234053,
+ 0.75, 1.44271165, 0.8, 1.44312244, 0.85, 1.44358675, 0.9, 1.44407538, 0.95, 1.44561624,
+ 1, 1.4476915, 1.05, 1.44984204, 1.1, 1.45218534, 1.15, 1.4546248, 1.2, 1.45718235)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.49996552, 0.05, 1.49469432, 0.1, 1.48911272, 0.15, 1.48305205, 0.2, 1.4766241,
+ 0.25, 1.46999968, 0.3, 1.46325366, 0.35, 1.45844713, 0.4, 1.45354554, 0.45, 1.44866519,
+ 0.5, 1.44393418, 0.55, 1.43923797, 0.6, 1.43479494, 0.65, 1.43399531, 0.7, 1.43371902,
+ 0.75, 1.4339945, 0.8, 1.43431216, 0.85, 1.43468764, 0.9, 1.43513624, 0.95, 1.4366866,
+ 1, 1.43877189, 1.05, 1.44093214, 1.1, 1.44327966, 1.15, 1.44572893, 1.2, 1.44829103)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.49222598, 0.05, 1.48692451, 0.1, 1.48130865, 0.15, 1.475191, 0.2, 1.46868585,
+ 0.25, 1.4619781, 0.3, 1.45513824, 0.35, 1.4502118, 0.4, 1.44518707, 0.45, 1.44017964,
+ 0.5, 1.43531565, 0.55, 1.43051882, 0.6, 1.42604077, 0.65, 1.42523674, 0.7, 1.42495694,
+ 0.75, 1.42523081, 0.8, 1.4255477, 0.85, 1.42592264, 0.9, 1.4263718, 0.95, 1.4279222,
+ 1, 1.43000994, 1.05, 1.43217717, 1.1, 1.43452819, 1.15, 1.43697888, 1.2, 1.43954545)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.48391093, 0.05, 1.47860478, 0.1, 1.47298685, 0.15, 1.46686034, 0.2, 1.46034106,
+ 0.25, 1.4536195, 0.3, 1.44676419, 0.35, 1.44180054, 0.4, 1.43673611, 0.45, 1.43169129,
+ 0.5, 1.42679064, 0.55, 1.42194799, 0.6, 1.4174337, 0.65, 1.41662216, 0.7, 1.41633601,
+ 0.75, 1.4166043, 0.8, 1.41691648, 0.85, 1.41728774, 0.9, 1.41773406, 0.95, 1.41928629,
+ 1, 1.42136819, 1.05, 1.42353796, 1.1, 1.42589259, 1.15, 1.42833973, 1.2, 1.43090768)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.47570681, 0.05, 1.47039634, 0.1, 1.46477979, 0.15, 1.45864776, 0.2, 1.45211751,
+ 0.25, 1.44538535, 0.3, 1.43851674, 0.35, 1.43351955, 0.4, 1.42841311, 0.45, 1.42333031,
+ 0.5, 1.41839201, 0.55, 1.41351006, 0.6, 1.40895728, 0.65, 1.4081366, 0.7, 1.40784174,
+ 0.75, 1.40810206, 0.8, 1.40840705, 0.85, 1.40877266, 0.9, 1.40921348, 0.95, 1.410763,
+ 1, 1.41284099, 1.05, 1.41500214, 1.1, 1.41735783, 1.15, 1.4198053, 1.2, 1.42236582)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.46755435, 0.05, 1.46224815, 0.1, 1.45663107, 0.15, 1.45049681, 0.2, 1.44395787,
+ 0.25, 1.43721733, 0.3, 1.43033853, 0.35, 1.42530781, 0.4, 1.42016531, 0.45, 1.41503938,
+ 0.5, 1.41006837, 0.55, 1.40515709, 0.6, 1.40056741, 0.65, 1.39974139, 0.7, 1.39943806,
+ 0.75, 1.39968672, 0.8, 1.39998, 0.85, 1.40033469, 0.9, 1.40076811, 0.95, 1.40231146,
+ 1, 1.40438205, 1.05, 1.40653531, 1.1, 1.40888074, 1.15, 1.41132397, 1.2, 1.41387537)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.45944502, 0.05, 1.4541465, 0.1, 1.44853645, 0.15, 1.44239866, 0.2, 1.43585382,
+ 0.25, 1.42910749, 0.3, 1.42222047, 0.35, 1.41715762, 0.4, 1.41198278, 0.45, 1.40682667,
+ 0.5, 1.401826, 0.55, 1.39688837, 0.6, 1.39227117, 0.65, 1.39143387, 0.7, 1.3911187,
+ 0.75, 1.3913554, 0.8, 1.39163766, 0.85, 1.39198191, 0.9, 1.39240473, 0.95, 1.39393445,
+ 1, 1.39599714, 1.05, 1.39814316, 1.1, 1.4004736, 1.15, 1.40290893, 1.2, 1.40545203)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.45136007, 0.05, 1.44607254, 0.1, 1.44047398, 0.15, 1.43434039, 0.2, 1.42779087,
+ 0.25, 1.42104051, 0.3, 1.41414867, 0.35, 1.40906086, 0.4, 1.40386519, 0.45, 1.39868426,
+ 0.5, 1.39365009, 0.55, 1.38868434, 0.6, 1.38404068, 0.65, 1.38319349, 0.7, 1.38286562,
+ 0.75, 1.38308958, 0.8, 1.38335954, 0.85, 1.38369224, 0.9, 1.38410456, 0.95, 1.38562276,
+ 1, 1.38766903, 1.05, 1.38980743, 1.1, 1.39213127, 1.15, 1.39455099, 1.2, 1.39708522)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {191076.487*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
