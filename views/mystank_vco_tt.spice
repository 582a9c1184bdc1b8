* generated file, do not edit
* written by `python3 views/generate.py build/after/spec/model`
* from the model bench's run folders in build/after/spec/model (input tables sha256 0db0c3a59c73)
* corner tt, phase-noise estimate -118.7997 dBc/Hz at 1 MHz,
* white FM of 2.6367 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.79832332, 0.05, 2.79743426, 0.1, 2.79524171, 0.15, 2.79048117, 0.2, 2.78334711,
+ 0.25, 2.77497979, 0.3, 2.7649683, 0.35, 2.75361907, 0.4, 2.74098079, 0.45, 2.72759334,
+ 0.5, 2.71397525, 0.55, 2.69978525, 0.6, 2.68513262, 0.65, 2.67053595, 0.7, 2.65600047,
+ 0.75, 2.64162, 0.8, 2.62736869, 0.85, 2.61345073, 0.9, 2.60006464, 0.95, 2.58707451,
+ 1, 2.57515421, 1.05, 2.56442977, 1.1, 2.55576909, 1.15, 2.54958279, 1.2, 2.54524006)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.70632684, 0.05, 2.70554658, 0.1, 2.7036069, 0.15, 2.69929681, 0.2, 2.69280138,
+ 0.25, 2.68518122, 0.3, 2.67604927, 0.35, 2.6656823, 0.4, 2.65412119, 0.45, 2.64185994,
+ 0.5, 2.62937418, 0.55, 2.61634719, 0.6, 2.60287924, 0.65, 2.58944747, 0.7, 2.57606023,
+ 0.75, 2.56280732, 0.8, 2.5496623, 0.85, 2.53681909, 0.9, 2.52446766, 0.95, 2.51247797,
+ 1, 2.50149488, 1.05, 2.49163839, 1.1, 2.48372433, 1.15, 2.47812792, 1.2, 2.47425113)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.62259557, 0.05, 2.62190683, 0.1, 2.62018138, 0.15, 2.61625735, 0.2, 2.61031089,
+ 0.25, 2.6033321, 0.3, 2.59495556, 0.35, 2.58543286, 0.4, 2.57479837, 0.45, 2.56350695,
+ 0.5, 2.55199768, 0.55, 2.53997549, 0.6, 2.52753178, 0.65, 2.5151083, 0.7, 2.50271706,
+ 0.75, 2.49044248, 0.8, 2.4782593, 0.85, 2.46635261, 0.9, 2.45490335, 0.95, 2.44388398,
+ 1, 2.43387489, 1.05, 2.42491509, 1.1, 2.41776416, 1.15, 2.4127617, 1.2, 2.40934748)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.54594405, 0.05, 2.54533356, 0.1, 2.54379182, 0.15, 2.54020198, 0.2, 2.53473179,
+ 0.25, 2.52830893, 0.3, 2.52058718, 0.35, 2.51179696, 0.4, 2.50196684, 0.45, 2.49151851,
+ 0.5, 2.4808589, 0.55, 2.46971189, 0.6, 2.45816122, 0.65, 2.44667436, 0.7, 2.43533855,
+ 0.75, 2.4240945, 0.8, 2.41291892, 0.85, 2.40198663, 0.9, 2.39147175, 0.95, 2.38126083,
+ 1, 2.37194454, 1.05, 2.36363379, 1.1, 2.3570446, 1.15, 2.35248572, 1.2, 2.34942116)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.47561194, 0.05, 2.47506827, 0.1, 2.47368535, 0.15, 2.470387, 0.2, 2.46533266,
+ 0.25, 2.45939446, 0.3, 2.45224358, 0.35, 2.44419722, 0.4, 2.43522702, 0.45, 2.42567612,
+ 0.5, 2.41591708, 0.55, 2.40569283, 0.6, 2.39507861, 0.65, 2.38445272, 0.7, 2.37383265,
+ 0.75, 2.36329572, 0.8, 2.35281766, 0.85, 2.34256852, 0.9, 2.3327178, 0.95, 2.32315656,
+ 1, 2.31445629, 1.05, 2.30672348, 1.1, 2.30063193, 1.15, 2.29646156, 1.2, 2.2936995)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.41113204, 0.05, 2.41065576, 0.1, 2.40943539, 0.15, 2.40644556, 0.2, 2.40183465,
+ 0.25, 2.39641146, 0.3, 2.38986632, 0.35, 2.38239116, 0.4, 2.37400351, 0.45, 2.36506328,
+ 0.5, 2.35592128, 0.55, 2.34633331, 0.6, 2.33636975, 0.65, 2.32638661, 0.7, 2.31640451,
+ 0.75, 2.30649833, 0.8, 2.29664346, 0.85, 2.28700548, 0.9, 2.27774981, 0.95, 2.26877288,
+ 1, 2.26062694, 1.05, 2.25341435, 1.1, 2.24776842, 1.15, 2.24394194, 1.2, 2.24144429)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.35162718, 0.05, 2.3512014, 0.1, 2.35010265, 0.15, 2.34733189, 0.2, 2.34303119,
+ 0.25, 2.33796802, 0.3, 2.33184548, 0.35, 2.32484248, 0.4, 2.31697285, 0.45, 2.30857646,
+ 0.5, 2.29998422, 0.55, 2.29096371, 0.6, 2.28158086, 0.65, 2.27217162, 0.7, 2.26275956,
+ 0.75, 2.25341753, 0.8, 2.24412073, 0.85, 2.23503071, 0.9, 2.22630991, 0.95, 2.21785959,
+ 1, 2.21021369, 1.05, 2.20347059, 1.1, 2.19822464, 1.15, 2.19470327, 1.2, 2.1924372)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.29610609, 0.05, 2.29572459, 0.1, 2.29473344, 0.15, 2.29215928, 0.2, 2.28813761,
+ 0.25, 2.28339703, 0.3, 2.27765253, 0.35, 2.27107221, 0.4, 2.26366644, 0.45, 2.25575651,
+ 0.5, 2.24765691, 0.55, 2.23914553, 0.6, 2.23028361, 0.65, 2.22138972, 0.7, 2.2124899,
+ 0.75, 2.20365506, 0.8, 2.19486035, 0.85, 2.18626411, 0.9, 2.17802645, 0.95, 2.17005332,
+ 1, 2.1628607, 1.05, 2.1565438, 1.1, 2.15165879, 1.15, 2.14840921, 1.2, 2.14634665)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.37872594, 0.05, 1.37817282, 0.1, 1.37742355, 0.15, 1.3763515, 0.2, 1.37501516,
+ 0.25, 1.37358343, 0.3, 1.37194962, 0.35, 1.37011423, 0.4, 1.36808993, 0.45, 1.36589668,
+ 0.5, 1.36356273, 0.55, 1.36091667, 0.6, 1.35815102, 0.65, 1.35553377, 0.7, 1.35304567,
+ 0.75, 1.35069955, 0.8, 1.34842479, 0.85, 1.34626198, 0.9, 1.3442642, 0.95, 1.34233657,
+ 1, 1.34079664, 1.05, 1.33982493, 1.1, 1.33919607, 1.15, 1.3389131, 1.2, 1.33895712)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.36944067, 0.05, 1.36888349, 0.1, 1.36812974, 0.15, 1.36704729, 0.2, 1.36569785,
+ 0.25, 1.36425667, 0.3, 1.36262199, 0.35, 1.36077719, 0.4, 1.35874172, 0.45, 1.35654221,
+ 0.5, 1.35420156, 0.55, 1.35153564, 0.6, 1.34875856, 0.65, 1.34612423, 0.7, 1.34361793,
+ 0.75, 1.34126848, 0.8, 1.33897928, 0.85, 1.33680375, 0.9, 1.33480733, 0.95, 1.33288238,
+ 1, 1.33134381, 1.05, 1.33038583, 1.1, 1.3297851, 1.15, 1.32953153, 1.2, 1.32960728)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.36041603, 0.05, 1.35985513, 0.1, 1.35909701, 0.15, 1.35800308, 0.2, 1.35664339,
+ 0.25, 1.35519465, 0.3, 1.3535444, 0.35, 1.35168444, 0.4, 1.34963835, 0.45, 1.34742887,
+ 0.5, 1.34506799, 0.55, 1.34238283, 0.6, 1.33958493, 0.65, 1.33692527, 0.7, 1.33440679,
+ 0.75, 1.33203684, 0.8, 1.32972731, 0.85, 1.32754414, 0.9, 1.32553886, 0.95, 1.32347079,
+ 1, 1.32170705, 1.05, 1.32056321, 1.1, 1.31983147, 1.15, 1.31949599, 1.2, 1.31952689)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.35158705, 0.05, 1.35102307, 0.1, 1.35026187, 0.15, 1.3491626, 0.2, 1.34778914,
+ 0.25, 1.34632431, 0.3, 1.34465662, 0.35, 1.34278238, 0.4, 1.34072401, 0.45, 1.33849258,
+ 0.5, 1.33610957, 0.55, 1.33340476, 0.6, 1.33057666, 0.65, 1.32781989, 0.7, 1.32501961,
+ 0.75, 1.32237085, 0.8, 1.31979825, 0.85, 1.31735285, 0.9, 1.31510215, 0.95, 1.31295338,
+ 1, 1.31121452, 1.05, 1.31009959, 1.1, 1.30940914, 1.15, 1.30911351, 1.2, 1.30918438)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.34292477, 0.05, 1.34236151, 0.1, 1.34159969, 0.15, 1.34048861, 0.2, 1.33909806,
+ 0.25, 1.33761614, 0.3, 1.33593177, 0.35, 1.33391145, 0.4, 1.33162628, 0.45, 1.32915511,
+ 0.5, 1.32653719, 0.55, 1.32357208, 0.6, 1.32048302, 0.65, 1.31754062, 0.7, 1.31473582,
+ 0.75, 1.31209548, 0.8, 1.30951952, 0.85, 1.3070799, 0.9, 1.30484642, 0.95, 1.30271464,
+ 1, 1.30099467, 1.05, 1.29990974, 1.1, 1.29925914, 1.15, 1.29900077, 1.2, 1.29910785)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.33347862, 0.05, 1.33290363, 0.1, 1.332112, 0.15, 1.33092243, 0.2, 1.32941076,
+ 0.25, 1.32779678, 0.3, 1.32595201, 0.35, 1.32387632, 0.4, 1.3215895, 0.45, 1.31912367,
+ 0.5, 1.31649807, 0.55, 1.31352954, 0.6, 1.3104335, 0.65, 1.30748228, 0.7, 1.30467802,
+ 0.75, 1.30203027, 0.8, 1.29945493, 0.85, 1.29701808, 0.9, 1.29479085, 0.95, 1.29268073,
+ 1, 1.29098403, 1.05, 1.2899214, 1.1, 1.28930404, 1.15, 1.28907854, 1.2, 1.28921939)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.32367767, 0.05, 1.32310475, 0.1, 1.322316, 0.15, 1.32112896, 0.2, 1.31961773,
+ 0.25, 1.31799745, 0.3, 1.31614539, 0.35, 1.31406859, 0.4, 1.31178287, 0.45, 1.30930881,
+ 0.5, 1.30667979, 0.55, 1.30370276, 0.6, 1.30059375, 0.65, 1.29763664, 0.7, 1.29482109,
+ 0.75, 1.29217203, 0.8, 1.2895898, 0.85, 1.28714774, 0.9, 1.28493267, 0.95, 1.28283981,
+ 1, 1.28115805, 1.05, 1.28011694, 1.1, 1.27953236, 1.15, 1.27933759, 1.2, 1.27950911)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.31407509, 0.05, 1.31350784, 0.1, 1.31272636, 0.15, 1.31153668, 0.2, 1.31001861,
+ 0.25, 1.30839118, 0.3, 1.30653781, 0.35, 1.30445667, 0.4, 1.3021631, 0.45, 1.29968646,
+ 0.5, 1.29705, 0.55, 1.29405659, 0.6, 1.2909397, 0.65, 1.28796476, 0.7, 1.28514128,
+ 0.75, 1.28248441, 0.8, 1.27989151, 0.85, 1.27745055, 0.9, 1.27523821, 0.95, 1.27315904,
+ 1, 1.27149694, 1.05, 1.27047666, 1.1, 1.26992001, 1.15, 1.26975386, 1.2, 1.26995515)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {162379.256*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
