* generated file, do not edit
* written by `python3 views/generate.py build/after/spec/model`
* from the model bench's run folders in build/after/spec/model (input tables sha256 0db0c3a59c73)
* corner slow_mos_fast_passives, phase-noise estimate -120.0255 dBc/Hz at 1 MHz,
* white FM of 1.98827 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.95343834, 0.05, 2.95223777, 0.1, 2.9493031, 0.15, 2.94329674, 0.2, 2.93435272,
+ 0.25, 2.9236042, 0.3, 2.91058619, 0.35, 2.89568558, 0.4, 2.87894326, 0.45, 2.86117663,
+ 0.5, 2.8431717, 0.55, 2.82448599, 0.6, 2.80518488, 0.65, 2.78585678, 0.7, 2.76678033,
+ 0.75, 2.74814472, 0.8, 2.72981322, 0.85, 2.71238116, 0.9, 2.69644662, 0.95, 2.68171809,
+ 1, 2.66971421, 1.05, 2.66058259, 1.1, 2.65454655, 1.15, 2.65150209, 1.2, 2.65005918)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.85845501, 0.05, 2.85743197, 0.1, 2.85491021, 0.15, 2.84958881, 0.2, 2.84157361,
+ 0.25, 2.83184793, 0.3, 2.81998995, 0.35, 2.80636248, 0.4, 2.79099149, 0.45, 2.77463741,
+ 0.5, 2.7580434, 0.55, 2.74079081, 0.6, 2.72293319, 0.65, 2.70500777, 0.7, 2.68730218,
+ 0.75, 2.66999953, 0.8, 2.65296792, 0.85, 2.63679298, 0.9, 2.62206422, 0.95, 2.60852574,
+ 1, 2.59755797, 1.05, 2.58928114, 1.1, 2.58383394, 1.15, 2.58110265, 1.2, 2.5798075)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.77175082, 0.05, 2.77087587, 0.1, 2.76870117, 0.15, 2.76396194, 0.2, 2.75673988,
+ 0.25, 2.74789105, 0.3, 2.73703458, 0.35, 2.72451206, 0.4, 2.71032723, 0.45, 2.69520195,
+ 0.5, 2.6798338, 0.55, 2.66383048, 0.6, 2.64722957, 0.65, 2.63052935, 0.7, 2.61401969,
+ 0.75, 2.59788626, 0.8, 2.5819946, 0.85, 2.56692444, 0.9, 2.55325819, 0.95, 2.54076951,
+ 1, 2.53071362, 1.05, 2.52318331, 1.1, 2.51825006, 1.15, 2.5157917, 1.2, 2.51462569)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.6921824, 0.05, 2.69143271, 0.1, 2.68955255, 0.15, 2.68530955, 0.2, 2.67876797,
+ 0.25, 2.67068222, 0.3, 2.66069918, 0.35, 2.64913797, 0.4, 2.63599243, 0.45, 2.62194089,
+ 0.5, 2.60764869, 0.55, 2.59273972, 0.6, 2.5772434, 0.65, 2.56161764, 0.7, 2.54616123,
+ 0.75, 2.5310574, 0.8, 2.51617149, 0.85, 2.50207696, 0.9, 2.48935553, 0.95, 2.4778036,
+ 1, 2.4685517, 1.05, 2.46167664, 1.1, 2.45719671, 1.15, 2.4549779, 1.2, 2.45392569)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.61903622, 0.05, 2.6183924, 0.1, 2.61676342, 0.15, 2.61294863, 0.2, 2.60699761,
+ 0.25, 2.59957556, 0.3, 2.59035595, 0.35, 2.57963915, 0.4, 2.56740367, 0.45, 2.55429699,
+ 0.5, 2.5409497, 0.55, 2.5270046, 0.6, 2.51247982, 0.65, 2.49780134, 0.7, 2.48327307,
+ 0.75, 2.46907773, 0.8, 2.45508105, 0.85, 2.4418991, 0.9, 2.43008365, 0.95, 2.41942455,
+ 1, 2.41093583, 1.05, 2.40467881, 1.1, 2.4006263, 1.15, 2.39863421, 1.2, 2.39769122)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.55112375, 0.05, 2.55057124, 0.1, 2.54916008, 0.15, 2.54571829, 0.2, 2.54028358,
+ 0.25, 2.53344826, 0.3, 2.52490633, 0.35, 2.51493692, 0.4, 2.50351097, 0.45, 2.49124351,
+ 0.5, 2.47873724, 0.55, 2.46564979, 0.6, 2.45199112, 0.65, 2.43823293, 0.7, 2.42460926,
+ 0.75, 2.41129059, 0.8, 2.39814434, 0.85, 2.38574144, 0.9, 2.37466388, 0.95, 2.36474436,
+ 1, 2.35689005, 1.05, 2.35114523, 1.1, 2.34744532, 1.15, 2.34564009, 1.2, 2.34478726)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.48803091, 0.05, 2.48755707, 0.1, 2.486335, 0.15, 2.48322005, 0.2, 2.47824067,
+ 0.25, 2.47192528, 0.3, 2.46398469, 0.35, 2.45468102, 0.4, 2.44402213, 0.45, 2.43258526,
+ 0.5, 2.42090381, 0.55, 2.40864919, 0.6, 2.39582153, 0.65, 2.38278591, 0.7, 2.36986481,
+ 0.75, 2.35724451, 0.8, 2.34478895, 0.85, 2.33306758, 0.9, 2.32265709, 0.95, 2.31340555,
+ 1, 2.30612152, 1.05, 2.30083157, 1.1, 2.29744278, 1.15, 2.29580166, 1.2, 2.29502795)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.42936243, 0.05, 2.42896066, 0.1, 2.42791404, 0.15, 2.42511012, 0.2, 2.4205679,
+ 0.25, 2.41475701, 0.3, 2.40740313, 0.35, 2.39874602, 0.4, 2.38873686, 0.45, 2.37793329,
+ 0.5, 2.36688771, 0.55, 2.35528196, 0.6, 2.34311222, 0.65, 2.33072128, 0.7, 2.3184401,
+ 0.75, 2.30645659, 0.8, 2.29462968, 0.85, 2.28352719, 0.9, 2.27372393, 0.95, 2.26507537,
+ 1, 2.25830427, 1.05, 2.25342082, 1.1, 2.25030862, 1.15, 2.24881274, 1.2, 2.2481093)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.20405279, 0.05, 1.20335617, 0.1, 1.20236173, 0.15, 1.20090056, 0.2, 1.19905121,
+ 0.25, 1.19702486, 0.3, 1.19470384, 0.35, 1.19211899, 0.4, 1.1892773, 0.45, 1.18620078,
+ 0.5, 1.18292185, 0.55, 1.17919309, 0.6, 1.17531208, 0.65, 1.1716135, 0.7, 1.16815206,
+ 0.75, 1.16490789, 0.8, 1.16172269, 0.85, 1.15883587, 0.9, 1.15651193, 0.95, 1.15460266,
+ 1, 1.15306334, 1.05, 1.15232864, 1.1, 1.15229957, 1.15, 1.15256656, 1.2, 1.15308976)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.19322105, 0.05, 1.1925465, 0.1, 1.19157475, 0.15, 1.19012954, 0.2, 1.18828675,
+ 0.25, 1.18625095, 0.3, 1.18391299, 0.35, 1.18131271, 0.4, 1.17844254, 0.45, 1.1753369,
+ 0.5, 1.17201801, 0.55, 1.16823909, 0.6, 1.16429592, 0.65, 1.16054178, 0.7, 1.15702588,
+ 0.75, 1.15374461, 0.8, 1.15051208, 0.85, 1.14760274, 0.9, 1.14530008, 0.95, 1.14343353,
+ 1, 1.14192369, 1.05, 1.14122198, 1.1, 1.14122779, 1.15, 1.14152136, 1.2, 1.1420664)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.18267364, 0.05, 1.18202212, 0.1, 1.18107265, 0.15, 1.1796373, 0.2, 1.17779316,
+ 0.25, 1.17574747, 0.3, 1.17338675, 0.35, 1.17075531, 0.4, 1.16785512, 0.45, 1.16470465,
+ 0.5, 1.1613402, 0.55, 1.15749368, 0.6, 1.15348428, 0.65, 1.14965184, 0.7, 1.14608096,
+ 0.75, 1.14273991, 0.8, 1.13945919, 0.85, 1.13651148, 0.9, 1.1342213, 0.95, 1.13240146,
+ 1, 1.1309153, 1.05, 1.13024142, 1.1, 1.13027725, 1.15, 1.13059709, 1.2, 1.13116509)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.17233853, 0.05, 1.17170759, 0.1, 1.17077841, 0.15, 1.16935475, 0.2, 1.16751029,
+ 0.25, 1.16544322, 0.3, 1.1630516, 0.35, 1.16039089, 0.4, 1.15744317, 0.45, 1.15424638,
+ 0.5, 1.15081945, 0.55, 1.14690293, 0.6, 1.14280582, 0.65, 1.13889709, 0.7, 1.13524467,
+ 0.75, 1.13184955, 0.8, 1.12850396, 0.85, 1.12553093, 0.9, 1.1232271, 0.95, 1.12141329,
+ 1, 1.11997802, 1.05, 1.11934372, 1.1, 1.11939682, 1.15, 1.11973975, 1.2, 1.12032608)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.16217809, 0.05, 1.16156907, 0.1, 1.16066105, 0.15, 1.15924315, 0.2, 1.15738813,
+ 0.25, 1.15530255, 0.3, 1.15287978, 0.35, 1.15017319, 0.4, 1.14718124, 0.45, 1.14392159,
+ 0.5, 1.14043063, 0.55, 1.136427, 0.6, 1.1322449, 0.65, 1.128233, 0.7, 1.12450461,
+ 0.75, 1.12103881, 0.8, 1.11764515, 0.85, 1.11450247, 0.9, 1.11201153, 0.95, 1.11007045,
+ 1, 1.10858158, 1.05, 1.10790623, 1.1, 1.10792137, 1.15, 1.108257, 1.2, 1.10884259)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.15210227, 0.05, 1.15151267, 0.1, 1.15062222, 0.15, 1.14921198, 0.2, 1.1473522,
+ 0.25, 1.14524192, 0.3, 1.14277563, 0.35, 1.14002913, 0.4, 1.13697687, 0.45, 1.13365255,
+ 0.5, 1.13008467, 0.55, 1.12599174, 0.6, 1.12169977, 0.65, 1.11742145, 0.7, 1.11340177,
+ 0.75, 1.10970449, 0.8, 1.10610884, 0.85, 1.10294084, 0.9, 1.10052827, 0.95, 1.09867913,
+ 1, 1.09729831, 1.05, 1.09669184, 1.1, 1.09673039, 1.15, 1.09707946, 1.2, 1.09766553)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.14208711, 0.05, 1.14151938, 0.1, 1.14065022, 0.15, 1.13924888, 0.2, 1.13737428,
+ 0.25, 1.13523519, 0.3, 1.13273121, 0.35, 1.12992875, 0.4, 1.12672756, 0.45, 1.12316259,
+ 0.5, 1.11934888, 0.55, 1.11498367, 0.6, 1.11042401, 0.65, 1.10607683, 0.7, 1.10208376,
+ 0.75, 1.09845921, 0.8, 1.09495906, 0.85, 1.09188827, 0.9, 1.08953953, 0.95, 1.08779193,
+ 1, 1.08652321, 1.05, 1.08597954, 1.1, 1.08603897, 1.15, 1.08639766, 1.2, 1.0869755)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.13178838, 0.05, 1.13123536, 0.1, 1.13036984, 0.15, 1.12893139, 0.2, 1.12698571,
+ 0.25, 1.12474016, 0.3, 1.12208044, 0.35, 1.11911073, 0.4, 1.11579495, 0.45, 1.11218125,
+ 0.5, 1.10833372, 0.55, 1.10395087, 0.6, 1.09944834, 0.65, 1.09516088, 0.7, 1.09124073,
+ 0.75, 1.08769543, 0.8, 1.08426829, 0.85, 1.08126583, 0.9, 1.07898852, 0.95, 1.07730971,
+ 1, 1.07612613, 1.05, 1.07563309, 1.1, 1.0757105, 1.15, 1.07608035, 1.2, 1.07665722)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {141006.002*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
