* generated file, do not edit
* written by `python3 views/generate.py build/after/spec/model`
* from the model bench's run folders in build/after/spec/model (input tables sha256 0db0c3a59c73)
* corner slow, phase-noise estimate -120.2291 dBc/Hz at 1 MHz,
* white FM of 1.89723 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.91540443, 0.05, 2.91414249, 0.1, 2.91108291, 0.15, 2.90506828, 0.2, 2.89619618,
+ 0.25, 2.88552433, 0.3, 2.87262207, 0.35, 2.8578807, 0.4, 2.84134182, 0.45, 2.82380423,
+ 0.5, 2.80603558, 0.55, 2.78760195, 0.6, 2.76857061, 0.65, 2.74952231, 0.7, 2.73069529,
+ 0.75, 2.71229011, 0.8, 2.69418134, 0.85, 2.67687844, 0.9, 2.66089314, 0.95, 2.64604302,
+ 1, 2.63351998, 1.05, 2.62330472, 1.1, 2.61625915, 1.15, 2.61238868, 1.2, 2.61049449)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.80127809, 0.05, 2.80025162, 0.1, 2.79773204, 0.15, 2.79256923, 0.2, 2.78483243,
+ 0.25, 2.77540324, 0.3, 2.76390334, 0.35, 2.75069469, 0.4, 2.73579457, 0.45, 2.71994527,
+ 0.5, 2.70386084, 0.55, 2.68714176, 0.6, 2.66983092, 0.65, 2.65244659, 0.7, 2.63524062,
+ 0.75, 2.61841668, 0.8, 2.60184874, 0.85, 2.58604252, 0.9, 2.57150701, 0.95, 2.55809197,
+ 1, 2.54686837, 1.05, 2.53779947, 1.1, 2.53158897, 1.15, 2.52822264, 1.2, 2.52657423)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.6991521, 0.05, 2.69831448, 0.1, 2.69623123, 0.15, 2.69176462, 0.2, 2.68496292,
+ 0.25, 2.67656997, 0.3, 2.6662466, 0.35, 2.65432606, 0.4, 2.64080585, 0.45, 2.62637997,
+ 0.5, 2.61171849, 0.55, 2.59645032, 0.6, 2.58059688, 0.65, 2.56462003, 0.7, 2.54878897,
+ 0.75, 2.53330943, 0.8, 2.51805465, 0.85, 2.50352679, 0.9, 2.49023488, 0.95, 2.47805701,
+ 1, 2.46794961, 1.05, 2.45985582, 1.1, 2.45435299, 1.15, 2.45141356, 1.2, 2.44997426)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.60706385, 0.05, 2.60637996, 0.1, 2.60465486, 0.15, 2.60076609, 0.2, 2.59474623,
+ 0.25, 2.58722882, 0.3, 2.57790369, 0.35, 2.56707738, 0.4, 2.55473204, 0.45, 2.54152034,
+ 0.5, 2.52807355, 0.55, 2.51404479, 0.6, 2.49943758, 0.65, 2.48466405, 0.7, 2.47000884,
+ 0.75, 2.45568266, 0.8, 2.44162453, 0.85, 2.4282977, 0.9, 2.41616574, 0.95, 2.40513954,
+ 1, 2.39606343, 1.05, 2.38885996, 1.1, 2.3840017, 1.15, 2.38145145, 1.2, 2.38020613)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.52368895, 0.05, 2.52313139, 0.1, 2.52170361, 0.15, 2.51829922, 0.2, 2.51293889,
+ 0.25, 2.50616724, 0.3, 2.49769659, 0.35, 2.48780846, 0.4, 2.47647086, 0.45, 2.46429994,
+ 0.5, 2.45189634, 0.55, 2.43903526, 0.6, 2.42561102, 0.65, 2.41196524, 0.7, 2.39840251,
+ 0.75, 2.38514036, 0.8, 2.37205037, 0.85, 2.35963294, 0.9, 2.34840937, 0.95, 2.33830215,
+ 1, 2.33004359, 1.05, 2.32354328, 1.1, 2.31919834, 1.15, 2.31695573, 1.2, 2.31586403)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.44741493, 0.05, 2.44696743, 0.1, 2.44580255, 0.15, 2.44284155, 0.2, 2.43809455,
+ 0.25, 2.43202747, 0.3, 2.42436941, 0.35, 2.41537185, 0.4, 2.4049892, 0.45, 2.39379869,
+ 0.5, 2.38236896, 0.55, 2.37038999, 0.6, 2.35783507, 0.65, 2.34502971, 0.7, 2.33229959,
+ 0.75, 2.3198653, 0.8, 2.307592, 0.85, 2.2959858, 0.9, 2.28557162, 0.95, 2.27627996,
+ 1, 2.26874117, 1.05, 2.26285386, 1.1, 2.25895219, 1.15, 2.25697269, 1.2, 2.25601245)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.37800825, 0.05, 2.37764813, 0.1, 2.37669532, 0.15, 2.37407946, 0.2, 2.36980277,
+ 0.25, 2.36427143, 0.3, 2.35722604, 0.35, 2.34889724, 0.4, 2.33923016, 0.45, 2.32877933,
+ 0.5, 2.3180948, 0.55, 2.30688056, 0.6, 2.29509867, 0.65, 2.28304207, 0.7, 2.27105327,
+ 0.75, 2.25935644, 0.8, 2.24781036, 0.85, 2.23692662, 0.9, 2.22723238, 0.95, 2.21866571,
+ 1, 2.21176419, 1.05, 2.20641454, 1.1, 2.20289818, 1.15, 2.2011449, 1.2, 2.2002977)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.31383069, 0.05, 2.31354392, 0.1, 2.31277102, 0.15, 2.31045244, 0.2, 2.30658325,
+ 0.25, 2.30152025, 0.3, 2.29501402, 0.35, 2.28727618, 0.4, 2.27824414, 0.45, 2.26845282,
+ 0.5, 2.25843324, 0.55, 2.24790203, 0.6, 2.23681121, 0.65, 2.22542387, 0.7, 2.2140979,
+ 0.75, 2.20306031, 0.8, 2.19216439, 0.85, 2.18192656, 0.9, 2.17287618, 0.95, 2.16495777,
+ 1, 2.15862397, 1.05, 2.15374962, 1.1, 2.15057128, 1.15, 2.14901426, 1.2, 2.14826506)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.20062935, 0.05, 1.1999153, 0.1, 1.19891056, 0.15, 1.19746907, 0.2, 1.19565935,
+ 0.25, 1.19367167, 0.3, 1.19139613, 0.35, 1.18886579, 0.4, 1.18608702, 0.45, 1.18307228,
+ 0.5, 1.17984202, 0.55, 1.17613674, 0.6, 1.17225886, 0.65, 1.168561, 0.7, 1.16508309,
+ 0.75, 1.16182002, 0.8, 1.15861786, 0.85, 1.15568694, 0.9, 1.1532596, 0.95, 1.15122604,
+ 1, 1.14957744, 1.05, 1.14856649, 1.1, 1.1482215, 1.15, 1.14839426, 1.2, 1.14902185)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.18599223, 0.05, 1.18530917, 0.1, 1.18433362, 0.15, 1.18290789, 0.2, 1.18109941,
+ 0.25, 1.1790963, 0.3, 1.17679055, 0.35, 1.17422707, 0.4, 1.17140679, 0.45, 1.16833794,
+ 0.5, 1.16504678, 0.55, 1.16125807, 0.6, 1.15728914, 0.65, 1.15349343, 0.7, 1.14993419,
+ 0.75, 1.14659419, 0.8, 1.14331714, 0.85, 1.14033249, 0.9, 1.13791794, 0.95, 1.13594158,
+ 1, 1.13432469, 1.05, 1.13334766, 1.1, 1.13304694, 1.15, 1.13326044, 1.2, 1.13392249)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.17172558, 0.05, 1.17107203, 0.1, 1.17012363, 0.15, 1.16870949, 0.2, 1.16689564,
+ 0.25, 1.16486817, 0.3, 1.16252038, 0.35, 1.15990936, 0.4, 1.15703169, 0.45, 1.15389313,
+ 0.5, 1.15052351, 0.55, 1.1466316, 0.6, 1.14255035, 0.65, 1.13863837, 0.7, 1.13497273,
+ 0.75, 1.13154091, 0.8, 1.12816782, 0.85, 1.12511813, 0.9, 1.12270752, 0.95, 1.12077452,
+ 1, 1.11918741, 1.05, 1.11823891, 1.1, 1.11798017, 1.15, 1.11823183, 1.2, 1.1189246)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.15769367, 0.05, 1.15706875, 0.1, 1.15614647, 0.15, 1.15474032, 0.2, 1.15291491,
+ 0.25, 1.15085559, 0.3, 1.1484583, 0.35, 1.14579, 0.4, 1.14284199, 0.45, 1.13961687,
+ 0.5, 1.13615356, 0.55, 1.13214373, 0.6, 1.1279317, 0.65, 1.12388244, 0.7, 1.12009263,
+ 0.75, 1.11655395, 0.8, 1.11296246, 0.85, 1.1096758, 0.9, 1.10713364, 0.95, 1.10515702,
+ 1, 1.10352686, 1.05, 1.1025447, 1.1, 1.10227897, 1.15, 1.10253218, 1.2, 1.1032217)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.14381447, 0.05, 1.14321794, 0.1, 1.14232236, 0.15, 1.14092344, 0.2, 1.13908405,
+ 0.25, 1.13698816, 0.3, 1.13453357, 0.35, 1.13179561, 0.4, 1.12876413, 0.45, 1.12544304,
+ 0.5, 1.12187361, 0.55, 1.11759295, 0.6, 1.11306636, 0.65, 1.10871118, 0.7, 1.1046872,
+ 0.75, 1.10096131, 0.8, 1.09736149, 0.85, 1.09417492, 0.9, 1.0917649, 0.95, 1.08991422,
+ 1, 1.08843171, 1.05, 1.08755235, 1.1, 1.08732736, 1.15, 1.087606, 1.2, 1.08828874)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.12991843, 0.05, 1.12934486, 0.1, 1.12846175, 0.15, 1.12703144, 0.2, 1.1251152,
+ 0.25, 1.12290013, 0.3, 1.12028459, 0.35, 1.11736235, 0.4, 1.11411417, 0.45, 1.11056288,
+ 0.5, 1.10676835, 0.55, 1.10244028, 0.6, 1.09794007, 0.65, 1.093641, 0.7, 1.08969656,
+ 0.75, 1.08606677, 0.8, 1.08254969, 0.85, 1.07944677, 0.9, 1.07711047, 0.95, 1.07535638,
+ 1, 1.07400423, 1.05, 1.07320977, 1.1, 1.0730209, 1.15, 1.07332155, 1.2, 1.07399757)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.1151627, 0.05, 1.11462339, 0.1, 1.11377569, 0.15, 1.11236788, 0.2, 1.11045433,
+ 0.25, 1.10821878, 0.3, 1.10559757, 0.35, 1.10267998, 0.4, 1.09945174, 0.45, 1.0959607,
+ 0.5, 1.09223581, 0.55, 1.08797744, 0.6, 1.0835417, 0.65, 1.0792883, 0.7, 1.07538083,
+ 0.75, 1.07180909, 0.8, 1.06834457, 0.85, 1.0652969, 0.9, 1.06300777, 0.95, 1.06133422,
+ 1, 1.06009255, 1.05, 1.05936943, 1.1, 1.05921425, 1.15, 1.05953506, 1.2, 1.06020508)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.10064934, 0.05, 1.10016369, 0.1, 1.09938534, 0.15, 1.09805387, 0.2, 1.09621586,
+ 0.25, 1.09404278, 0.3, 1.09148235, 0.35, 1.08862752, 0.4, 1.08545565, 0.45, 1.08201392,
+ 0.5, 1.07833383, 0.55, 1.07411471, 0.6, 1.06970409, 0.65, 1.0654598, 0.7, 1.06156154,
+ 0.75, 1.05801803, 0.8, 1.05458297, 0.85, 1.05156573, 0.9, 1.0493059, 0.95, 1.04769981,
+ 1, 1.04655398, 1.05, 1.04589241, 1.1, 1.04576825, 1.15, 1.04610676, 1.2, 1.04677104)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {137739.879*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
