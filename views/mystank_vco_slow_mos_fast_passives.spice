* generated file, do not edit
* written by `python3 views/generate.py build/signoff/vco/spec/model`
* from the model bench's run folders in build/signoff/vco/spec/model (input tables sha256 271e42eaae2f)
* corner slow_mos_fast_passives, phase-noise estimate -119.6301 dBc/Hz at 1 MHz,
* white FM of 2.17783 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.93937565, 0.05, 2.938023, 0.1, 2.93461994, 0.15, 2.92823367, 0.2, 2.91893859,
+ 0.25, 2.90774694, 0.3, 2.89430362, 0.35, 2.87814714, 0.4, 2.86039082, 0.45, 2.84166373,
+ 0.5, 2.82261525, 0.55, 2.80285486, 0.6, 2.7823887, 0.65, 2.76171676, 0.7, 2.74146604,
+ 0.75, 2.7219008, 0.8, 2.70287442, 0.85, 2.68513829, 0.9, 2.66939555, 0.95, 2.65684871,
+ 1, 2.64699505, 1.05, 2.6401689, 1.1, 2.63605028, 1.15, 2.63436953, 1.2, 2.63416871)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.84352759, 0.05, 2.84240617, 0.1, 2.83951533, 0.15, 2.83390276, 0.2, 2.82562285,
+ 0.25, 2.81553951, 0.3, 2.80333773, 0.35, 2.78862165, 0.4, 2.77237644, 0.45, 2.75519441,
+ 0.5, 2.73769056, 0.55, 2.7194934, 0.6, 2.70060907, 0.65, 2.68148736, 0.7, 2.66275134,
+ 0.75, 2.64464275, 0.8, 2.62701478, 0.85, 2.61059675, 0.9, 2.59607284, 0.95, 2.5845335,
+ 1, 2.57551008, 1.05, 2.56929181, 1.1, 2.56555193, 1.15, 2.56403353, 1.2, 2.5638475)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.75627826, 0.05, 2.75534662, 0.1, 2.75288023, 0.15, 2.7479182, 0.2, 2.74049497,
+ 0.25, 2.7313585, 0.3, 2.72022436, 0.35, 2.70674849, 0.4, 2.69180574, 0.45, 2.67595864,
+ 0.5, 2.65979298, 0.55, 2.6429525, 0.6, 2.62544312, 0.65, 2.60767313, 0.7, 2.59025992,
+ 0.75, 2.57342645, 0.8, 2.55702535, 0.85, 2.54176561, 0.9, 2.52831395, 0.95, 2.51766419,
+ 1, 2.50937264, 1.05, 2.50368815, 1.1, 2.50028012, 1.15, 2.498905, 1.2, 2.49873366)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.67640889, 0.05, 2.67563424, 0.1, 2.67352404, 0.15, 2.66911367, 0.2, 2.66242421,
+ 0.25, 2.65410263, 0.3, 2.64389243, 0.35, 2.63149315, 0.4, 2.61768391, 0.45, 2.60300013,
+ 0.5, 2.5880009, 0.55, 2.57234534, 0.6, 2.55603743, 0.65, 2.53945408, 0.7, 2.52320367,
+ 0.75, 2.50749414, 0.8, 2.49217699, 0.85, 2.47794205, 0.9, 2.46543982, 0.95, 2.45558024,
+ 1, 2.44794862, 1.05, 2.44276117, 1.1, 2.43966351, 1.15, 2.43842399, 1.2, 2.43826976)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.60315339, 0.05, 2.60250815, 0.1, 2.60070037, 0.15, 2.59675978, 0.2, 2.5907006,
+ 0.25, 2.58308655, 0.3, 2.57368001, 0.35, 2.56221832, 0.4, 2.5493992, 0.45, 2.53573198,
+ 0.5, 2.52175148, 0.55, 2.50712933, 0.6, 2.49187216, 0.65, 2.47633637, 0.7, 2.46111519,
+ 0.75, 2.44641626, 0.8, 2.43211651, 0.85, 2.4188408, 0.9, 2.40722355, 0.95, 2.39810271,
+ 1, 2.39106999, 1.05, 2.38630151, 1.1, 2.3834692, 1.15, 2.38235112, 1.2, 2.38222193)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.5352771, 0.05, 2.53474192, 0.1, 2.53319221, 0.15, 2.52965953, 0.2, 2.52414827,
+ 0.25, 2.51715526, 0.3, 2.50845784, 0.35, 2.49782439, 0.4, 2.48587757, 0.45, 2.47310382,
+ 0.5, 2.46001884, 0.55, 2.44632709, 0.6, 2.43205791, 0.65, 2.41750785, 0.7, 2.40325147,
+ 0.75, 2.38947138, 0.8, 2.37601744, 0.85, 2.36354412, 0.9, 2.35267147, 0.95, 2.34417588,
+ 1, 2.33765709, 1.05, 2.33325982, 1.1, 2.33066224, 1.15, 2.32965105, 1.2, 2.32954266)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.47233428, 0.05, 2.47189189, 0.1, 2.47056441, 0.15, 2.46738612, 0.2, 2.4623553,
+ 0.25, 2.45590857, 0.3, 2.44784968, 0.35, 2.43799265, 0.4, 2.42685581, 0.45, 2.41490822,
+ 0.5, 2.40265235, 0.55, 2.3897885, 0.6, 2.37632407, 0.65, 2.36259413, 0.7, 2.34914648,
+ 0.75, 2.336154, 0.8, 2.32346325, 0.85, 2.31171372, 0.9, 2.30151222, 0.95, 2.2935793,
+ 1, 2.28752173, 1.05, 2.28345547, 1.1, 2.28106485, 1.15, 2.28014737, 1.2, 2.28005684)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.4139726, 0.05, 2.41360466, 0.1, 2.41247094, 0.15, 2.4096098, 0.2, 2.40501514,
+ 0.25, 2.3990655, 0.3, 2.3915593, 0.35, 2.38230921, 0.4, 2.37181749, 0.45, 2.36054249,
+ 0.5, 2.34897182, 0.55, 2.33681494, 0.6, 2.32407878, 0.65, 2.31109024, 0.7, 2.29837407,
+ 0.75, 2.28609379, 0.8, 2.27409438, 0.85, 2.263, 0.9, 2.25340564, 0.95, 2.24598155,
+ 1, 2.24033897, 1.05, 2.23656956, 1.1, 2.23436342, 1.15, 2.23352744, 1.2, 2.23345252)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.19445983, 0.05, 1.19103126, 0.1, 1.18719534, 0.15, 1.1827787, 0.2, 1.17788862,
+ 0.25, 1.17273915, 0.3, 1.16733275, 0.35, 1.16202264, 0.4, 1.15644433, 0.45, 1.15075532,
+ 0.5, 1.14511911, 0.55, 1.13943709, 0.6, 1.13390583, 0.65, 1.13223061, 0.7, 1.13108951,
+ 0.75, 1.13051878, 0.8, 1.12998269, 0.85, 1.12957141, 0.9, 1.12937194, 0.95, 1.13054736,
+ 1, 1.13247431, 1.05, 1.13470335, 1.1, 1.13719964, 1.15, 1.13975127, 1.2, 1.14233362)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.18449524, 0.05, 1.18112958, 0.1, 1.17735473, 0.15, 1.17299736, 0.2, 1.16814626,
+ 0.25, 1.16302056, 0.3, 1.15763002, 0.35, 1.15224884, 0.4, 1.14658371, 0.45, 1.14079854,
+ 0.5, 1.13506167, 0.55, 1.12927235, 0.6, 1.12362875, 0.65, 1.12194248, 0.7, 1.12079189,
+ 0.75, 1.12021363, 0.8, 1.11968267, 0.85, 1.11929004, 0.9, 1.11912795, 0.95, 1.12033644,
+ 1, 1.12231552, 1.05, 1.12459035, 1.1, 1.12711755, 1.15, 1.1297106, 1.2, 1.13232078)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.17475787, 0.05, 1.17145407, 0.1, 1.16774121, 0.15, 1.16343376, 0.2, 1.15862659,
+ 0.25, 1.15351884, 0.3, 1.14813052, 0.35, 1.14267084, 0.4, 1.13692035, 0.45, 1.13103688,
+ 0.5, 1.12518811, 0.55, 1.11927539, 0.6, 1.11349924, 0.65, 1.1118027, 0.7, 1.11064167,
+ 0.75, 1.11005198, 0.8, 1.10951693, 0.85, 1.1091329, 0.9, 1.10900128, 0.95, 1.11024109,
+ 1, 1.11225364, 1.05, 1.11456705, 1.1, 1.11713797, 1.15, 1.11975462, 1.2, 1.12239675)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.16518691, 0.05, 1.16194015, 0.1, 1.15829396, 0.15, 1.15403286, 0.2, 1.14925601,
+ 0.25, 1.14417286, 0.3, 1.13878564, 0.35, 1.13323982, 0.4, 1.12739039, 0.45, 1.12139865,
+ 0.5, 1.11543927, 0.55, 1.10940525, 0.6, 1.10351654, 0.65, 1.10181904, 0.7, 1.10065957,
+ 0.75, 1.10006153, 0.8, 1.09952565, 0.85, 1.0991537, 0.9, 1.09904947, 0.95, 1.10028949,
+ 1, 1.10229189, 1.05, 1.1046038, 1.1, 1.10718113, 1.15, 1.10982243, 1.2, 1.11248053)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.15574066, 0.05, 1.15256143, 0.1, 1.14897111, 0.15, 1.1447663, 0.2, 1.14001731,
+ 0.25, 1.13494551, 0.3, 1.12956025, 0.35, 1.12393261, 0.4, 1.1179785, 0.45, 1.11187222,
+ 0.5, 1.1058213, 0.55, 1.09974948, 0.6, 1.09389034, 0.65, 1.09222116, 0.7, 1.09106799,
+ 0.75, 1.09045447, 0.8, 1.08988259, 0.85, 1.08948761, 0.9, 1.08937899, 0.95, 1.0905879,
+ 1, 1.09255609, 1.05, 1.09481116, 1.1, 1.09733511, 1.15, 1.09993004, 1.2, 1.10254347)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.14635627, 0.05, 1.14323779, 0.1, 1.13971059, 0.15, 1.13554913, 0.2, 1.13083821,
+ 0.25, 1.12577533, 0.3, 1.12038028, 0.35, 1.11466035, 0.4, 1.10862049, 0.45, 1.10246937,
+ 0.5, 1.09644656, 0.55, 1.09041967, 0.6, 1.08456932, 0.65, 1.08287959, 0.7, 1.08169855,
+ 0.75, 1.08106297, 0.8, 1.08050134, 0.85, 1.08012263, 0.9, 1.08004043, 0.95, 1.08122746,
+ 1, 1.08316913, 1.05, 1.0853948, 1.1, 1.08785609, 1.15, 1.09039183, 1.2, 1.092953)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.13701672, 0.05, 1.13395624, 0.1, 1.13049755, 0.15, 1.1263777, 0.2, 1.12169102,
+ 0.25, 1.11664815, 0.3, 1.11123407, 0.35, 1.10545187, 0.4, 1.09941011, 0.45, 1.09330411,
+ 0.5, 1.08730605, 0.55, 1.08129622, 0.6, 1.07547813, 0.65, 1.0738114, 0.7, 1.07264562,
+ 0.75, 1.07200337, 0.8, 1.07144058, 0.85, 1.07106968, 0.9, 1.07100859, 0.95, 1.0721872,
+ 1, 1.07409441, 1.05, 1.07628471, 1.1, 1.07870894, 1.15, 1.08118287, 1.2, 1.08368886)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.12754823, 0.05, 1.12456131, 0.1, 1.12115754, 0.15, 1.11708963, 0.2, 1.11241867,
+ 0.25, 1.10741309, 0.3, 1.10209371, 0.35, 1.09639077, 0.4, 1.09043699, 0.45, 1.08440121,
+ 0.5, 1.07845566, 0.55, 1.07247981, 0.6, 1.06667296, 0.65, 1.06501885, 0.7, 1.06385093,
+ 0.75, 1.06319859, 0.8, 1.06262983, 0.85, 1.06226497, 0.9, 1.062223, 0.95, 1.06339162,
+ 1, 1.06528139, 1.05, 1.06743128, 1.1, 1.06981773, 1.15, 1.07225368, 1.2, 1.07469647)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {147574.781*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
