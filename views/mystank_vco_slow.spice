* generated file, do not edit
* written by `python3 views/generate.py /tmp/ci_main_refit/build/signoff/vco/spec/model`
* from the model bench's run folders in /tmp/ci_main_refit/build/signoff/vco/spec/model (input tables sha256 f602bb980796)
* corner slow, phase-noise estimate -119.9650 dBc/Hz at 1 MHz,
* white FM of 2.01617 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.92755808, 0.05, 2.92648632, 0.1, 2.92381742, 0.15, 2.91809422, 0.2, 2.90938006,
+ 0.25, 2.89862221, 0.3, 2.88542398, 0.35, 2.87028749, 0.4, 2.85321951, 0.45, 2.83505078,
+ 0.5, 2.81657793, 0.55, 2.79725511, 0.6, 2.7772686, 0.65, 2.75735485, 0.7, 2.73774485,
+ 0.75, 2.71862817, 0.8, 2.69986461, 0.85, 2.68203964, 0.9, 2.66573332, 0.95, 2.65076724,
+ 1, 2.63830888, 1.05, 2.62830104, 1.1, 2.62145948, 1.15, 2.61774303, 1.2, 2.61592159)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.81084724, 0.05, 2.80996918, 0.1, 2.80775916, 0.15, 2.80282845, 0.2, 2.79522036,
+ 0.25, 2.78573369, 0.3, 2.77401094, 0.35, 2.76050223, 0.4, 2.74519388, 0.45, 2.72884918,
+ 0.5, 2.71220442, 0.55, 2.69476003, 0.6, 2.67666569, 0.65, 2.65856799, 0.7, 2.64071886,
+ 0.75, 2.62331529, 0.8, 2.6062157, 0.85, 2.58999099, 0.9, 2.57520801, 0.95, 2.56172197,
+ 1, 2.5505694, 1.05, 2.5416761, 1.1, 2.53563347, 1.15, 2.53239255, 1.2, 2.5308046)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.70667587, 0.05, 2.70595535, 0.1, 2.70412052, 0.15, 2.69984169, 0.2, 2.69314757,
+ 0.25, 2.68471947, 0.3, 2.67422924, 0.35, 2.66208035, 0.4, 2.64824551, 0.45, 2.63342991,
+ 0.5, 2.61831981, 0.55, 2.60245814, 0.6, 2.58595775, 0.65, 2.56939104, 0.7, 2.55302762,
+ 0.75, 2.53707473, 0.8, 2.52138615, 0.85, 2.50652311, 0.9, 2.49304377, 0.95, 2.48083018,
+ 1, 2.47079835, 1.05, 2.4628543, 1.1, 2.45748973, 1.15, 2.45465075, 1.2, 2.45326004)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.61296926, 0.05, 2.61237878, 0.1, 2.61085547, 0.15, 2.60712132, 0.2, 2.60119295,
+ 0.25, 2.5936562, 0.3, 2.58420702, 0.35, 2.57320799, 0.4, 2.56061845, 0.45, 2.54709977,
+ 0.5, 2.53329263, 0.55, 2.51877619, 0.6, 2.5036328, 0.65, 2.48836908, 0.7, 2.47327586,
+ 0.75, 2.45856669, 0.8, 2.44414848, 0.85, 2.43057814, 0.9, 2.41832857, 0.95, 2.40730615,
+ 1, 2.3983035, 1.05, 2.39122222, 1.1, 2.38647583, 1.15, 2.3839993, 1.2, 2.38278902)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.5283264, 0.05, 2.52784364, 0.1, 2.52658053, 0.15, 2.52330474, 0.2, 2.51802387,
+ 0.25, 2.51124415, 0.3, 2.50268072, 0.35, 2.49266169, 0.4, 2.48113483, 0.45, 2.46872071,
+ 0.5, 2.45602733, 0.55, 2.44273343, 0.6, 2.42888188, 0.65, 2.41485292, 0.7, 2.40095526,
+ 0.75, 2.38740817, 0.8, 2.37406392, 0.85, 2.36146684, 0.9, 2.35016334, 0.95, 2.34007046,
+ 1, 2.33187584, 1.05, 2.32547378, 1.1, 2.32121424, 1.15, 2.31902381, 1.2, 2.31795617)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.45100991, 0.05, 2.4506179, 0.1, 2.44958023, 0.15, 2.44672612, 0.2, 2.44204859,
+ 0.25, 2.4359831, 0.3, 2.42825938, 0.35, 2.41916718, 0.4, 2.40864605, 0.45, 2.39727464,
+ 0.5, 2.38562728, 0.55, 2.37334027, 0.6, 2.3604484, 0.65, 2.34734303, 0.7, 2.33435202,
+ 0.75, 2.32169916, 0.8, 2.30923366, 0.85, 2.2974946, 0.9, 2.28702689, 0.95, 2.27775523,
+ 1, 2.27027237, 1.05, 2.26446448, 1.1, 2.26062815, 1.15, 2.25868455, 1.2, 2.25773998)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.3808348, 0.05, 2.38052114, 0.1, 2.379674, 0.15, 2.37714455, 0.2, 2.37292539,
+ 0.25, 2.36739859, 0.3, 2.36030692, 0.35, 2.35191228, 0.4, 2.34214779, 0.45, 2.33156839,
+ 0.5, 2.32072225, 0.55, 2.30926959, 0.6, 2.29722443, 0.65, 2.28493406, 0.7, 2.27274355,
+ 0.75, 2.26088101, 0.8, 2.24919203, 0.85, 2.23821238, 0.9, 2.22848439, 0.95, 2.21994077,
+ 1, 2.21308763, 1.05, 2.20780224, 1.1, 2.20433567, 1.15, 2.20260576, 1.2, 2.20176756)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.31608477, 0.05, 2.31583322, 0.1, 2.31514165, 0.15, 2.31289213, 0.2, 2.30907169,
+ 0.25, 2.30401686, 0.3, 2.29748083, 0.35, 2.28970201, 0.4, 2.28060634, 0.45, 2.27072687,
+ 0.5, 2.26059036, 0.55, 2.24987691, 0.6, 2.23858282, 0.65, 2.2270152, 0.7, 2.2155348,
+ 0.75, 2.20437396, 0.8, 2.19337482, 0.85, 2.18307051, 0.9, 2.17400159, 0.95, 2.16610675,
+ 1, 2.15981415, 1.05, 2.15499154, 1.1, 2.15185054, 1.15, 2.15030702, 1.2, 2.14956157)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.17064596, 0.05, 1.17007752, 0.1, 1.1692744, 0.15, 1.16810503, 0.2, 1.16662765,
+ 0.25, 1.16499044, 0.3, 1.16311174, 0.35, 1.16103382, 0.4, 1.15874929, 0.45, 1.1562539,
+ 0.5, 1.15353698, 0.55, 1.15034567, 0.6, 1.14698681, 0.65, 1.14380427, 0.7, 1.14084054,
+ 0.75, 1.13807351, 0.8, 1.13535459, 0.85, 1.13290204, 0.9, 1.13096572, 0.95, 1.12942077,
+ 1, 1.12816134, 1.05, 1.1274401, 1.1, 1.12728445, 1.15, 1.12754944, 1.2, 1.12819791)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.15936682, 0.05, 1.15881068, 0.1, 1.15801157, 0.15, 1.15682732, 0.2, 1.15531323,
+ 0.25, 1.15361386, 0.3, 1.15165447, 0.35, 1.14949103, 0.4, 1.14710665, 0.45, 1.14449562,
+ 0.5, 1.14166177, 0.55, 1.13832686, 0.6, 1.13481955, 0.65, 1.13148272, 0.7, 1.12837987,
+ 0.75, 1.12548793, 0.8, 1.12263845, 0.85, 1.12009126, 0.9, 1.11811331, 0.95, 1.11656796,
+ 1, 1.11529732, 1.05, 1.11457141, 1.1, 1.11443202, 1.15, 1.11471876, 1.2, 1.11539004)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.14800246, 0.05, 1.14745991, 0.1, 1.14666651, 0.15, 1.1454655, 0.2, 1.14391163,
+ 0.25, 1.14215803, 0.3, 1.14011958, 0.35, 1.13786261, 0.4, 1.13537575, 0.45, 1.13264931,
+ 0.5, 1.12968683, 0.55, 1.12620955, 0.6, 1.12253907, 0.65, 1.11904716, 0.7, 1.1157937,
+ 0.75, 1.11277333, 0.8, 1.10979362, 0.85, 1.10715027, 0.9, 1.10516704, 0.95, 1.10366044,
+ 1, 1.10241025, 1.05, 1.10170078, 1.1, 1.10158293, 1.15, 1.10188544, 1.2, 1.10256228)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.13650233, 0.05, 1.13597728, 0.1, 1.13519546, 0.15, 1.13398358, 0.2, 1.1323901,
+ 0.25, 1.13057427, 0.3, 1.12845846, 0.35, 1.12611219, 0.4, 1.12351506, 0.45, 1.12067139,
+ 0.5, 1.11757394, 0.55, 1.11394677, 0.6, 1.11011961, 0.65, 1.1064723, 0.7, 1.10313662,
+ 0.75, 1.10005596, 0.8, 1.09703572, 0.85, 1.09433843, 0.9, 1.09230683, 0.95, 1.09078831,
+ 1, 1.08956813, 1.05, 1.08886949, 1.1, 1.088736, 1.15, 1.08903355, 1.2, 1.08969245)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.12486023, 0.05, 1.12435197, 0.1, 1.12358099, 0.15, 1.12235902, 0.2, 1.12073743,
+ 0.25, 1.11886248, 0.3, 1.11666242, 0.35, 1.11422447, 0.4, 1.11151999, 0.45, 1.10855742,
+ 0.5, 1.10536192, 0.55, 1.10162181, 0.6, 1.09767335, 0.65, 1.09393811, 0.7, 1.09050698,
+ 0.75, 1.08737184, 0.8, 1.08431601, 0.85, 1.08164807, 0.9, 1.07964496, 0.95, 1.07815966,
+ 1, 1.07702121, 1.05, 1.07637165, 1.1, 1.07625353, 1.15, 1.07656194, 1.2, 1.07721249)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.1130102, 0.05, 1.11252173, 0.1, 1.11176354, 0.15, 1.11051868, 0.2, 1.10883905,
+ 0.25, 1.10688048, 0.3, 1.10459275, 0.35, 1.10206504, 0.4, 1.09926103, 0.45, 1.09623998,
+ 0.5, 1.09297665, 0.55, 1.08921377, 0.6, 1.08526278, 0.65, 1.08152649, 0.7, 1.07807775,
+ 0.75, 1.07495616, 0.8, 1.07190562, 0.85, 1.06924524, 0.9, 1.06725771, 0.95, 1.06581595,
+ 1, 1.06473886, 1.05, 1.06412755, 1.1, 1.06402526, 1.15, 1.06434559, 1.2, 1.06499456)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.10068929, 0.05, 1.10023396, 0.1, 1.09951261, 0.15, 1.09831639, 0.2, 1.09668385,
+ 0.25, 1.09476042, 0.3, 1.09247716, 0.35, 1.08997245, 0.4, 1.08718971, 0.45, 1.08415607,
+ 0.5, 1.08090416, 0.55, 1.07712351, 0.6, 1.07317102, 0.65, 1.06939427, 0.7, 1.06592816,
+ 0.75, 1.06278854, 0.8, 1.05973821, 0.85, 1.05706581, 0.9, 1.0550828, 0.95, 1.05367797,
+ 1, 1.052666, 1.05, 1.05209312, 1.1, 1.05200664, 1.15, 1.05233943, 1.2, 1.05298219)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.0886884, 0.05, 1.08827321, 0.1, 1.08760149, 0.15, 1.08644318, 0.2, 1.08483917,
+ 0.25, 1.08294491, 0.3, 1.08068198, 0.35, 1.07816566, 0.4, 1.07538772, 0.45, 1.07234231,
+ 0.5, 1.06907342, 0.55, 1.06527256, 0.6, 1.06128903, 0.65, 1.05746134, 0.7, 1.05395859,
+ 0.75, 1.05079406, 0.8, 1.04772674, 0.85, 1.04504474, 0.9, 1.04304835, 0.95, 1.04167434,
+ 1, 1.040721, 1.05, 1.04018334, 1.1, 1.04011395, 1.15, 1.04045786, 1.2, 1.0410957)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {141991.942*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
