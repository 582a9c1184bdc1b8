* generated file, do not edit
* written by `python3 views/generate.py build/after/spec/model`
* from the model bench's run folders in build/after/spec/model (input tables sha256 0db0c3a59c73)
* corner fast_mos_slow_passives, phase-noise estimate -118.2602 dBc/Hz at 1 MHz,
* white FM of 2.98547 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.65829013, 0.05, 2.65828483, 0.1, 2.65820431, 0.15, 2.65612054, 0.2, 2.65210208,
+ 0.25, 2.64707223, 0.3, 2.6406139, 0.35, 2.63301165, 0.4, 2.62420639, 0.45, 2.61465272,
+ 0.5, 2.60479187, 0.55, 2.59425111, 0.6, 2.58317201, 0.65, 2.5721271, 0.7, 2.5609955,
+ 0.75, 2.54975498, 0.8, 2.53845478, 0.85, 2.52734178, 0.9, 2.51665659, 0.95, 2.5064166,
+ 1, 2.4967736, 1.05, 2.48787143, 1.1, 2.47967901, 1.15, 2.47222074, 1.2, 2.46544619)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.56983378, 0.05, 2.56984288, 0.1, 2.56980821, 0.15, 2.56792372, 0.2, 2.56425002,
+ 0.25, 2.55965778, 0.3, 2.5537566, 0.35, 2.54680925, 0.4, 2.53875869, 0.45, 2.5300187,
+ 0.5, 2.52099176, 0.55, 2.51133467, 0.6, 2.50118004, 0.65, 2.49105604, 0.7, 2.4808444,
+ 0.75, 2.47051908, 0.8, 2.46012873, 0.85, 2.44990646, 0.9, 2.44026626, 0.95, 2.43101828,
+ 1, 2.42230853, 1.05, 2.41427059, 1.1, 2.40689214, 1.15, 2.40020919, 1.2, 2.39416858)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.48944501, 0.05, 2.48946565, 0.1, 2.48946906, 0.15, 2.48775349, 0.2, 2.48437277,
+ 0.25, 2.48015388, 0.3, 2.47472854, 0.35, 2.46834069, 0.4, 2.46093548, 0.45, 2.45289171,
+ 0.5, 2.44469553, 0.55, 2.43598364, 0.6, 2.4268124, 0.65, 2.41766133, 0.7, 2.40841971,
+ 0.75, 2.39905807, 0.8, 2.38962288, 0.85, 2.38032803, 0.9, 2.3713821, 0.95, 2.36279673,
+ 1, 2.35471587, 1.05, 2.34726382, 1.1, 2.34044622, 1.15, 2.33430934, 1.2, 2.3287937)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.41669199, 0.05, 2.41672256, 0.1, 2.41676084, 0.15, 2.4152238, 0.2, 2.41215941,
+ 0.25, 2.40834099, 0.3, 2.40342558, 0.35, 2.39763503, 0.4, 2.39091674, 0.45, 2.3836123,
+ 0.5, 2.37605585, 0.55, 2.36795643, 0.6, 2.35942746, 0.65, 2.35091843, 0.7, 2.34232111,
+ 0.75, 2.33360498, 0.8, 2.32481593, 0.85, 2.31615458, 0.9, 2.30781698, 0.95, 2.29981199,
+ 1, 2.29228122, 1.05, 2.28533983, 1.1, 2.27901148, 1.15, 2.2733523, 1.2, 2.26829769)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.35068347, 0.05, 2.35075085, 0.1, 2.35079512, 0.15, 2.34936669, 0.2, 2.34651427,
+ 0.25, 2.34295483, 0.3, 2.3383702, 0.35, 2.33297061, 0.4, 2.3267048, 0.45, 2.31988969,
+ 0.5, 2.31283659, 0.55, 2.30527339, 0.6, 2.29730686, 0.65, 2.28935871, 0.7, 2.28132593,
+ 0.75, 2.27317759, 0.8, 2.26495756, 0.85, 2.25685493, 0.9, 2.24905363, 0.95, 2.24155962,
+ 1, 2.23451265, 1.05, 2.22801916, 1.1, 2.22212017, 1.15, 2.21688145, 1.2, 2.21223334)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.28945613, 0.05, 2.28955723, 0.1, 2.2896042, 0.15, 2.2882708, 0.2, 2.28560622,
+ 0.25, 2.28227566, 0.3, 2.27798357, 0.35, 2.27292896, 0.4, 2.2670626, 0.45, 2.26068068,
+ 0.5, 2.25407374, 0.55, 2.24698527, 0.6, 2.23951718, 0.65, 2.23206632, 0.7, 2.22453376,
+ 0.75, 2.21689057, 0.8, 2.20917819, 0.85, 2.20157395, 0.9, 2.19425077, 0.95, 2.18721231,
+ 1, 2.18059621, 1.05, 2.17450059, 1.1, 2.16898316, 1.15, 2.16411893, 1.2, 2.15983293)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.23258969, 0.05, 2.23272003, 0.1, 2.23276923, 0.15, 2.23151983, 0.2, 2.22902124,
+ 0.25, 2.22589319, 0.3, 2.22186017, 0.35, 2.21711208, 0.4, 2.21160096, 0.45, 2.20560381,
+ 0.5, 2.19939262, 0.55, 2.1927269, 0.6, 2.18570254, 0.65, 2.17869326, 0.7, 2.17160622,
+ 0.75, 2.16441408, 0.8, 2.1571555, 0.85, 2.14999752, 0.9, 2.14310205, 0.95, 2.1364708,
+ 1, 2.13023983, 1.05, 2.12449912, 1.1, 2.11932217, 1.15, 2.11479246, 1.2, 2.11083003)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.17957555, 0.05, 2.17973124, 0.1, 2.17978213, 0.15, 2.17860743, 0.2, 2.17625727,
+ 0.25, 2.17331038, 0.3, 2.16950915, 0.35, 2.16503479, 0.4, 2.15984058, 0.45, 2.15418736,
+ 0.5, 2.1483309, 0.55, 2.14204296, 0.6, 2.13541543, 0.65, 2.12880151, 0.7, 2.12211311,
+ 0.75, 2.11532577, 0.8, 2.10847548, 0.85, 2.10171899, 0.9, 2.0952084, 0.95, 2.08894344,
+ 1, 2.08305853, 1.05, 2.07763635, 1.1, 2.07276519, 1.15, 2.06853599, 1.2, 2.06486402)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.53781035, 0.05, 1.5376353, 0.1, 1.5374123, 0.15, 1.53700139, 0.2, 1.53640334,
+ 0.25, 1.53569405, 0.3, 1.53479605, 0.35, 1.53367915, 0.4, 1.53233904, 0.45, 1.53081799,
+ 0.5, 1.52916041, 0.55, 1.52717887, 0.6, 1.52503679, 0.65, 1.52297649, 0.7, 1.52098345,
+ 0.75, 1.51908667, 0.8, 1.51722611, 0.85, 1.51544437, 0.9, 1.51378864, 0.95, 1.51225301,
+ 1, 1.51090056, 1.05, 1.50972002, 1.1, 1.50877104, 1.15, 1.508063, 1.2, 1.50747188)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.52871004, 0.05, 1.52853051, 0.1, 1.52830165, 0.15, 1.52787584, 0.2, 1.52725627,
+ 0.25, 1.5265284, 0.3, 1.52560962, 0.35, 1.52446798, 0.4, 1.52310129, 0.45, 1.5215528,
+ 0.5, 1.51986826, 0.55, 1.51786355, 0.6, 1.51568873, 0.65, 1.51359697, 0.7, 1.51158254,
+ 0.75, 1.50966049, 0.8, 1.50777208, 0.85, 1.50596244, 0.9, 1.50401528, 0.95, 1.50219096,
+ 1, 1.50057121, 1.05, 1.4991597, 1.1, 1.49800377, 1.15, 1.49710921, 1.2, 1.49638781)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.51977561, 0.05, 1.51959255, 0.1, 1.51935917, 0.15, 1.51892001, 0.2, 1.51827942,
+ 0.25, 1.5175278, 0.3, 1.51658237, 0.35, 1.51541305, 0.4, 1.51401841, 0.45, 1.51244504,
+ 0.5, 1.51058464, 0.55, 1.50829636, 0.6, 1.50582469, 0.65, 1.50344791, 0.7, 1.50113795,
+ 0.75, 1.49891724, 0.8, 1.49673802, 0.85, 1.49464351, 0.9, 1.49268674, 0.95, 1.49085662,
+ 1, 1.48924314, 1.05, 1.48785497, 1.1, 1.48671369, 1.15, 1.48583779, 1.2, 1.48516868)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.51001959, 0.05, 1.50983269, 0.1, 1.50959452, 0.15, 1.50909484, 0.2, 1.5083414,
+ 0.25, 1.50745511, 0.3, 1.50633998, 0.35, 1.50498052, 0.4, 1.50337055, 0.45, 1.5015605,
+ 0.5, 1.49960052, 0.55, 1.4973001, 0.6, 1.49481899, 0.65, 1.49242434, 0.7, 1.49010828,
+ 0.75, 1.48788378, 0.8, 1.48569208, 0.85, 1.48359254, 0.9, 1.48163496, 0.95, 1.47979434,
+ 1, 1.47817752, 1.05, 1.47680945, 1.1, 1.47568619, 1.15, 1.4748386, 1.2, 1.47421545)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.49943508, 0.05, 1.49924728, 0.1, 1.49900102, 0.15, 1.49848772, 0.2, 1.49771753,
+ 0.25, 1.49681561, 0.3, 1.49568482, 0.35, 1.49430605, 0.4, 1.49267816, 0.45, 1.49085645,
+ 0.5, 1.48888614, 0.55, 1.48656693, 0.6, 1.48406983, 0.65, 1.48166817, 0.7, 1.47933718,
+ 0.75, 1.47710212, 0.8, 1.47490773, 0.85, 1.47279934, 0.9, 1.47083038, 0.95, 1.46898369,
+ 1, 1.46737012, 1.05, 1.46601631, 1.1, 1.46490383, 1.15, 1.46407898, 1.2, 1.46349763)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.48905375, 0.05, 1.48886644, 0.1, 1.48861195, 0.15, 1.48808238, 0.2, 1.48729158,
+ 0.25, 1.48636943, 0.3, 1.4852172, 0.35, 1.48382369, 0.4, 1.48218521, 0.45, 1.48034837,
+ 0.5, 1.47835852, 0.55, 1.47602666, 0.6, 1.47351584, 0.65, 1.47109453, 0.7, 1.46875589,
+ 0.75, 1.46651215, 0.8, 1.46430363, 0.85, 1.46219044, 0.9, 1.4602188, 0.95, 1.45835584,
+ 1, 1.45673655, 1.05, 1.45540072, 1.1, 1.45430259, 1.15, 1.45350262, 1.2, 1.45296209)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.47885317, 0.05, 1.4786657, 0.1, 1.47840263, 0.15, 1.47785713, 0.2, 1.47704945,
+ 0.25, 1.47611131, 0.3, 1.47494293, 0.35, 1.47352989, 0.4, 1.47187253, 0.45, 1.47002098,
+ 0.5, 1.46802245, 0.55, 1.46567041, 0.6, 1.46314057, 0.65, 1.46071028, 0.7, 1.45835431,
+ 0.75, 1.45609713, 0.8, 1.45388409, 0.85, 1.45175946, 0.9, 1.44977677, 0.95, 1.44790616,
+ 1, 1.44628822, 1.05, 1.444963, 1.1, 1.44387268, 1.15, 1.44309283, 1.2, 1.44258952)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.46881742, 0.05, 1.46863095, 0.1, 1.46836082, 0.15, 1.46780151, 0.2, 1.46697312,
+ 0.25, 1.46601452, 0.3, 1.46482438, 0.35, 1.46339218, 0.4, 1.46172358, 0.45, 1.45985774,
+ 0.5, 1.45783889, 0.55, 1.45547281, 0.6, 1.45293055, 0.65, 1.45047906, 0.7, 1.44811084,
+ 0.75, 1.44584429, 0.8, 1.4436155, 0.85, 1.4414816, 0.9, 1.4394947, 0.95, 1.4376086,
+ 1, 1.43598644, 1.05, 1.43467634, 1.1, 1.43359789, 1.15, 1.43284057, 1.2, 1.43237567)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {172785.203*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
