* generated file, do not edit
* written by `python3 views/generate.py /tmp/ci_main_refit/build/signoff/vco/spec/model`
* from the model bench's run folders in /tmp/ci_main_refit/build/signoff/vco/spec/model (input tables sha256 f602bb980796)
* corner fast, phase-noise estimate -118.1187 dBc/Hz at 1 MHz,
* white FM of 3.08433 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.68838853, 0.05, 2.68837001, 0.1, 2.68823095, 0.15, 2.68600693, 0.2, 2.68177477,
+ 0.25, 2.67647029, 0.3, 2.66968068, 0.35, 2.66172093, 0.4, 2.65253123, 0.45, 2.64258243,
+ 0.5, 2.63233098, 0.55, 2.62135917, 0.6, 2.6099399, 0.65, 2.59889067, 0.7, 2.58777487,
+ 0.75, 2.57625186, 0.8, 2.56450783, 0.85, 2.55290751, 0.9, 2.54181503, 0.95, 2.53132232,
+ 1, 2.52139589, 1.05, 2.51184756, 1.1, 2.50338993, 1.15, 2.49648457, 1.2, 2.49079194)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.61531624, 0.05, 2.61530545, 0.1, 2.61519488, 0.15, 2.61314081, 0.2, 2.60921379,
+ 0.25, 2.60429557, 0.3, 2.59799801, 0.35, 2.59061245, 0.4, 2.58208142, 0.45, 2.57284008,
+ 0.5, 2.56331219, 0.55, 2.55310563, 0.6, 2.54248304, 0.65, 2.53221983, 0.7, 2.52188855,
+ 0.75, 2.51114954, 0.8, 2.50018544, 0.85, 2.48934568, 0.9, 2.47898094, 0.95, 2.46917933,
+ 1, 2.45990956, 1.05, 2.45099505, 1.1, 2.4432939, 1.15, 2.43705109, 1.2, 2.43192807)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.5476783, 0.05, 2.54767452, 0.1, 2.54758955, 0.15, 2.54568558, 0.2, 2.54202723,
+ 0.25, 2.53744939, 0.3, 2.53158513, 0.35, 2.52470562, 0.4, 2.51675576, 0.45, 2.50814031,
+ 0.5, 2.49925282, 0.55, 2.48972353, 0.6, 2.47980623, 0.65, 2.47024072, 0.7, 2.46060621,
+ 0.75, 2.4505635, 0.8, 2.44055325, 0.85, 2.43065216, 0.9, 2.42117637, 0.95, 2.41221109,
+ 1, 2.40373081, 1.05, 2.39557525, 1.1, 2.38838354, 1.15, 2.38256408, 1.2, 2.37781496)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.4848335, 0.05, 2.48483587, 0.1, 2.48477371, 0.15, 2.48300254, 0.2, 2.47958245,
+ 0.25, 2.47530671, 0.3, 2.46982714, 0.35, 2.46339684, 0.4, 2.45596293, 0.45, 2.44796271,
+ 0.5, 2.43987664, 0.55, 2.4311914, 0.6, 2.42214472, 0.65, 2.41343045, 0.7, 2.40464309,
+ 0.75, 2.39544512, 0.8, 2.38600862, 0.85, 2.37665355, 0.9, 2.36770476, 0.95, 2.35924447,
+ 1, 2.35124874, 1.05, 2.34356602, 1.1, 2.33681165, 1.15, 2.33137379, 1.2, 2.32696057)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.42710229, 0.05, 2.42711067, 0.1, 2.4270724, 0.15, 2.4254653, 0.2, 2.42234264,
+ 0.25, 2.41844194, 0.3, 2.41343859, 0.35, 2.4075626, 0.4, 2.40076241, 0.45, 2.39338069,
+ 0.5, 2.3857529, 0.55, 2.37755304, 0.6, 2.369016, 0.65, 2.36081424, 0.7, 2.35254028,
+ 0.75, 2.34385051, 0.8, 2.33491747, 0.85, 2.32605493, 0.9, 2.31758194, 0.95, 2.30957771,
+ 1, 2.30201978, 1.05, 2.29476553, 1.1, 2.28840705, 1.15, 2.28331345, 1.2, 2.27920242)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.37376849, 0.05, 2.37378316, 0.1, 2.37376753, 0.15, 2.37225838, 0.2, 2.36930546,
+ 0.25, 2.36562256, 0.3, 2.36089702, 0.35, 2.35534656, 0.4, 2.34892181, 0.45, 2.34194531,
+ 0.5, 2.33473369, 0.55, 2.32697481, 0.6, 2.31890088, 0.65, 2.31116482, 0.7, 2.30335762,
+ 0.75, 2.29513036, 0.8, 2.28665594, 0.85, 2.27824239, 0.9, 2.27020332, 0.95, 2.26261472,
+ 1, 2.25545649, 1.05, 2.24859422, 1.1, 2.2425975, 1.15, 2.23781738, 1.2, 2.23398067)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.32361951, 0.05, 2.3236398, 0.1, 2.32364462, 0.15, 2.32222428, 0.2, 2.31942496,
+ 0.25, 2.31593944, 0.3, 2.31146573, 0.35, 2.30621051, 0.4, 2.30012615, 0.45, 2.29351774,
+ 0.5, 2.28668408, 0.55, 2.27932597, 0.6, 2.27167309, 0.65, 2.26436003, 0.7, 2.25697702,
+ 0.75, 2.24917058, 0.8, 2.24111397, 0.85, 2.23310965, 0.9, 2.22546619, 0.95, 2.21825673,
+ 1, 2.2114634, 1.05, 2.2049595, 1.1, 2.19929321, 1.15, 2.19479871, 1.2, 2.19121111)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.27634877, 0.05, 2.27637394, 0.1, 2.27639708, 0.15, 2.27505736, 0.2, 2.27239807,
+ 0.25, 2.26909199, 0.3, 2.26484719, 0.35, 2.25986044, 0.4, 2.25408606, 0.45, 2.2478128,
+ 0.5, 2.24132379, 0.55, 2.23433116, 0.6, 2.22706223, 0.65, 2.22013531, 0.7, 2.21313934,
+ 0.75, 2.2057169, 0.8, 2.19804183, 0.85, 2.19041169, 0.9, 2.18313001, 0.95, 2.17626768,
+ 1, 2.16980866, 1.05, 2.16363373, 1.1, 2.15827056, 1.15, 2.15403686, 1.2, 2.15067609)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.51608832, 0.05, 1.51588451, 0.1, 1.51562246, 0.15, 1.51520652, 0.2, 1.51464003,
+ 0.25, 1.51398286, 0.3, 1.513172, 0.35, 1.51217236, 0.4, 1.51098597, 0.45, 1.5096446,
+ 0.5, 1.50818087, 0.55, 1.50643185, 0.6, 1.50456656, 0.65, 1.50282694, 0.7, 1.50116778,
+ 0.75, 1.49957063, 0.8, 1.49799694, 0.85, 1.49649743, 0.9, 1.49513304, 0.95, 1.49386893,
+ 1, 1.49282389, 1.05, 1.49201308, 1.1, 1.49134982, 1.15, 1.49092475, 1.2, 1.49071498)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.51204949, 0.05, 1.51184377, 0.1, 1.51157856, 0.15, 1.51114866, 0.2, 1.51055866,
+ 0.25, 1.50987453, 0.3, 1.50902685, 0.35, 1.50798547, 0.4, 1.50675366, 0.45, 1.5053697,
+ 0.5, 1.50386192, 0.55, 1.50206255, 0.6, 1.50013922, 0.65, 1.4983548, 0.7, 1.49665279,
+ 0.75, 1.49500816, 0.8, 1.49337897, 0.85, 1.4918299, 0.9, 1.49042233, 0.95, 1.48911613,
+ 1, 1.4880384, 1.05, 1.48720234, 1.1, 1.48633532, 1.15, 1.48572839, 1.2, 1.48537951)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.50787526, 0.05, 1.50766665, 0.1, 1.5073971, 0.15, 1.50695158, 0.2, 1.50633901,
+ 0.25, 1.5056295, 0.3, 1.50475111, 0.35, 1.50367539, 0.4, 1.50240489, 0.45, 1.50097383,
+ 0.5, 1.49941935, 0.55, 1.49757493, 0.6, 1.49560625, 0.65, 1.49377368, 0.7, 1.49202721,
+ 0.75, 1.49033954, 0.8, 1.48841253, 0.85, 1.48654969, 0.9, 1.48484634, 0.95, 1.48326301,
+ 1, 1.48193271, 1.05, 1.48086775, 1.1, 1.47997502, 1.15, 1.47937359, 1.2, 1.47903644)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.50357931, 0.05, 1.50336888, 0.1, 1.5030965, 0.15, 1.50263804, 0.2, 1.50200066,
+ 0.25, 1.50126328, 0.3, 1.50035126, 0.35, 1.49924085, 0.4, 1.49793497, 0.45, 1.4964113,
+ 0.5, 1.4945975, 0.55, 1.49246926, 0.6, 1.49021681, 0.65, 1.48811577, 0.7, 1.48609661,
+ 0.75, 1.48412544, 0.8, 1.48216202, 0.85, 1.48027799, 0.9, 1.47855168, 0.95, 1.47694839,
+ 1, 1.47560917, 1.05, 1.47454892, 1.1, 1.47365646, 1.15, 1.47306059, 1.2, 1.47273716)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.49854946, 0.05, 1.49833741, 0.1, 1.4980612, 0.15, 1.49754679, 0.2, 1.49680413,
+ 0.25, 1.49593864, 0.3, 1.49486453, 0.35, 1.49356293, 0.4, 1.49203957, 0.45, 1.49034058,
+ 0.5, 1.48850743, 0.55, 1.48635681, 0.6, 1.4840808, 0.65, 1.48196512, 0.7, 1.47993175,
+ 0.75, 1.47793718, 0.8, 1.47595232, 0.85, 1.47404735, 0.9, 1.4723028, 0.95, 1.47067611,
+ 1, 1.46932838, 1.05, 1.46827338, 1.1, 1.46738132, 1.15, 1.46679123, 1.2, 1.46648146)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.49261497, 0.05, 1.4924012, 0.1, 1.49212285, 0.15, 1.49159874, 0.2, 1.49084037,
+ 0.25, 1.48995947, 0.3, 1.4888681, 0.35, 1.48754876, 0.4, 1.48600369, 0.45, 1.48428509,
+ 0.5, 1.48243286, 0.55, 1.48026153, 0.6, 1.47796213, 0.65, 1.47583222, 0.7, 1.47378501,
+ 0.75, 1.4717681, 0.8, 1.46976098, 0.85, 1.46783472, 0.9, 1.46607237, 0.95, 1.46442312,
+ 1, 1.46306798, 1.05, 1.46201888, 1.1, 1.461127, 1.15, 1.46054299, 1.2, 1.46024702)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.48670047, 0.05, 1.48648397, 0.1, 1.48620224, 0.15, 1.48566665, 0.2, 1.48489333,
+ 0.25, 1.48399725, 0.3, 1.48288891, 0.35, 1.48155216, 0.4, 1.47998957, 0.45, 1.47824789,
+ 0.5, 1.47637696, 0.55, 1.47418484, 0.6, 1.47186273, 0.65, 1.46971969, 0.7, 1.46766027,
+ 0.75, 1.46562503, 0.8, 1.46359205, 0.85, 1.46164447, 0.9, 1.45986395, 0.95, 1.45819492,
+ 1, 1.45682974, 1.05, 1.45578845, 1.1, 1.45489867, 1.15, 1.45432044, 1.2, 1.45403838)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.48079636, 0.05, 1.48057826, 0.1, 1.48029465, 0.15, 1.47974935, 0.2, 1.47895699,
+ 0.25, 1.47804556, 0.3, 1.47692186, 0.35, 1.47556957, 0.4, 1.47398981, 0.45, 1.47222851,
+ 0.5, 1.47033613, 0.55, 1.46812355, 0.6, 1.46578243, 0.65, 1.4636214, 0.7, 1.46154988,
+ 0.75, 1.4594988, 0.8, 1.45744232, 0.85, 1.45547396, 0.9, 1.45367559, 0.95, 1.45198669,
+ 1, 1.45061181, 1.05, 1.44957632, 1.1, 1.44868753, 1.15, 1.44811721, 1.2, 1.44785008)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {175622.538*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
