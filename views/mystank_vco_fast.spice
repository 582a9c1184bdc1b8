* generated file, do not edit
* written by `python3 views/generate.py build/after/spec/model`
* from the model bench's run folders in build/after/spec/model (input tables sha256 0db0c3a59c73)
* corner fast, phase-noise estimate -118.0722 dBc/Hz at 1 MHz,
* white FM of 3.11755 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.70185961, 0.05, 2.7017764, 0.1, 2.70148444, 0.15, 2.6991986, 0.2, 2.69500651,
+ 0.25, 2.68978348, 0.3, 2.68311651, 0.35, 2.67524597, 0.4, 2.66612923, 0.45, 2.65624507,
+ 0.5, 2.64605727, 0.55, 2.63516291, 0.6, 2.62378624, 0.65, 2.61267119, 0.7, 2.60149915,
+ 0.75, 2.59004104, 0.8, 2.5784236, 0.85, 2.56695475, 0.9, 2.5559478, 0.95, 2.54546335,
+ 1, 2.53555487, 1.05, 2.52618971, 1.1, 2.51774314, 1.15, 2.51049698, 1.2, 2.50424365)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.62808586, 0.05, 2.62801937, 0.1, 2.62777633, 0.15, 2.62566972, 0.2, 2.62178058,
+ 0.25, 2.61693834, 0.3, 2.61075348, 0.35, 2.60345038, 0.4, 2.59498704, 0.45, 2.58580624,
+ 0.5, 2.57633781, 0.55, 2.5662009, 0.6, 2.5556174, 0.65, 2.5453026, 0.7, 2.5349281,
+ 0.75, 2.52424961, 0.8, 2.51339882, 0.85, 2.50267652, 0.9, 2.49238862, 0.95, 2.48259402,
+ 1, 2.47334378, 1.05, 2.46460789, 1.1, 2.4567478, 1.15, 2.45003244, 1.2, 2.44434113)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.55990685, 0.05, 2.55985458, 0.1, 2.55965371, 0.15, 2.55770339, 0.2, 2.55407898,
+ 0.25, 2.54957069, 0.3, 2.54380846, 0.35, 2.5370032, 0.4, 2.52911376, 0.45, 2.52055135,
+ 0.5, 2.51171609, 0.55, 2.50224651, 0.6, 2.49236244, 0.65, 2.48275344, 0.7, 2.47308333,
+ 0.75, 2.4630944, 0.8, 2.45292246, 0.85, 2.44296252, 0.9, 2.43344248, 0.95, 2.42437899,
+ 1, 2.41582178, 1.05, 2.40774633, 1.1, 2.40050201, 1.15, 2.39434602, 1.2, 2.38908787)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.49662692, 0.05, 2.49658686, 0.1, 2.49642269, 0.15, 2.49460989, 0.2, 2.49121873,
+ 0.25, 2.48700473, 0.3, 2.48161633, 0.35, 2.47525114, 0.4, 2.46786953, 0.45, 2.45985482,
+ 0.5, 2.45158054, 0.55, 2.44281604, 0.6, 2.43369051, 0.65, 2.42483945, 0.7, 2.41592416,
+ 0.75, 2.40667306, 0.8, 2.39722258, 0.85, 2.38785868, 0.9, 2.37887644, 0.95, 2.37033293,
+ 1, 2.36227641, 1.05, 2.35468371, 1.1, 2.34789562, 1.15, 2.34215926, 1.2, 2.33728795)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.43805189, 0.05, 2.43802333, 0.1, 2.43789479, 0.15, 2.43623169, 0.2, 2.43309792,
+ 0.25, 2.4292071, 0.3, 2.42422782, 0.35, 2.41834299, 0.4, 2.41151336, 0.45, 2.40409108,
+ 0.5, 2.39642023, 0.55, 2.38817557, 0.6, 2.37957256, 0.65, 2.37125771, 0.7, 2.36287875,
+ 0.75, 2.35414714, 0.8, 2.34520536, 0.85, 2.33633763, 0.9, 2.32783775, 0.95, 2.31976093,
+ 1, 2.31215362, 1.05, 2.30499492, 1.1, 2.29861686, 1.15, 2.29325688, 1.2, 2.28873197)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.38383325, 0.05, 2.38381565, 0.1, 2.38372055, 0.15, 2.3821621, 0.2, 2.37920036,
+ 0.25, 2.37552899, 0.3, 2.3708282, 0.35, 2.36527335, 0.4, 2.35882563, 0.45, 2.35181624,
+ 0.5, 2.34456881, 0.55, 2.33677129, 0.6, 2.32864032, 0.65, 2.32080916, 0.7, 2.31291478,
+ 0.75, 2.30465312, 0.8, 2.29617192, 0.85, 2.28775428, 0.9, 2.27969175, 0.95, 2.27203848,
+ 1, 2.26483912, 1.05, 2.25807436, 1.1, 2.25206837, 1.15, 2.24704953, 1.2, 2.24283791)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.33295282, 0.05, 2.33294475, 0.1, 2.33287924, 0.15, 2.33141486, 0.2, 2.32860797,
+ 0.25, 2.32513407, 0.3, 2.32068411, 0.35, 2.31542684, 0.4, 2.30932385, 0.45, 2.30268737,
+ 0.5, 2.29582267, 0.55, 2.28842949, 0.6, 2.28072558, 0.65, 2.27333199, 0.7, 2.26587564,
+ 0.75, 2.25803955, 0.8, 2.24997612, 0.85, 2.24196671, 0.9, 2.23430158, 0.95, 2.22703296,
+ 1, 2.22020442, 1.05, 2.2137982, 1.1, 2.20813026, 1.15, 2.20342064, 1.2, 2.19949256)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.28506864, 0.05, 2.28506889, 0.1, 2.28502981, 0.15, 2.28365037, 0.2, 2.28098351,
+ 0.25, 2.27768833, 0.3, 2.27346608, 0.35, 2.26847832, 0.4, 2.26268765, 0.45, 2.25638945,
+ 0.5, 2.2498723, 0.55, 2.2428465, 0.6, 2.23553068, 0.65, 2.22853448, 0.7, 2.22147632,
+ 0.75, 2.21402754, 0.8, 2.20634428, 0.85, 2.19870693, 0.9, 2.1914039, 0.95, 2.18448647,
+ 1, 2.17799651, 1.05, 2.17191759, 1.1, 2.16655826, 1.15, 2.1621304, 1.2, 2.15846001)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.54565361, 0.05, 1.54545155, 0.1, 1.5451884, 0.15, 1.54472594, 0.2, 1.5440678,
+ 0.25, 1.54328844, 0.3, 1.54231, 0.35, 1.54109931, 0.4, 1.53965656, 0.45, 1.53803258,
+ 0.5, 1.53628671, 0.55, 1.53423574, 0.6, 1.53204307, 0.65, 1.5299789, 0.7, 1.52799938,
+ 0.75, 1.52608067, 0.8, 1.52417959, 0.85, 1.52236489, 0.9, 1.52069731, 0.95, 1.51915254,
+ 1, 1.51781706, 1.05, 1.516697, 1.1, 1.5157714, 1.15, 1.51509573, 1.2, 1.51463248)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.53933815, 0.05, 1.53913357, 0.1, 1.53886699, 0.15, 1.53839418, 0.2, 1.53771936,
+ 0.25, 1.53692628, 0.3, 1.53593257, 0.35, 1.53470615, 0.4, 1.53324784, 0.45, 1.53160798,
+ 0.5, 1.52984195, 0.55, 1.527772, 0.6, 1.52556133, 0.65, 1.52348134, 0.7, 1.5214902,
+ 0.75, 1.51955645, 0.8, 1.51763849, 0.85, 1.51580461, 0.9, 1.51412315, 0.95, 1.5125639,
+ 1, 1.51122327, 1.05, 1.51011191, 1.1, 1.50918894, 1.15, 1.50852188, 1.2, 1.50789628)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.53313362, 0.05, 1.53292656, 0.1, 1.5326566, 0.15, 1.53217413, 0.2, 1.53148413,
+ 0.25, 1.53067297, 0.3, 1.52966337, 0.35, 1.52842068, 0.4, 1.52694615, 0.45, 1.52528969,
+ 0.5, 1.52350221, 0.55, 1.52141244, 0.6, 1.5191825, 0.65, 1.51708795, 0.7, 1.51508167,
+ 0.75, 1.51313166, 0.8, 1.51119546, 0.85, 1.5091171, 0.9, 1.50711706, 0.95, 1.50525188,
+ 1, 1.50363133, 1.05, 1.50227265, 1.1, 1.50112826, 1.15, 1.50027594, 1.2, 1.49968197)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.52701517, 0.05, 1.52680569, 0.1, 1.52653248, 0.15, 1.52604029, 0.2, 1.52533553,
+ 0.25, 1.52450931, 0.3, 1.52347907, 0.35, 1.52221964, 0.4, 1.52072834, 0.45, 1.51905464,
+ 0.5, 1.51724808, 0.55, 1.51490599, 0.6, 1.51236516, 0.65, 1.50997363, 0.7, 1.50767021,
+ 0.75, 1.50540679, 0.8, 1.50314712, 0.85, 1.50097697, 0.9, 1.49897507, 0.95, 1.49710593,
+ 1, 1.49549378, 1.05, 1.49416586, 1.1, 1.49304089, 1.15, 1.49221171, 1.2, 1.49164923)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.52059283, 0.05, 1.52038001, 0.1, 1.5200995, 0.15, 1.51954436, 0.2, 1.51872425,
+ 0.25, 1.51775838, 0.3, 1.51655067, 0.35, 1.51508561, 0.4, 1.51335803, 0.45, 1.511428,
+ 0.5, 1.50935605, 0.55, 1.50695882, 0.6, 1.5044124, 0.65, 1.50202413, 0.7, 1.49972529,
+ 0.75, 1.49745847, 0.8, 1.49519312, 0.85, 1.49302013, 0.9, 1.49101521, 0.95, 1.48914245,
+ 1, 1.48754132, 1.05, 1.48623878, 1.1, 1.48513198, 1.15, 1.4843248, 1.2, 1.4837926)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.51287526, 0.05, 1.51266013, 0.1, 1.51237723, 0.15, 1.51181373, 0.2, 1.51098092,
+ 0.25, 1.51000383, 0.3, 1.50878826, 0.35, 1.50731332, 0.4, 1.50557797, 0.45, 1.50364095,
+ 0.5, 1.50156495, 0.55, 1.49915821, 0.6, 1.49660499, 0.65, 1.49422288, 0.7, 1.49192586,
+ 0.75, 1.48965484, 0.8, 1.48738572, 0.85, 1.48520535, 0.9, 1.48319619, 0.95, 1.48131751,
+ 1, 1.47972849, 1.05, 1.47845087, 1.1, 1.47736096, 1.15, 1.47657485, 1.2, 1.47607189)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.50530319, 0.05, 1.50508579, 0.1, 1.50480055, 0.15, 1.50422842, 0.2, 1.50338261,
+ 0.25, 1.50239529, 0.3, 1.50117207, 0.35, 1.49968733, 0.4, 1.49794398, 0.45, 1.49599965,
+ 0.5, 1.49391845, 0.55, 1.49150183, 0.6, 1.48894126, 0.65, 1.48656246, 0.7, 1.48426842,
+ 0.75, 1.48199409, 0.8, 1.47971959, 0.85, 1.47753088, 0.9, 1.47551669, 0.95, 1.47363304,
+ 1, 1.47205123, 1.05, 1.47079741, 1.1, 1.46972482, 1.15, 1.4689602, 1.2, 1.46848652)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.49786283, 0.05, 1.49764324, 0.1, 1.4973558, 0.15, 1.49677501, 0.2, 1.49591588,
+ 0.25, 1.49491917, 0.3, 1.49368455, 0.35, 1.49219113, 0.4, 1.4904414, 0.45, 1.48849031,
+ 0.5, 1.48640285, 0.55, 1.48397596, 0.6, 1.48140752, 0.65, 1.47903087, 0.7, 1.47673755,
+ 0.75, 1.47445834, 0.8, 1.47217949, 0.85, 1.46998379, 0.9, 1.46796379, 0.95, 1.46607424,
+ 1, 1.4644986, 1.05, 1.46326723, 1.1, 1.46220918, 1.15, 1.46146411, 1.2, 1.46101802)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {176565.723*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
