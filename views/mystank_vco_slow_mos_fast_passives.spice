* generated file, do not edit
* written by `python3 views/generate.py /tmp/ci_main_refit/build/signoff/vco/spec/model`
* from the model bench's run folders in /tmp/ci_main_refit/build/signoff/vco/spec/model (input tables sha256 f602bb980796)
* corner slow_mos_fast_passives, phase-noise estimate -119.8779 dBc/Hz at 1 MHz,
* white FM of 2.05701 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.9490807, 0.05, 2.94809254, 0.1, 2.9456037, 0.15, 2.94000949, 0.2, 2.93139828,
+ 0.25, 2.92076981, 0.3, 2.90768492, 0.35, 2.89258613, 0.4, 2.87549037, 0.45, 2.85729521,
+ 0.5, 2.83885978, 0.55, 2.81971371, 0.6, 2.79991355, 0.65, 2.78005634, 0.7, 2.7604996,
+ 0.75, 2.74146571, 0.8, 2.72278787, 0.85, 2.70512868, 0.9, 2.6891463, 0.95, 2.67455838,
+ 1, 2.66281378, 1.05, 2.65399479, 1.1, 2.64821275, 1.15, 2.64533847, 1.2, 2.6439709)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.85355537, 0.05, 2.85270632, 0.1, 2.85055413, 0.15, 2.84557615, 0.2, 2.83784125,
+ 0.25, 2.82822584, 0.3, 2.81632666, 0.35, 2.80254921, 0.4, 2.78689381, 0.45, 2.77019348,
+ 0.5, 2.75325011, 0.55, 2.73562498, 0.6, 2.71735771, 0.65, 2.69899303, 0.7, 2.68088631,
+ 0.75, 2.66326145, 0.8, 2.64595049, 0.85, 2.62960032, 0.9, 2.61485494, 0.95, 2.6014627,
+ 1, 2.59072454, 1.05, 2.58270943, 1.1, 2.57747864, 1.15, 2.574895, 1.2, 2.57366607)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.76644691, 0.05, 2.76571619, 0.1, 2.76385049, 0.15, 2.75939909, 0.2, 2.75241556,
+ 0.25, 2.7436726, 0.3, 2.73279719, 0.35, 2.7201617, 0.4, 2.70575331, 0.45, 2.69034822,
+ 0.5, 2.67470034, 0.55, 2.65839635, 0.6, 2.64146425, 0.65, 2.62439784, 0.7, 2.60755704,
+ 0.75, 2.59116167, 0.8, 2.57504611, 0.85, 2.55984559, 0.9, 2.54618863, 0.95, 2.53384922,
+ 1, 2.52399826, 1.05, 2.51668856, 1.1, 2.51194018, 1.15, 2.50961048, 1.2, 2.50850265)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.68659516, 0.05, 2.68596565, 0.1, 2.68434587, 0.15, 2.68034846, 0.2, 2.67401472,
+ 0.25, 2.66602928, 0.3, 2.656045, 0.35, 2.64440415, 0.4, 2.63108205, 0.45, 2.61680837,
+ 0.5, 2.60229307, 0.55, 2.58714534, 0.6, 2.5713831, 0.65, 2.55545445, 0.7, 2.53972473,
+ 0.75, 2.52440912, 0.8, 2.50934816, 0.85, 2.49516271, 0.9, 2.48247138, 0.95, 2.47106812,
+ 1, 2.46200426, 1.05, 2.45531669, 1.1, 2.45099212, 1.15, 2.44889453, 1.2, 2.44790144)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.61328188, 0.05, 2.61273935, 0.1, 2.61133181, 0.15, 2.60772813, 0.2, 2.60195857,
+ 0.25, 2.59463342, 0.3, 2.58542763, 0.35, 2.57465635, 0.4, 2.56228459, 0.45, 2.54900261,
+ 0.5, 2.53547933, 0.55, 2.52134764, 0.6, 2.50661214, 0.65, 2.49168431, 0.7, 2.47693199,
+ 0.75, 2.46257327, 0.8, 2.44846149, 0.85, 2.43528301, 0.9, 2.42353679, 0.95, 2.41304016,
+ 1, 2.40473367, 1.05, 2.39863974, 1.1, 2.39471846, 1.15, 2.39282319, 1.2, 2.39192404)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.54527897, 0.05, 2.54481212, 0.1, 2.54358992, 0.15, 2.5403315, 0.2, 2.53505799,
+ 0.25, 2.52831632, 0.3, 2.5197995, 0.35, 2.50979729, 0.4, 2.49826828, 0.45, 2.48586499,
+ 0.5, 2.47322222, 0.55, 2.45999343, 0.6, 2.4462059, 0.65, 2.43228541, 0.7, 2.41850951,
+ 0.75, 2.40509621, 0.8, 2.39188954, 0.85, 2.37948464, 0.9, 2.36848159, 0.95, 2.3587107,
+ 1, 2.35101362, 1.05, 2.34539886, 1.1, 2.34180342, 1.15, 2.34007966, 1.2, 2.33926363)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.48216843, 0.05, 2.48176761, 0.1, 2.4807079, 0.15, 2.4777532, 0.2, 2.47291802,
+ 0.25, 2.46669329, 0.3, 2.45878737, 0.35, 2.44947304, 0.4, 2.4387933, 0.45, 2.42727008,
+ 0.5, 2.41550419, 0.55, 2.40316571, 0.6, 2.39024045, 0.65, 2.37707215, 0.7, 2.36403804,
+ 0.75, 2.35135739, 0.8, 2.33887019, 0.85, 2.32716456, 0.9, 2.31683182, 0.95, 2.30771431,
+ 1, 2.3005654, 1.05, 2.29537908, 1.1, 2.29207369, 1.15, 2.2905019, 1.2, 2.28975953)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.4236346, 0.05, 2.42329451, 0.1, 2.42238692, 0.15, 2.41972591, 0.2, 2.41531818,
+ 0.25, 2.40960115, 0.3, 2.40229576, 0.35, 2.39364723, 0.4, 2.38359781, 0.45, 2.37273325,
+ 0.5, 2.36163172, 0.55, 2.34997637, 0.6, 2.3377466, 0.65, 2.32525877, 0.7, 2.31289589,
+ 0.75, 2.30087836, 0.8, 2.28904308, 0.85, 2.27797175, 0.9, 2.26824577, 0.95, 2.25971958,
+ 1, 2.25306596, 1.05, 2.24826463, 1.1, 2.24521868, 1.15, 2.2437821, 1.2, 2.24310532)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.17326274, 0.05, 1.17270747, 0.1, 1.17190899, 0.15, 1.17072027, 0.2, 1.16920625,
+ 0.25, 1.1675337, 0.3, 1.16561281, 0.35, 1.16347702, 0.4, 1.16112406, 0.45, 1.15856269,
+ 0.5, 1.15579558, 0.55, 1.15259697, 0.6, 1.14925103, 0.65, 1.14607767, 0.7, 1.14313536,
+ 0.75, 1.14040091, 0.8, 1.13771204, 0.85, 1.1353122, 0.9, 1.13348421, 0.95, 1.13205877,
+ 1, 1.13089351, 1.05, 1.13041861, 1.1, 1.13054559, 1.15, 1.13088947, 1.2, 1.1314387)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.16524444, 0.05, 1.16469688, 0.1, 1.16390074, 0.15, 1.16269913, 0.2, 1.16115576,
+ 0.25, 1.15943984, 0.3, 1.15745909, 0.35, 1.15525772, 0.4, 1.15283031, 0.45, 1.15018306,
+ 0.5, 1.14732689, 0.55, 1.14402655, 0.6, 1.14056762, 0.65, 1.13728774, 0.7, 1.134241,
+ 0.75, 1.13142142, 0.8, 1.12864535, 0.85, 1.12618477, 0.9, 1.12432051, 0.95, 1.12287632,
+ 1, 1.12171845, 1.05, 1.12125338, 1.1, 1.12138482, 1.15, 1.12174462, 1.2, 1.1223104)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.15718043, 0.05, 1.15664308, 0.1, 1.15585172, 0.15, 1.15463897, 0.2, 1.15306782,
+ 0.25, 1.15130945, 0.3, 1.14926697, 0.35, 1.14699989, 0.4, 1.14449754, 0.45, 1.14176131,
+ 0.5, 1.13881586, 0.55, 1.13540509, 0.6, 1.13183612, 0.65, 1.1284376, 0.7, 1.1252908,
+ 0.75, 1.12238648, 0.8, 1.11952899, 0.85, 1.11700602, 0.9, 1.11508932, 0.95, 1.11362069,
+ 1, 1.11248002, 1.05, 1.1120287, 1.1, 1.11216441, 1.15, 1.11253815, 1.2, 1.11311663)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.14905442, 0.05, 1.14852826, 0.1, 1.14774326, 0.15, 1.14652113, 0.2, 1.14492293,
+ 0.25, 1.14311684, 0.3, 1.14101664, 0.35, 1.13868472, 0.4, 1.13610173, 0.45, 1.13327951,
+ 0.5, 1.13024231, 0.55, 1.12671846, 0.6, 1.12303673, 0.65, 1.11951489, 0.7, 1.11626611,
+ 0.75, 1.11326804, 0.8, 1.11033544, 0.85, 1.10775914, 0.9, 1.10581903, 0.95, 1.10435733,
+ 1, 1.10325307, 1.05, 1.10282367, 1.1, 1.1029634, 1.15, 1.10333652, 1.2, 1.10390998)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.14086501, 0.05, 1.14035089, 0.1, 1.13957346, 0.15, 1.13834296, 0.2, 1.13671744,
+ 0.25, 1.13486694, 0.3, 1.13270969, 0.35, 1.13031294, 0.4, 1.12764648, 0.45, 1.12473682,
+ 0.5, 1.12159907, 0.55, 1.11796755, 0.6, 1.11416118, 0.65, 1.11052238, 0.7, 1.10718589,
+ 0.75, 1.10415053, 0.8, 1.10119192, 0.85, 1.09852512, 0.9, 1.09650069, 0.95, 1.09498577,
+ 1, 1.0938849, 1.05, 1.09344322, 1.1, 1.09355511, 1.15, 1.09392103, 1.2, 1.09448281)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.13256989, 0.05, 1.13206882, 0.1, 1.13130067, 0.15, 1.13006335, 0.2, 1.12840836,
+ 0.25, 1.1265168, 0.3, 1.12430244, 0.35, 1.12183302, 0.4, 1.11908731, 0.45, 1.1160895,
+ 0.5, 1.11284812, 0.55, 1.10910796, 0.6, 1.10520074, 0.65, 1.10140091, 0.7, 1.09795077,
+ 0.75, 1.09481596, 0.8, 1.09180703, 0.85, 1.08916057, 0.9, 1.08716665, 0.95, 1.08570765,
+ 1, 1.08466095, 1.05, 1.08425041, 1.1, 1.08437061, 1.15, 1.08474245, 1.2, 1.08530147)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.12417398, 0.05, 1.12368687, 0.1, 1.12292826, 0.15, 1.12168021, 0.2, 1.12000243,
+ 0.25, 1.11807022, 0.3, 1.11579723, 0.35, 1.11325041, 0.4, 1.11033543, 0.45, 1.10717269,
+ 0.5, 1.10379563, 0.55, 1.09994975, 0.6, 1.09596243, 0.65, 1.09219118, 0.7, 1.08873728,
+ 0.75, 1.08564191, 0.8, 1.08264412, 0.85, 1.08002257, 0.9, 1.07805755, 0.95, 1.07663044,
+ 1, 1.07563403, 1.05, 1.07525218, 1.1, 1.07538057, 1.15, 1.07575786, 1.2, 1.0763139)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.11542992, 0.05, 1.11495332, 0.1, 1.11419792, 0.15, 1.11292653, 0.2, 1.11119361,
+ 0.25, 1.10917794, 0.3, 1.10681634, 0.35, 1.10418517, 0.4, 1.10127002, 0.45, 1.09812515,
+ 0.5, 1.09475771, 0.55, 1.09093772, 0.6, 1.08695996, 0.65, 1.08318627, 0.7, 1.0797388,
+ 0.75, 1.07665375, 0.8, 1.07366421, 0.85, 1.07106714, 0.9, 1.06911125, 0.95, 1.06771634,
+ 1, 1.06676812, 1.05, 1.06641594, 1.1, 1.06655136, 1.15, 1.06693108, 1.2, 1.06748378)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {143422.635*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
