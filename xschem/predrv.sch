v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=main}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=mainb}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=post}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=postb}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=sel}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=gp}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=gpb}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=gn}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=gnb}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=vss}
C {devices/pmos4.sym} 120 60 0 0 {name=Mselp model=pmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static select} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 60 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 140 90 0 1 {name=l3 lab=selb}
C {devices/lab_pin.sym} 140 60 0 1 {name=l4 lab=vdd}
C {devices/nmos4.sym} 540 60 0 0 {name=Mseln model=nmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static select} 600 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=selb}
C {devices/lab_pin.sym} 520 60 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 560 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 560 60 0 1 {name=l8 lab=vss}
C {devices/pmos4.sym} 960 60 0 0 {name=Mpwrpa model=pmos_lvt w=1 l=20n extra="nfin=6" m=1}
T {6 fins, main rail, 3x the data devices} 1020 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 940 60 0 0 {name=l10 lab=sel}
C {devices/lab_pin.sym} 980 90 0 1 {name=l11 lab=vpa}
C {devices/lab_pin.sym} 980 60 0 1 {name=l12 lab=vdd}
C {devices/nmos4.sym} 1380 60 0 0 {name=Mpwrna model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
T {6 fins, main rail, 3x the data devices} 1440 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l13 lab=vna}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l14 lab=selb}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l16 lab=vss}
C {devices/pmos4.sym} 120 220 0 0 {name=Mpwrpb model=pmos_lvt w=1 l=20n extra="nfin=6" m=1}
T {6 fins, post rail, 3x the data devices} 180 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 190 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 100 220 0 0 {name=l18 lab=selb}
C {devices/lab_pin.sym} 140 250 0 1 {name=l19 lab=vpb}
C {devices/lab_pin.sym} 140 220 0 1 {name=l20 lab=vdd}
C {devices/nmos4.sym} 540 220 0 0 {name=Mpwrnb model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
T {6 fins, post rail, 3x the data devices} 600 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 190 0 1 {name=l21 lab=vnb}
C {devices/lab_pin.sym} 520 220 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 560 250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 560 220 0 1 {name=l24 lab=vss}
C {devices/pmos4.sym} 960 220 0 0 {name=Mmainp model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, input load budget} 1020 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 190 0 1 {name=l25 lab=vpa}
C {devices/lab_pin.sym} 940 220 0 0 {name=l26 lab=main}
C {devices/lab_pin.sym} 980 250 0 1 {name=l27 lab=a}
C {devices/lab_pin.sym} 980 220 0 1 {name=l28 lab=vdd}
C {devices/nmos4.sym} 1380 220 0 0 {name=Mmainn model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, input load budget} 1440 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l29 lab=a}
C {devices/lab_pin.sym} 1360 220 0 0 {name=l30 lab=main}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l31 lab=vna}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l32 lab=vss}
C {devices/pmos4.sym} 120 380 0 0 {name=Mpostbp model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, input load budget} 180 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 350 0 1 {name=l33 lab=vpb}
C {devices/lab_pin.sym} 100 380 0 0 {name=l34 lab=postb}
C {devices/lab_pin.sym} 140 410 0 1 {name=l35 lab=a}
C {devices/lab_pin.sym} 140 380 0 1 {name=l36 lab=vdd}
C {devices/nmos4.sym} 540 380 0 0 {name=Mpostbn model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, input load budget} 600 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 350 0 1 {name=l37 lab=a}
C {devices/lab_pin.sym} 520 380 0 0 {name=l38 lab=postb}
C {devices/lab_pin.sym} 560 410 0 1 {name=l39 lab=vnb}
C {devices/lab_pin.sym} 560 380 0 1 {name=l40 lab=vss}
C {devices/pmos4.sym} 960 380 0 0 {name=Mmainbp model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, input load budget} 1020 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 350 0 1 {name=l41 lab=vpa}
C {devices/lab_pin.sym} 940 380 0 0 {name=l42 lab=mainb}
C {devices/lab_pin.sym} 980 410 0 1 {name=l43 lab=ab}
C {devices/lab_pin.sym} 980 380 0 1 {name=l44 lab=vdd}
C {devices/nmos4.sym} 1380 380 0 0 {name=Mmainbn model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, input load budget} 1440 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l45 lab=ab}
C {devices/lab_pin.sym} 1360 380 0 0 {name=l46 lab=mainb}
C {devices/lab_pin.sym} 1400 410 0 1 {name=l47 lab=vna}
C {devices/lab_pin.sym} 1400 380 0 1 {name=l48 lab=vss}
C {devices/pmos4.sym} 120 540 0 0 {name=Mpostp model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, input load budget} 180 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 510 0 1 {name=l49 lab=vpb}
C {devices/lab_pin.sym} 100 540 0 0 {name=l50 lab=post}
C {devices/lab_pin.sym} 140 570 0 1 {name=l51 lab=ab}
C {devices/lab_pin.sym} 140 540 0 1 {name=l52 lab=vdd}
C {devices/nmos4.sym} 540 540 0 0 {name=Mpostn model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, input load budget} 600 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 510 0 1 {name=l53 lab=ab}
C {devices/lab_pin.sym} 520 540 0 0 {name=l54 lab=post}
C {devices/lab_pin.sym} 560 570 0 1 {name=l55 lab=vnb}
C {devices/lab_pin.sym} 560 540 0 1 {name=l56 lab=vss}
C {devices/pmos4.sym} 960 540 0 0 {name=Mbufap model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, taper} 1020 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 510 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 940 540 0 0 {name=l58 lab=a}
C {devices/lab_pin.sym} 980 570 0 1 {name=l59 lab=a2}
C {devices/lab_pin.sym} 980 540 0 1 {name=l60 lab=vdd}
C {devices/nmos4.sym} 1380 540 0 0 {name=Mbufan model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
T {6 fins, taper} 1440 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l61 lab=a2}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l62 lab=a}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1400 540 0 1 {name=l64 lab=vss}
C {devices/pmos4.sym} 120 700 0 0 {name=Mbufabp model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, taper} 180 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 670 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 100 700 0 0 {name=l66 lab=ab}
C {devices/lab_pin.sym} 140 730 0 1 {name=l67 lab=ab2}
C {devices/lab_pin.sym} 140 700 0 1 {name=l68 lab=vdd}
C {devices/nmos4.sym} 540 700 0 0 {name=Mbufabn model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
T {6 fins, taper} 600 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 670 0 1 {name=l69 lab=ab2}
C {devices/lab_pin.sym} 520 700 0 0 {name=l70 lab=ab}
C {devices/lab_pin.sym} 560 730 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 560 700 0 1 {name=l72 lab=vss}
C {devices/pmos4.sym} 960 700 0 0 {name=Mgnp model=pmos_lvt w=1 l=20n extra="nfin=16" m=1}
T {16 fins, gn rise, makes first} 1020 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 670 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 940 700 0 0 {name=l74 lab=a2}
C {devices/lab_pin.sym} 980 730 0 1 {name=l75 lab=gn}
C {devices/lab_pin.sym} 980 700 0 1 {name=l76 lab=vdd}
C {devices/nmos4.sym} 1380 700 0 0 {name=Mgpn model=nmos_lvt w=1 l=20n extra="nfin=12" m=1}
T {12 fins, gp fall, makes first} 1440 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l77 lab=gp}
C {devices/lab_pin.sym} 1360 700 0 0 {name=l78 lab=a2}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1400 700 0 1 {name=l80 lab=vss}
C {devices/pmos4.sym} 120 860 0 0 {name=Mgpgate model=pmos_lvt w=1 l=20n extra="nfin=10" m=1}
T {10 fins, gp rises once gpb is low} 180 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 830 0 1 {name=l81 lab=gn}
C {devices/lab_pin.sym} 100 860 0 0 {name=l82 lab=gpb}
C {devices/lab_pin.sym} 140 890 0 1 {name=l83 lab=gp}
C {devices/lab_pin.sym} 140 860 0 1 {name=l84 lab=vdd}
C {devices/nmos4.sym} 540 860 0 0 {name=Mgngate model=nmos_lvt w=1 l=20n extra="nfin=5" m=1}
T {5 fins, gn falls once gnb is high} 600 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 830 0 1 {name=l85 lab=gn}
C {devices/lab_pin.sym} 520 860 0 0 {name=l86 lab=gnb}
C {devices/lab_pin.sym} 560 890 0 1 {name=l87 lab=gp}
C {devices/lab_pin.sym} 560 860 0 1 {name=l88 lab=vss}
C {devices/pmos4.sym} 960 860 0 0 {name=Mgnbp model=pmos_lvt w=1 l=20n extra="nfin=16" m=1}
T {16 fins, gnb rise, makes first} 1020 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 830 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 940 860 0 0 {name=l90 lab=ab2}
C {devices/lab_pin.sym} 980 890 0 1 {name=l91 lab=gnb}
C {devices/lab_pin.sym} 980 860 0 1 {name=l92 lab=vdd}
C {devices/nmos4.sym} 1380 860 0 0 {name=Mgpbn model=nmos_lvt w=1 l=20n extra="nfin=12" m=1}
T {12 fins, gpb fall, makes first} 1440 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l93 lab=gpb}
C {devices/lab_pin.sym} 1360 860 0 0 {name=l94 lab=ab2}
C {devices/lab_pin.sym} 1400 890 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1400 860 0 1 {name=l96 lab=vss}
C {devices/pmos4.sym} 120 1020 0 0 {name=Mgpbgate model=pmos_lvt w=1 l=20n extra="nfin=10" m=1}
T {10 fins, gpb rises once gp is low} 180 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 990 0 1 {name=l97 lab=gnb}
C {devices/lab_pin.sym} 100 1020 0 0 {name=l98 lab=gp}
C {devices/lab_pin.sym} 140 1050 0 1 {name=l99 lab=gpb}
C {devices/lab_pin.sym} 140 1020 0 1 {name=l100 lab=vdd}
C {devices/nmos4.sym} 540 1020 0 0 {name=Mgnbgate model=nmos_lvt w=1 l=20n extra="nfin=5" m=1}
T {5 fins, gnb falls once gn is high} 600 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 990 0 1 {name=l101 lab=gnb}
C {devices/lab_pin.sym} 520 1020 0 0 {name=l102 lab=gn}
C {devices/lab_pin.sym} 560 1050 0 1 {name=l103 lab=gpb}
C {devices/lab_pin.sym} 560 1020 0 1 {name=l104 lab=vss}
C {devices/capa.sym} 960 1020 0 0 {name=Cw_selb value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1020 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 990 0 0 {name=l105 lab=selb}
C {devices/lab_pin.sym} 960 1050 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 1380 1020 0 0 {name=Cw_vpa value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1440 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 990 0 0 {name=l107 lab=vpa}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 120 1180 0 0 {name=Cw_vna value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 180 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 1150 0 0 {name=l109 lab=vna}
C {devices/lab_pin.sym} 120 1210 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 540 1180 0 0 {name=Cw_vpb value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 600 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1150 0 0 {name=l111 lab=vpb}
C {devices/lab_pin.sym} 540 1210 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 960 1180 0 0 {name=Cw_vnb value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1020 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1150 0 0 {name=l113 lab=vnb}
C {devices/lab_pin.sym} 960 1210 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 1380 1180 0 0 {name=Cw_a value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1440 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1150 0 0 {name=l115 lab=a}
C {devices/lab_pin.sym} 1380 1210 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 120 1340 0 0 {name=Cw_ab value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 180 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 1310 0 0 {name=l117 lab=ab}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 540 1340 0 0 {name=Cw_a2 value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 600 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l119 lab=a2}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 960 1340 0 0 {name=Cw_ab2 value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1020 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1310 0 0 {name=l121 lab=ab2}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 1380 1340 0 0 {name=Cw_gp value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1440 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1310 0 0 {name=l123 lab=gp}
C {devices/lab_pin.sym} 1380 1370 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 120 1500 0 0 {name=Cw_gpb value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 180 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l125 lab=gpb}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 540 1500 0 0 {name=Cw_gn value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 600 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l127 lab=gn}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 960 1500 0 0 {name=Cw_gnb value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1020 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l129 lab=gnb}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l130 lab=vss}
