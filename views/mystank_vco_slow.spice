* generated file, do not edit
* written by `python3 views/generate.py build/signoff/vco/spec/model`
* from the model bench's run folders in build/signoff/vco/spec/model (input tables sha256 271e42eaae2f)
* corner slow, phase-noise estimate -120.2766 dBc/Hz at 1 MHz,
* white FM of 1.87657 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.90035993, 0.05, 2.89934687, 0.1, 2.89629637, 0.15, 2.89030525, 0.2, 2.88143902,
+ 0.25, 2.87067996, 0.3, 2.85768532, 0.35, 2.84192254, 0.4, 2.82458956, 0.45, 2.80631522,
+ 0.5, 2.78774592, 0.55, 2.76851861, 0.6, 2.74860299, 0.65, 2.72807245, 0.7, 2.70791452,
+ 0.75, 2.68841954, 0.8, 2.66943481, 0.85, 2.65160422, 0.9, 2.63553412, 0.95, 2.6224789,
+ 1, 2.61179246, 1.05, 2.60362962, 1.1, 2.59830256, 1.15, 2.59569205, 1.2, 2.59489346)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.78569491, 0.05, 2.78494243, 0.1, 2.78248338, 0.15, 2.7774012, 0.2, 2.76972617,
+ 0.25, 2.76026346, 0.3, 2.74871904, 0.35, 2.73466466, 0.4, 2.71911647, 0.45, 2.70266185,
+ 0.5, 2.685909, 0.55, 2.66851358, 0.6, 2.65044813, 0.65, 2.63175443, 0.7, 2.61339303,
+ 0.75, 2.59562427, 0.8, 2.57829837, 0.85, 2.5620451, 0.9, 2.54745976, 0.95, 2.53565381,
+ 1, 2.5260466, 1.05, 2.51876045, 1.1, 2.5140264, 1.15, 2.51172215, 1.2, 2.51100634)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.68335809, 0.05, 2.68279868, 0.1, 2.68081833, 0.15, 2.67646976, 0.2, 2.66976705,
+ 0.25, 2.66137662, 0.3, 2.65103986, 0.35, 2.63841072, 0.4, 2.62435407, 0.45, 2.60942425,
+ 0.5, 2.59419682, 0.55, 2.5783422, 0.6, 2.56183398, 0.65, 2.54469536, 0.7, 2.52785811,
+ 0.75, 2.51155799, 0.8, 2.49564755, 0.85, 2.48074394, 0.9, 2.46743121, 0.95, 2.45670186,
+ 1, 2.44803379, 1.05, 2.44153217, 1.1, 2.43732912, 1.15, 2.4353012, 1.2, 2.43466488)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.59129361, 0.05, 2.59088529, 0.1, 2.58929186, 0.15, 2.58554441, 0.2, 2.57964649,
+ 0.25, 2.57215372, 0.3, 2.56283392, 0.35, 2.55140772, 0.4, 2.53861309, 0.45, 2.52497299,
+ 0.5, 2.51103253, 0.55, 2.49648062, 0.6, 2.48129718, 0.65, 2.46549201, 0.7, 2.44996519,
+ 0.75, 2.43499418, 0.8, 2.42036475, 0.85, 2.40667908, 0.9, 2.39451081, 0.95, 2.38475576,
+ 1, 2.37691753, 1.05, 2.37105902, 1.1, 2.36729493, 1.15, 2.36550147, 1.2, 2.36494276)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.50810526, 0.05, 2.50781641, 0.1, 2.50653859, 0.15, 2.50328917, 0.2, 2.49806435,
+ 0.25, 2.49133122, 0.3, 2.48287562, 0.35, 2.47247017, 0.4, 2.46073832, 0.45, 2.44819372,
+ 0.5, 2.43540563, 0.55, 2.42202016, 0.6, 2.40801753, 0.65, 2.39340911, 0.7, 2.37905603,
+ 0.75, 2.36515899, 0.8, 2.35156917, 0.85, 2.33887756, 0.9, 2.32764912, 0.95, 2.31869969,
+ 1, 2.31155411, 1.05, 2.30624953, 1.1, 2.3028611, 1.15, 2.30126552, 1.2, 2.30077287)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.43222501, 0.05, 2.43202985, 0.1, 2.43101673, 0.15, 2.42820018, 0.2, 2.42356598,
+ 0.25, 2.41750323, 0.3, 2.40980774, 0.35, 2.40029439, 0.4, 2.38950217, 0.45, 2.37791278,
+ 0.5, 2.36603665, 0.55, 2.3535857, 0.6, 2.34054184, 0.65, 2.32692026, 0.7, 2.31354128,
+ 0.75, 2.30059042, 0.8, 2.28791855, 0.85, 2.27610589, 0.9, 2.26570775, 0.95, 2.25746998,
+ 1, 2.25093386, 1.05, 2.24611317, 1.1, 2.24305017, 1.15, 2.24162426, 1.2, 2.24118712)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.36296742, 0.05, 2.3628363, 0.1, 2.36202483, 0.15, 2.35953658, 0.2, 2.35535403,
+ 0.25, 2.34981071, 0.3, 2.34271413, 0.35, 2.33392001, 0.4, 2.32389075, 0.45, 2.31309346,
+ 0.5, 2.30202059, 0.55, 2.29039425, 0.6, 2.27819665, 0.65, 2.26544732, 0.7, 2.25292871,
+ 0.75, 2.24081478, 0.8, 2.2289557, 0.85, 2.21792123, 0.9, 2.20825853, 0.95, 2.20065187,
+ 1, 2.19465411, 1.05, 2.19025804, 1.1, 2.18747883, 1.15, 2.18619908, 1.2, 2.18580857)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.29905975, 0.05, 2.29897652, 0.1, 2.29832975, 0.15, 2.29612155, 0.2, 2.29233078,
+ 0.25, 2.28724287, 0.3, 2.2806775, 0.35, 2.27251887, 0.4, 2.26316484, 0.45, 2.25306839,
+ 0.5, 2.24270718, 0.55, 2.23181264, 0.6, 2.22036677, 0.65, 2.20839159, 0.7, 2.1966373,
+ 0.75, 2.18526721, 0.8, 2.17413102, 0.85, 2.16378963, 0.9, 2.15478231, 0.95, 2.14773867,
+ 1, 2.14221891, 1.05, 2.13819769, 1.1, 2.13566836, 1.15, 2.13451523, 1.2, 2.13416425)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.1925636, 0.05, 1.18911331, 0.1, 1.18525157, 0.15, 1.18081625, 0.2, 1.17591088,
+ 0.25, 1.17074103, 0.3, 1.16531913, 0.35, 1.15998952, 0.4, 1.15439288, 0.45, 1.14868317,
+ 0.5, 1.14302006, 0.55, 1.1373197, 0.6, 1.13175612, 0.65, 1.12984374, 0.7, 1.12840631,
+ 0.75, 1.12747337, 0.8, 1.12660559, 0.85, 1.12589292, 0.9, 1.12542311, 0.95, 1.12669937,
+ 1, 1.12867676, 1.05, 1.13093809, 1.1, 1.13353767, 1.15, 1.13629004, 1.2, 1.13915698)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.17872318, 0.05, 1.17536497, 0.1, 1.17159464, 0.15, 1.16723923, 0.2, 1.16239504,
+ 0.25, 1.15726086, 0.3, 1.15185548, 0.35, 1.14642516, 0.4, 1.14071181, 0.45, 1.13487125,
+ 0.5, 1.12906682, 0.55, 1.12320833, 0.6, 1.11747543, 0.65, 1.11553652, 0.7, 1.11407449,
+ 0.75, 1.11311144, 0.8, 1.11222424, 0.85, 1.1115123, 0.9, 1.11107335, 0.95, 1.11239395,
+ 1, 1.11443118, 1.05, 1.11675284, 1.1, 1.11940971, 1.15, 1.12221409, 1.2, 1.12512232)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.16519744, 0.05, 1.16193163, 0.1, 1.15825098, 0.15, 1.1539713, 0.2, 1.14917779,
+ 0.25, 1.14407279, 0.3, 1.13867436, 0.35, 1.13313394, 0.4, 1.12729366, 0.45, 1.12130718,
+ 0.5, 1.11534626, 0.55, 1.10931666, 0.6, 1.10343241, 0.65, 1.10146992, 0.7, 1.09998174,
+ 0.75, 1.09900319, 0.8, 1.09811166, 0.85, 1.09740793, 0.9, 1.09700188, 0.95, 1.09831988,
+ 1, 1.10035373, 1.05, 1.1026926, 1.1, 1.10536235, 1.15, 1.10819394, 1.2, 1.1111383)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.15186618, 0.05, 1.14869272, 0.1, 1.14510138, 0.15, 1.14089558, 0.2, 1.13614636,
+ 0.25, 1.13106661, 0.3, 1.12566901, 0.35, 1.12001022, 0.4, 1.11402852, 0.45, 1.10789493,
+ 0.5, 1.10184711, 0.55, 1.0958003, 0.6, 1.08994599, 0.65, 1.08801967, 0.7, 1.08655136,
+ 0.75, 1.08554001, 0.8, 1.0846238, 0.85, 1.08391049, 0.9, 1.08351728, 0.95, 1.08479651,
+ 1, 1.08678043, 1.05, 1.08906139, 1.1, 1.09165483, 1.15, 1.09441212, 1.2, 1.09728043)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.13866994, 0.05, 1.13558631, 0.1, 1.13208723, 0.15, 1.12795143, 0.2, 1.12324276,
+ 0.25, 1.11818218, 0.3, 1.1127812, 0.35, 1.10701022, 0.4, 1.10100076, 0.45, 1.09491747,
+ 0.5, 1.0889171, 0.55, 1.08290655, 0.6, 1.07706838, 0.65, 1.07514433, 0.7, 1.07366623,
+ 0.75, 1.07264764, 0.8, 1.07172248, 0.85, 1.0710187, 0.9, 1.07065415, 0.95, 1.07191366,
+ 1, 1.07386877, 1.05, 1.0761007, 1.1, 1.07863026, 1.15, 1.08131694, 1.2, 1.08409085)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.12543698, 0.05, 1.12244442, 0.1, 1.11903721, 0.15, 1.11495993, 0.2, 1.11030147,
+ 0.25, 1.10530354, 0.3, 1.10001254, 0.35, 1.0943367, 0.4, 1.0884052, 0.45, 1.08238778,
+ 0.5, 1.07644787, 0.55, 1.07047569, 0.6, 1.064652, 0.65, 1.06273993, 0.7, 1.06126181,
+ 0.75, 1.06023173, 0.8, 1.05929567, 0.85, 1.05858671, 0.9, 1.05824127, 0.95, 1.05948995,
+ 1, 1.06141109, 1.05, 1.06360248, 1.1, 1.0660882, 1.15, 1.06870886, 1.2, 1.07140527)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.11209683, 0.05, 1.10921929, 0.1, 1.10595554, 0.15, 1.10206647, 0.2, 1.09761741,
+ 0.25, 1.09283637, 0.3, 1.08776407, 0.35, 1.08217559, 0.4, 1.07631664, 0.45, 1.07035081,
+ 0.5, 1.06444338, 0.55, 1.05848334, 0.6, 1.05265219, 0.65, 1.05072891, 0.7, 1.04923957,
+ 0.75, 1.04818933, 0.8, 1.04723532, 0.85, 1.04652065, 0.9, 1.04619209, 0.95, 1.04742134,
+ 1, 1.0493148, 1.05, 1.05147608, 1.1, 1.05392401, 1.15, 1.05648908, 1.2, 1.05912941)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.0990941, 0.05, 1.09643017, 0.1, 1.09338112, 0.15, 1.08970534, 0.2, 1.08545458,
+ 0.25, 1.08087845, 0.3, 1.07596925, 0.35, 1.07044128, 0.4, 1.06462819, 0.45, 1.05869393,
+ 0.5, 1.05279939, 0.55, 1.04682451, 0.6, 1.04095353, 0.65, 1.03901615, 0.7, 1.03750281,
+ 0.75, 1.03642328, 0.8, 1.03544331, 0.85, 1.03471627, 0.9, 1.03440024, 0.95, 1.03561156,
+ 1, 1.03748728, 1.05, 1.03962904, 1.1, 1.04203889, 1.15, 1.0445621, 1.2, 1.04715502)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {136988.023*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
