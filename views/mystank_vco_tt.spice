* generated file, do not edit
* written by `python3 views/generate.py /tmp/ci_main_refit/build/signoff/vco/spec/model`
* from the model bench's run folders in /tmp/ci_main_refit/build/signoff/vco/spec/model (input tables sha256 f602bb980796)
* corner tt, phase-noise estimate -118.6022 dBc/Hz at 1 MHz,
* white FM of 2.75935 Hz^2/Hz

.subckt mystank_vco vdd vss vtune band0 band1 band2 outp outn div16 noise=1

* vtune clamped to the table, band pins read against vdd/2
bvt vt 0 v = min(max(v(vtune, vss), 0), 1.2)
bbit0 bit0 0 v = v(band0, vss) > v(vdd, vss)/2 ? 1 : 0
bbit1 bit1 0 v = v(band1, vss) > v(vdd, vss)/2 ? 1 : 0
bbit2 bit2 0 v = v(band2, vss) > v(vdd, vss)/2 ? 1 : 0

* frequency per code in GHz
bf0 f0 0 v = pwl(v(vt),
+ 0, 2.79918115, 0.05, 2.79840667, 0.1, 2.79640708, 0.15, 2.79167158, 0.2, 2.7844332,
+ 0.25, 2.77594075, 0.3, 2.76574289, 0.35, 2.75416028, 0.4, 2.74123987, 0.45, 2.72754331,
+ 0.5, 2.71360882, 0.55, 2.69907601, 0.6, 2.68406681, 0.65, 2.66912834, 0.7, 2.65426326,
+ 0.75, 2.63955924, 0.8, 2.62499353, 0.85, 2.61079749, 0.9, 2.59719545, 0.95, 2.58405241,
+ 1, 2.57206124, 1.05, 2.56129186, 1.1, 2.55274164, 1.15, 2.54683151, 1.2, 2.5428476)
bf1 f1 0 v = pwl(v(vt),
+ 0, 2.70637417, 0.05, 2.70569002, 0.1, 2.70391387, 0.15, 2.69963142, 0.2, 2.69305705,
+ 0.25, 2.68533724, 0.3, 2.67605258, 0.35, 2.66549278, 0.4, 2.653696, 0.45, 2.6411757,
+ 0.5, 2.62842461, 0.55, 2.6151096, 0.6, 2.60134116, 0.65, 2.5876215, 0.7, 2.57395667,
+ 0.75, 2.56042969, 0.8, 2.54701836, 0.85, 2.533941, 0.9, 2.52141075, 0.95, 2.50930152,
+ 1, 2.49826887, 1.05, 2.48838006, 1.1, 2.48056158, 1.15, 2.47519662, 1.2, 2.47161735)
bf2 f2 0 v = pwl(v(vt),
+ 0, 2.62193596, 0.05, 2.62132933, 0.1, 2.61974508, 0.15, 2.61585194, 0.2, 2.60984812,
+ 0.25, 2.60279195, 0.3, 2.59429204, 0.35, 2.58461163, 0.4, 2.57378197, 0.45, 2.56227489,
+ 0.5, 2.55054453, 0.55, 2.53828168, 0.6, 2.52558623, 0.65, 2.51292173, 0.7, 2.50029743,
+ 0.75, 2.48779228, 0.8, 2.47538451, 0.85, 2.46328146, 0.9, 2.45168563, 0.95, 2.44068745,
+ 1, 2.43071012, 1.05, 2.42178386, 1.1, 2.41475643, 1.15, 2.40997155, 1.2, 2.40681562)
bf3 f3 0 v = pwl(v(vt),
+ 0, 2.54468766, 0.05, 2.54414804, 0.1, 2.54272976, 0.15, 2.53917379, 0.2, 2.53366429,
+ 0.25, 2.52718311, 0.3, 2.51936302, 0.35, 2.51044502, 0.4, 2.50045434, 0.45, 2.48982725,
+ 0.5, 2.47898447, 0.55, 2.46763715, 0.6, 2.45587674, 0.65, 2.44426587, 0.7, 2.43280796,
+ 0.75, 2.42144086, 0.8, 2.41014413, 0.85, 2.39911251, 0.9, 2.38853917, 0.95, 2.3783176,
+ 1, 2.36903319, 1.05, 2.36075128, 1.1, 2.35426305, 1.15, 2.34988105, 1.2, 2.34702495)
bf4 f4 0 v = pwl(v(vt),
+ 0, 2.47387327, 0.05, 2.4733914, 0.1, 2.47211717, 0.15, 2.46885497, 0.2, 2.46377653,
+ 0.25, 2.45779589, 0.3, 2.45056767, 0.35, 2.44249548, 0.4, 2.43344868, 0.45, 2.42380764,
+ 0.5, 2.41395424, 0.55, 2.40362231, 0.6, 2.39289293, 0.65, 2.38215762, 0.7, 2.3714324,
+ 0.75, 2.36078884, 0.8, 2.35020615, 0.85, 2.33987192, 0.9, 2.32997343, 0.95, 2.32041008,
+ 1, 2.31174303, 1.05, 2.304036, 1.1, 2.29802778, 1.15, 2.2940015, 1.2, 2.29140755)
bf5 f5 0 v = pwl(v(vt),
+ 0, 2.40926304, 0.05, 2.4088416, 0.1, 2.40772077, 0.15, 2.40478284, 0.2, 2.40018343,
+ 0.25, 2.39475853, 0.3, 2.38818693, 0.35, 2.38066743, 0.4, 2.37221475, 0.45, 2.36319751,
+ 0.5, 2.35397519, 0.55, 2.34429565, 0.6, 2.33423463, 0.65, 2.32415906, 0.7, 2.31408854,
+ 0.75, 2.30409232, 0.8, 2.29414854, 0.85, 2.28443967, 0.9, 2.275147, 0.95, 2.26617595,
+ 1, 2.25806461, 1.05, 2.25087592, 1.1, 2.24529909, 1.15, 2.24159003, 1.2, 2.23922771)
bf6 f6 0 v = pwl(v(vt),
+ 0, 2.34972352, 0.05, 2.34934448, 0.1, 2.34833158, 0.15, 2.34560908, 0.2, 2.34132377,
+ 0.25, 2.33626245, 0.3, 2.33011968, 0.35, 2.32308094, 0.4, 2.31515759, 0.45, 2.30669705,
+ 0.5, 2.2980378, 0.55, 2.28894152, 0.6, 2.2794779, 0.65, 2.26999237, 0.7, 2.26050759,
+ 0.75, 2.2510911, 0.8, 2.2417203, 0.85, 2.23257247, 0.9, 2.22382485, 0.95, 2.21538741,
+ 1, 2.20777783, 1.05, 2.20105715, 1.1, 2.1958685, 1.15, 2.19244265, 1.2, 2.19028522)
bf7 f7 0 v = pwl(v(vt),
+ 0, 2.29416151, 0.05, 2.2938206, 0.1, 2.2929045, 0.15, 2.29037573, 0.2, 2.28637242,
+ 0.25, 2.28163717, 0.3, 2.27587849, 0.35, 2.2692708, 0.4, 2.2618217, 0.45, 2.25385992,
+ 0.5, 2.24570595, 0.55, 2.23713307, 0.6, 2.22820597, 0.65, 2.21925074, 0.7, 2.21029289,
+ 0.75, 2.20139743, 0.8, 2.19254256, 0.85, 2.18390072, 0.9, 2.17564506, 0.95, 2.16769104,
+ 1, 2.16053626, 1.05, 2.15424077, 1.1, 2.14940334, 1.15, 2.14623125, 1.2, 2.14425532)

* peak differential amplitude per code in V
ba0 a0 0 v = pwl(v(vt),
+ 0, 1.34751224, 0.05, 1.34700211, 0.1, 1.34633711, 0.15, 1.34541795, 0.2, 1.34430226,
+ 0.25, 1.34313145, 0.3, 1.34181043, 0.35, 1.34033008, 0.4, 1.33870248, 0.45, 1.33692854,
+ 0.5, 1.33501217, 0.55, 1.33279644, 0.6, 1.33047615, 0.65, 1.32828863, 0.7, 1.32622993,
+ 0.75, 1.32430939, 0.8, 1.3224408, 0.85, 1.32067521, 0.9, 1.31907317, 0.95, 1.31753756,
+ 1, 1.31634624, 1.05, 1.31569167, 1.1, 1.31534767, 1.15, 1.31528121, 1.2, 1.31549082)
ba1 a1 0 v = pwl(v(vt),
+ 0, 1.34109928, 0.05, 1.34058332, 0.1, 1.33990702, 0.15, 1.33896272, 0.2, 1.3378106,
+ 0.25, 1.33659957, 0.3, 1.33523184, 0.35, 1.33369763, 0.4, 1.33201415, 0.45, 1.33018105,
+ 0.5, 1.32820361, 0.55, 1.32592042, 0.6, 1.3235314, 0.65, 1.32127695, 0.7, 1.31915417,
+ 0.75, 1.31717291, 0.8, 1.31524481, 0.85, 1.31342408, 0.9, 1.31177561, 0.95, 1.31020021,
+ 1, 1.30897465, 1.05, 1.30829704, 1.1, 1.30794628, 1.15, 1.30788166, 1.2, 1.3081006)
ba2 a2 0 v = pwl(v(vt),
+ 0, 1.33456944, 0.05, 1.33404783, 0.1, 1.33336179, 0.15, 1.33239415, 0.2, 1.33120771,
+ 0.25, 1.32995863, 0.3, 1.32854681, 0.35, 1.32696273, 0.4, 1.32522675, 0.45, 1.32333815,
+ 0.5, 1.32130241, 0.55, 1.31895522, 0.6, 1.31650087, 0.65, 1.31418278, 0.7, 1.3119996,
+ 0.75, 1.30995961, 0.8, 1.30797468, 0.85, 1.3061027, 0.9, 1.30441034, 0.95, 1.30266898,
+ 1, 1.30127358, 1.05, 1.30045258, 1.1, 1.30000142, 1.15, 1.29987559, 1.2, 1.30006276)
ba3 a3 0 v = pwl(v(vt),
+ 0, 1.32792432, 0.05, 1.32739695, 0.1, 1.32670233, 0.15, 1.32571343, 0.2, 1.32449528,
+ 0.25, 1.3232109, 0.3, 1.32175785, 0.35, 1.32012753, 0.4, 1.31834213, 0.45, 1.31639963,
+ 0.5, 1.3143088, 0.55, 1.31190156, 0.6, 1.30938499, 0.65, 1.30692493, 0.7, 1.30452345,
+ 0.75, 1.3022706, 0.8, 1.3000767, 0.85, 1.29801033, 0.9, 1.29613594, 0.95, 1.29435797,
+ 1, 1.29295141, 1.05, 1.29212667, 1.1, 1.29168678, 1.15, 1.29157506, 1.2, 1.29177927)
ba4 a4 0 v = pwl(v(vt),
+ 0, 1.32117889, 0.05, 1.32064867, 0.1, 1.31994559, 0.15, 1.31893732, 0.2, 1.31768972,
+ 0.25, 1.31637229, 0.3, 1.31488052, 0.35, 1.31309979, 0.4, 1.31113804, 0.45, 1.30901,
+ 0.5, 1.3067301, 0.55, 1.30412703, 0.6, 1.30140607, 0.65, 1.29882725, 0.7, 1.29639123,
+ 0.75, 1.2941038, 0.8, 1.29187746, 0.85, 1.28978518, 0.9, 1.28788934, 0.95, 1.28610007,
+ 1, 1.28468553, 1.05, 1.28386052, 1.1, 1.28342919, 1.15, 1.2833306, 1.2, 1.28355227)
ba5 a5 0 v = pwl(v(vt),
+ 0, 1.31373135, 0.05, 1.31319489, 0.1, 1.31247291, 0.15, 1.31140671, 0.2, 1.31006824,
+ 0.25, 1.30864522, 0.3, 1.3070269, 0.35, 1.30521561, 0.4, 1.30322416, 0.45, 1.30106458,
+ 0.5, 1.29875368, 0.55, 1.29611504, 0.6, 1.29335472, 0.65, 1.29074121, 0.7, 1.28826825,
+ 0.75, 1.28594652, 0.8, 1.28369072, 0.85, 1.28156885, 0.9, 1.27965321, 0.95, 1.27785453,
+ 1, 1.27643612, 1.05, 1.27560764, 1.1, 1.27518473, 1.15, 1.27509899, 1.2, 1.27533781)
ba6 a6 0 v = pwl(v(vt),
+ 0, 1.30595122, 0.05, 1.30541779, 0.1, 1.30469515, 0.15, 1.30361915, 0.2, 1.30226349,
+ 0.25, 1.3008206, 0.3, 1.299179, 0.35, 1.29734477, 0.4, 1.29532527, 0.45, 1.29313467,
+ 0.5, 1.29079451, 0.55, 1.28811837, 0.6, 1.28531911, 0.65, 1.28267029, 0.7, 1.28016249,
+ 0.75, 1.27780735, 0.8, 1.27552058, 0.85, 1.27336951, 0.9, 1.27143444, 0.95, 1.26963167,
+ 1, 1.26820652, 1.05, 1.26737676, 1.1, 1.2669622, 1.15, 1.26688895, 1.2, 1.26714458)
ba7 a7 0 v = pwl(v(vt),
+ 0, 1.29817338, 0.05, 1.29764225, 0.1, 1.29692007, 0.15, 1.29583538, 0.2, 1.29446352,
+ 0.25, 1.29300155, 0.3, 1.29133966, 0.35, 1.28948028, 0.4, 1.28743359, 0.45, 1.28521302,
+ 0.5, 1.28284337, 0.55, 1.28013059, 0.6, 1.27729505, 0.65, 1.27460768, 0.7, 1.27206306,
+ 0.75, 1.26968063, 0.8, 1.26736021, 0.85, 1.26518027, 0.9, 1.2632297, 0.95, 1.2614211,
+ 1, 1.25999004, 1.05, 1.25915755, 1.1, 1.25875213, 1.15, 1.25869212, 1.2, 1.25896484)

bf f 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f7) : v(f6)) : (v(bit0) > 0.5 ? v(f5) : v(f4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(f3) : v(f2)) : (v(bit0) > 0.5 ? v(f1) : v(f0))))
ba a 0 v = (v(bit2) > 0.5 ? (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a7) : v(a6)) : (v(bit0) > 0.5 ? v(a5) : v(a4))) : (v(bit1) > 0.5 ? (v(bit0) > 0.5 ? v(a3) : v(a2)) : (v(bit0) > 0.5 ? v(a1) : v(a0))))

* white FM in Hz
vfm fm 0 dc 0 trrandom(2 5e-11 0 {166112.876*noise} 0)

* phase in cycles, a current in GHz into 1 nF
bphase 0 phase i = time > 0 ? v(f) + 1e-9*v(fm) : 0
cphase phase 0 1n
rphase phase 0 1e15

* outputs
boutp outp vss v = v(vdd, vss)/2 + v(a)/2*cos(2*pi*v(phase))
boutn outn vss v = v(vdd, vss)/2 - v(a)/2*cos(2*pi*v(phase))
bdiv div16 vss v = v(vdd, vss)*min(max(0.5 + sin(2*pi*v(phase)/16)/0.1, 0), 1)

.ends mystank_vco
