v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=b0}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=b2}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=b3}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=cal_en}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=cal_swap}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=vbp}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=icala}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=icalb}
C {devices/opin.sym} -200 440 0 0 {name=p12 lab=ibias}
C {devices/iopin.sym} -200 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -200 520 0 0 {name=p15 lab=vddb}
C {devices/iopin.sym} -200 560 0 0 {name=p14 lab=vss}
C {devices/nmos4.sym} 120 60 0 0 {name=Mref model=nmos_lvt w=1 l=20n extra="nfin=25" m=1}
T {25 fins, iref 25 uA, 1 uA a fin} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 100 60 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 140 90 0 1 {name=l3 lab=rs}
C {devices/lab_pin.sym} 140 60 0 1 {name=l4 lab=vss}
C {devices/nmos4.sym} 540 60 0 0 {name=Mref2 model=nmos_lvt w=1 l=20n extra="nfin=25" m=1}
T {25 fins, stacked like the legs} 600 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=rs}
C {devices/lab_pin.sym} 520 60 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 560 90 0 1 {name=l7 lab=sref}
C {devices/lab_pin.sym} 560 60 0 1 {name=l8 lab=vss}
C {devices/nmos4.sym} 960 60 0 0 {name=Mrefsw model=nmos_lvt w=1 l=20n extra="nfin=50" m=1}
T {always on, copies a leg switch} 1020 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 30 0 1 {name=l9 lab=sref}
C {devices/lab_pin.sym} 940 60 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 980 90 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 980 60 0 1 {name=l12 lab=vss}
C {devices/nmos4.sym} 1800 60 0 0 {name=Mrefon model=nmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, gate on iref: a path for iref while vdd is low and Mrefsw is off; it takes 0.4 to 0.5% of iref in operation, which moves the legs by 0.03%} 1860 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l281 lab=sref}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l282 lab=iref}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l284 lab=vss}
C {devices/nmos4.sym} 1380 60 0 0 {name=Mlegbase model=nmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, 8 steps of 0.25 mA} 1440 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l15 lab=lbase}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l16 lab=vss}
C {devices/nmos4.sym} 120 220 0 0 {name=Mlegbase2 model=nmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, stacked} 180 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 190 0 1 {name=l17 lab=lbase}
C {devices/lab_pin.sym} 100 220 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 140 250 0 1 {name=l19 lab=sbase}
C {devices/lab_pin.sym} 140 220 0 1 {name=l20 lab=vss}
C {devices/nmos4.sym} 540 220 0 0 {name=Mswbase model=nmos_lvt w=1 l=20n extra="nfin=16" m=1}
T {2x the leg, small drop} 600 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 190 0 1 {name=l21 lab=sbase}
C {devices/lab_pin.sym} 520 220 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 560 250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 560 220 0 1 {name=l24 lab=vss}
C {devices/nmos4.sym} 960 220 0 0 {name=Mlegb0 model=nmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, 1 step of 0.25 mA} 1020 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 190 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 940 220 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 980 250 0 1 {name=l27 lab=lb0}
C {devices/lab_pin.sym} 980 220 0 1 {name=l28 lab=vss}
C {devices/nmos4.sym} 1380 220 0 0 {name=Mlegb02 model=nmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, stacked} 1440 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l29 lab=lb0}
C {devices/lab_pin.sym} 1360 220 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l31 lab=sb0}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l32 lab=vss}
C {devices/nmos4.sym} 120 380 0 0 {name=Mswb0 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2x the leg, small drop} 180 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 350 0 1 {name=l33 lab=sb0}
C {devices/lab_pin.sym} 100 380 0 0 {name=l34 lab=b0}
C {devices/lab_pin.sym} 140 410 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 140 380 0 1 {name=l36 lab=vss}
C {devices/nmos4.sym} 540 380 0 0 {name=Mlegb1 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, 2 steps of 0.25 mA} 600 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 350 0 1 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 520 380 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} 560 410 0 1 {name=l39 lab=lb1}
C {devices/lab_pin.sym} 560 380 0 1 {name=l40 lab=vss}
C {devices/nmos4.sym} 960 380 0 0 {name=Mlegb12 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, stacked} 1020 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 350 0 1 {name=l41 lab=lb1}
C {devices/lab_pin.sym} 940 380 0 0 {name=l42 lab=iref}
C {devices/lab_pin.sym} 980 410 0 1 {name=l43 lab=sb1}
C {devices/lab_pin.sym} 980 380 0 1 {name=l44 lab=vss}
C {devices/nmos4.sym} 1380 380 0 0 {name=Mswb1 model=nmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {2x the leg, small drop} 1440 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l45 lab=sb1}
C {devices/lab_pin.sym} 1360 380 0 0 {name=l46 lab=b1}
C {devices/lab_pin.sym} 1400 410 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1400 380 0 1 {name=l48 lab=vss}
C {devices/nmos4.sym} 120 540 0 0 {name=Mlegb2 model=nmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, 4 steps of 0.25 mA} 180 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 510 0 1 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 100 540 0 0 {name=l50 lab=iref}
C {devices/lab_pin.sym} 140 570 0 1 {name=l51 lab=lb2}
C {devices/lab_pin.sym} 140 540 0 1 {name=l52 lab=vss}
C {devices/nmos4.sym} 540 540 0 0 {name=Mlegb22 model=nmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, stacked} 600 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 510 0 1 {name=l53 lab=lb2}
C {devices/lab_pin.sym} 520 540 0 0 {name=l54 lab=iref}
C {devices/lab_pin.sym} 560 570 0 1 {name=l55 lab=sb2}
C {devices/lab_pin.sym} 560 540 0 1 {name=l56 lab=vss}
C {devices/nmos4.sym} 960 540 0 0 {name=Mswb2 model=nmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {2x the leg, small drop} 1020 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 510 0 1 {name=l57 lab=sb2}
C {devices/lab_pin.sym} 940 540 0 0 {name=l58 lab=b2}
C {devices/lab_pin.sym} 980 570 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 980 540 0 1 {name=l60 lab=vss}
C {devices/nmos4.sym} 1380 540 0 0 {name=Mlegb3 model=nmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, 8 steps of 0.25 mA} 1440 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l62 lab=iref}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l63 lab=lb3}
C {devices/lab_pin.sym} 1400 540 0 1 {name=l64 lab=vss}
C {devices/nmos4.sym} 120 700 0 0 {name=Mlegb32 model=nmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, stacked} 180 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 670 0 1 {name=l65 lab=lb3}
C {devices/lab_pin.sym} 100 700 0 0 {name=l66 lab=iref}
C {devices/lab_pin.sym} 140 730 0 1 {name=l67 lab=sb3}
C {devices/lab_pin.sym} 140 700 0 1 {name=l68 lab=vss}
C {devices/nmos4.sym} 540 700 0 0 {name=Mswb3 model=nmos_lvt w=1 l=20n extra="nfin=16" m=1}
T {2x the leg, small drop} 600 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 670 0 1 {name=l69 lab=sb3}
C {devices/lab_pin.sym} 520 700 0 0 {name=l70 lab=b3}
C {devices/lab_pin.sym} 560 730 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 560 700 0 1 {name=l72 lab=vss}
C {devices/pmos4.sym} 960 700 0 0 {name=Mrepa model=pmos_lvt w=1 l=20n extra="nfin=24" m=1}
T {24 fins, 1/256 of the bridge stack} 1020 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 670 0 1 {name=l73 lab=vddb}
C {devices/lab_pin.sym} 940 700 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 980 730 0 1 {name=l75 lab=x1}
C {devices/lab_pin.sym} 980 700 0 1 {name=l76 lab=vddb}
C {devices/pmos4.sym} 1380 700 0 0 {name=Mrepb model=pmos_lvt w=1 l=20n extra="nfin=24" m=1}
T {24 fins, 1/256 of the bridge stack} 1440 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l77 lab=x1}
C {devices/lab_pin.sym} 1360 700 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 1400 700 0 1 {name=l80 lab=vddb}
C {devices/nmos4.sym} 120 860 0 0 {name=Mlegm model=nmos_lvt w=1 l=20n extra="nfin=20" m=1}
T {20 fins, 10 uA for the P mirrors} 180 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 830 0 1 {name=l81 lab=vpb}
C {devices/lab_pin.sym} 100 860 0 0 {name=l82 lab=iref}
C {devices/lab_pin.sym} 140 890 0 1 {name=l83 lab=lm}
C {devices/lab_pin.sym} 140 860 0 1 {name=l84 lab=vss}
C {devices/nmos4.sym} 540 860 0 0 {name=Mlegm2 model=nmos_lvt w=1 l=20n extra="nfin=20" m=1}
T {20 fins, four in series against supply steps} 600 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 830 0 1 {name=l85 lab=lm}
C {devices/lab_pin.sym} 520 860 0 0 {name=l86 lab=iref}
C {devices/lab_pin.sym} 560 890 0 1 {name=l87 lab=lm2}
C {devices/lab_pin.sym} 560 860 0 1 {name=l88 lab=vss}
C {devices/nmos4.sym} 960 860 0 0 {name=Mlegm3 model=nmos_lvt w=1 l=20n extra="nfin=20" m=1}
T {20 fins, four in series against supply steps} 1020 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 830 0 1 {name=l89 lab=lm2}
C {devices/lab_pin.sym} 940 860 0 0 {name=l90 lab=iref}
C {devices/lab_pin.sym} 980 890 0 1 {name=l91 lab=lm3}
C {devices/lab_pin.sym} 980 860 0 1 {name=l92 lab=vss}
C {devices/nmos4.sym} 1380 860 0 0 {name=Mlegm4 model=nmos_lvt w=1 l=20n extra="nfin=20" m=1}
T {20 fins, four in series against supply steps} 1440 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l93 lab=lm3}
C {devices/lab_pin.sym} 1360 860 0 0 {name=l94 lab=iref}
C {devices/lab_pin.sym} 1400 890 0 1 {name=l95 lab=sm}
C {devices/lab_pin.sym} 1400 860 0 1 {name=l96 lab=vss}
C {devices/nmos4.sym} 120 1020 0 0 {name=Mswm model=nmos_lvt w=1 l=20n extra="nfin=40" m=1}
T {always on, copies a leg switch} 180 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 990 0 1 {name=l97 lab=sm}
C {devices/lab_pin.sym} 100 1020 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 140 1050 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 140 1020 0 1 {name=l100 lab=vss}
C {devices/pmos4.sym} 540 1020 0 0 {name=Mpda model=pmos_lvt w=1 l=20n extra="nfin=10" m=1}
T {10 fins, diode at 1 uA a fin} 600 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 990 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 520 1020 0 0 {name=l102 lab=vpb}
C {devices/lab_pin.sym} 560 1050 0 1 {name=l103 lab=pd}
C {devices/lab_pin.sym} 560 1020 0 1 {name=l104 lab=vdd}
C {devices/pmos4.sym} 960 1020 0 0 {name=Mpdb model=pmos_lvt w=1 l=20n extra="nfin=10" m=1}
T {10 fins, stacked like the outputs} 1020 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 990 0 1 {name=l105 lab=pd}
C {devices/lab_pin.sym} 940 1020 0 0 {name=l106 lab=vpb}
C {devices/lab_pin.sym} 980 1050 0 1 {name=l107 lab=vpb}
C {devices/lab_pin.sym} 980 1020 0 1 {name=l108 lab=vdd}
C {devices/pmos4.sym} 1380 1180 0 0 {name=Mibsa model=pmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, OTA bias} 1440 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1150 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1360 1180 0 0 {name=l126 lab=vpb}
C {devices/lab_pin.sym} 1400 1210 0 1 {name=l127 lab=bs1}
C {devices/lab_pin.sym} 1400 1180 0 1 {name=l128 lab=vdd}
C {devices/pmos4.sym} 120 1340 0 0 {name=Mibsb model=pmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, OTA bias} 180 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 1310 0 1 {name=l129 lab=bs1}
C {devices/lab_pin.sym} 100 1340 0 0 {name=l130 lab=vpb}
C {devices/lab_pin.sym} 140 1370 0 1 {name=l131 lab=ibias}
C {devices/lab_pin.sym} 140 1340 0 1 {name=l132 lab=vdd}
C {devices/pmos4.sym} 540 1340 0 0 {name=Mcala1 model=pmos_lvt w=1 l=20n extra="nfin=350" m=1}
T {350 fins, 350 uA} 600 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1310 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 520 1340 0 0 {name=l134 lab=vpb}
C {devices/lab_pin.sym} 560 1370 0 1 {name=l135 lab=ca1}
C {devices/lab_pin.sym} 560 1340 0 1 {name=l136 lab=vdd}
C {devices/pmos4.sym} 960 1340 0 0 {name=Mcala2 model=pmos_lvt w=1 l=20n extra="nfin=350" m=1}
T {350 fins, 350 uA} 1020 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1310 0 1 {name=l137 lab=ca1}
C {devices/lab_pin.sym} 940 1340 0 0 {name=l138 lab=vpb}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l139 lab=ca}
C {devices/lab_pin.sym} 980 1340 0 1 {name=l140 lab=vdd}
C {devices/pmos4.sym} 1380 1340 0 0 {name=Mcalb1 model=pmos_lvt w=1 l=20n extra="nfin=350" m=1}
T {350 fins, 350 uA} 1440 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1310 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1360 1340 0 0 {name=l142 lab=vpb}
C {devices/lab_pin.sym} 1400 1370 0 1 {name=l143 lab=cb1}
C {devices/lab_pin.sym} 1400 1340 0 1 {name=l144 lab=vdd}
C {devices/pmos4.sym} 120 1500 0 0 {name=Mcalb2 model=pmos_lvt w=1 l=20n extra="nfin=350" m=1}
T {350 fins, 350 uA} 180 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 1470 0 1 {name=l145 lab=cb1}
C {devices/lab_pin.sym} 100 1500 0 0 {name=l146 lab=vpb}
C {devices/lab_pin.sym} 140 1530 0 1 {name=l147 lab=cb}
C {devices/lab_pin.sym} 140 1500 0 1 {name=l148 lab=vdd}
C {devices/pmos4.sym} 540 1500 0 0 {name=Mstaa model=pmos_lvt w=1 l=20n extra="nfin=100" m=1}
T {100 fins, small drop at 350 uA} 600 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1470 0 1 {name=l149 lab=ca}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l150 lab=gstr}
C {devices/lab_pin.sym} 560 1530 0 1 {name=l151 lab=icala}
C {devices/lab_pin.sym} 560 1500 0 1 {name=l152 lab=vdd}
C {devices/pmos4.sym} 960 1500 0 0 {name=Mstab model=pmos_lvt w=1 l=20n extra="nfin=100" m=1}
T {100 fins, small drop at 350 uA} 1020 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1470 0 1 {name=l153 lab=ca}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l154 lab=gcrs}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l155 lab=icalb}
C {devices/lab_pin.sym} 980 1500 0 1 {name=l156 lab=vdd}
C {devices/pmos4.sym} 1380 1500 0 0 {name=Mstbb model=pmos_lvt w=1 l=20n extra="nfin=100" m=1}
T {100 fins, small drop at 350 uA} 1440 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1470 0 1 {name=l157 lab=cb}
C {devices/lab_pin.sym} 1360 1500 0 0 {name=l158 lab=gstr}
C {devices/lab_pin.sym} 1400 1530 0 1 {name=l159 lab=icalb}
C {devices/lab_pin.sym} 1400 1500 0 1 {name=l160 lab=vdd}
C {devices/pmos4.sym} 120 1660 0 0 {name=Mstba model=pmos_lvt w=1 l=20n extra="nfin=100" m=1}
T {100 fins, small drop at 350 uA} 180 1615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 1630 0 1 {name=l161 lab=cb}
C {devices/lab_pin.sym} 100 1660 0 0 {name=l162 lab=gcrs}
C {devices/lab_pin.sym} 140 1690 0 1 {name=l163 lab=icala}
C {devices/lab_pin.sym} 140 1660 0 1 {name=l164 lab=vdd}
C {devices/pmos4.sym} 540 1660 0 0 {name=Mswbp model=pmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static} 600 1615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1630 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 520 1660 0 0 {name=l166 lab=cal_swap}
C {devices/lab_pin.sym} 560 1690 0 1 {name=l167 lab=swapb}
C {devices/lab_pin.sym} 560 1660 0 1 {name=l168 lab=vdd}
C {devices/nmos4.sym} 960 1660 0 0 {name=Mswbn model=nmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static} 1020 1615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l169 lab=swapb}
C {devices/lab_pin.sym} 940 1660 0 0 {name=l170 lab=cal_swap}
C {devices/lab_pin.sym} 980 1690 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 980 1660 0 1 {name=l172 lab=vss}
C {devices/pmos4.sym} 1380 1660 0 0 {name=Mgsp1 model=pmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static} 1440 1615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1360 1660 0 0 {name=l174 lab=cal_en}
C {devices/lab_pin.sym} 1400 1690 0 1 {name=l175 lab=gstr}
C {devices/lab_pin.sym} 1400 1660 0 1 {name=l176 lab=vdd}
C {devices/pmos4.sym} 120 1820 0 0 {name=Mgsp2 model=pmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static} 180 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 1790 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 100 1820 0 0 {name=l178 lab=swapb}
C {devices/lab_pin.sym} 140 1850 0 1 {name=l179 lab=gstr}
C {devices/lab_pin.sym} 140 1820 0 1 {name=l180 lab=vdd}
C {devices/nmos4.sym} 540 1820 0 0 {name=Mgsn1 model=nmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static} 600 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1790 0 1 {name=l181 lab=gstr}
C {devices/lab_pin.sym} 520 1820 0 0 {name=l182 lab=cal_en}
C {devices/lab_pin.sym} 560 1850 0 1 {name=l183 lab=gs1}
C {devices/lab_pin.sym} 560 1820 0 1 {name=l184 lab=vss}
C {devices/nmos4.sym} 960 1820 0 0 {name=Mgsn2 model=nmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static} 1020 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l185 lab=gs1}
C {devices/lab_pin.sym} 940 1820 0 0 {name=l186 lab=swapb}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 980 1820 0 1 {name=l188 lab=vss}
C {devices/pmos4.sym} 1380 1820 0 0 {name=Mgcp1 model=pmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static} 1440 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1790 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1360 1820 0 0 {name=l190 lab=cal_en}
C {devices/lab_pin.sym} 1400 1850 0 1 {name=l191 lab=gcrs}
C {devices/lab_pin.sym} 1400 1820 0 1 {name=l192 lab=vdd}
C {devices/pmos4.sym} 120 1980 0 0 {name=Mgcp2 model=pmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static} 180 1935 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 1950 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 100 1980 0 0 {name=l194 lab=cal_swap}
C {devices/lab_pin.sym} 140 2010 0 1 {name=l195 lab=gcrs}
C {devices/lab_pin.sym} 140 1980 0 1 {name=l196 lab=vdd}
C {devices/nmos4.sym} 540 1980 0 0 {name=Mgcn1 model=nmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static} 600 1935 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1950 0 1 {name=l197 lab=gcrs}
C {devices/lab_pin.sym} 520 1980 0 0 {name=l198 lab=cal_en}
C {devices/lab_pin.sym} 560 2010 0 1 {name=l199 lab=gc1}
C {devices/lab_pin.sym} 560 1980 0 1 {name=l200 lab=vss}
C {devices/nmos4.sym} 960 1980 0 0 {name=Mgcn2 model=nmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, static} 1020 1935 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1950 0 1 {name=l201 lab=gc1}
C {devices/lab_pin.sym} 940 1980 0 0 {name=l202 lab=cal_swap}
C {devices/lab_pin.sym} 980 2010 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 980 1980 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 1380 1980 0 0 {name=Cw_rs value="'cwire*cspread'" m=1}
T {wire load} 1440 1935 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1950 0 0 {name=l205 lab=rs}
C {devices/lab_pin.sym} 1380 2010 0 0 {name=l206 lab=vss}
C {devices/capa.sym} 120 2140 0 0 {name=Cw_sref value="'cwire*cspread'" m=1}
T {wire load} 180 2095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2110 0 0 {name=l207 lab=sref}
C {devices/lab_pin.sym} 120 2170 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 540 2140 0 0 {name=Cw_lm value="'cwire*cspread'" m=1}
T {wire load} 600 2095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2110 0 0 {name=l209 lab=lm}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 960 2140 0 0 {name=Cw_lm2 value="'cwire*cspread'" m=1}
T {wire load} 1020 2095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 2110 0 0 {name=l211 lab=lm2}
C {devices/lab_pin.sym} 960 2170 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 1380 2140 0 0 {name=Cw_lm3 value="'cwire*cspread'" m=1}
T {wire load} 1440 2095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 2110 0 0 {name=l213 lab=lm3}
C {devices/lab_pin.sym} 1380 2170 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 120 2300 0 0 {name=Cw_vbp value="'cwire*cspread'" m=1}
T {wire load} 180 2255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2270 0 0 {name=l215 lab=vbp}
C {devices/lab_pin.sym} 120 2330 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 540 2300 0 0 {name=Cw_x1 value="'cwire*cspread'" m=1}
T {wire load} 600 2255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2270 0 0 {name=l217 lab=x1}
C {devices/lab_pin.sym} 540 2330 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 960 2300 0 0 {name=Cw_sm value="'cwire*cspread'" m=1}
T {wire load} 1020 2255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 2270 0 0 {name=l219 lab=sm}
C {devices/lab_pin.sym} 960 2330 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 1380 2300 0 0 {name=Cw_vpb value="'cwire*cspread'" m=1}
T {wire load} 1440 2255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 2270 0 0 {name=l221 lab=vpb}
C {devices/lab_pin.sym} 1380 2330 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 120 2460 0 0 {name=Cw_pd value="'cwire*cspread'" m=1}
T {wire load} 180 2415 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2430 0 0 {name=l223 lab=pd}
C {devices/lab_pin.sym} 120 2490 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 540 2620 0 0 {name=Cw_bs1 value="'cwire*cspread'" m=1}
T {wire load} 600 2575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2590 0 0 {name=l233 lab=bs1}
C {devices/lab_pin.sym} 540 2650 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 960 2620 0 0 {name=Cw_ibias value="'cwire*cspread'" m=1}
T {wire load} 1020 2575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 2590 0 0 {name=l235 lab=ibias}
C {devices/lab_pin.sym} 960 2650 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 1380 2620 0 0 {name=Cw_ca1 value="'cwire*cspread'" m=1}
T {wire load} 1440 2575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 2590 0 0 {name=l237 lab=ca1}
C {devices/lab_pin.sym} 1380 2650 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 120 2780 0 0 {name=Cw_ca value="'cwire*cspread'" m=1}
T {wire load} 180 2735 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2750 0 0 {name=l239 lab=ca}
C {devices/lab_pin.sym} 120 2810 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 540 2780 0 0 {name=Cw_cb1 value="'cwire*cspread'" m=1}
T {wire load} 600 2735 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2750 0 0 {name=l241 lab=cb1}
C {devices/lab_pin.sym} 540 2810 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 960 2780 0 0 {name=Cw_cb value="'cwire*cspread'" m=1}
T {wire load} 1020 2735 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 2750 0 0 {name=l243 lab=cb}
C {devices/lab_pin.sym} 960 2810 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 1380 2780 0 0 {name=Cw_icala value="'cwire*cspread'" m=1}
T {wire load} 1440 2735 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 2750 0 0 {name=l245 lab=icala}
C {devices/lab_pin.sym} 1380 2810 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 120 2940 0 0 {name=Cw_icalb value="'cwire*cspread'" m=1}
T {wire load} 180 2895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2910 0 0 {name=l247 lab=icalb}
C {devices/lab_pin.sym} 120 2970 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 540 2940 0 0 {name=Cw_swapb value="'cwire*cspread'" m=1}
T {wire load} 600 2895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2910 0 0 {name=l249 lab=swapb}
C {devices/lab_pin.sym} 540 2970 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 960 2940 0 0 {name=Cw_gstr value="'cwire*cspread'" m=1}
T {wire load} 1020 2895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 2910 0 0 {name=l251 lab=gstr}
C {devices/lab_pin.sym} 960 2970 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 1380 2940 0 0 {name=Cw_gs1 value="'cwire*cspread'" m=1}
T {wire load} 1440 2895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 2910 0 0 {name=l253 lab=gs1}
C {devices/lab_pin.sym} 1380 2970 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 120 3100 0 0 {name=Cw_gcrs value="'cwire*cspread'" m=1}
T {wire load} 180 3055 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 3070 0 0 {name=l255 lab=gcrs}
C {devices/lab_pin.sym} 120 3130 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 540 3100 0 0 {name=Cw_gc1 value="'cwire*cspread'" m=1}
T {wire load} 600 3055 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 3070 0 0 {name=l257 lab=gc1}
C {devices/lab_pin.sym} 540 3130 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 960 3100 0 0 {name=Cw_sbase value="'cwire*cspread'" m=1}
T {wire load} 1020 3055 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 3070 0 0 {name=l259 lab=sbase}
C {devices/lab_pin.sym} 960 3130 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 1380 3100 0 0 {name=Cw_sb0 value="'cwire*cspread'" m=1}
T {wire load} 1440 3055 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 3070 0 0 {name=l261 lab=sb0}
C {devices/lab_pin.sym} 1380 3130 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 120 3260 0 0 {name=Cw_sb1 value="'cwire*cspread'" m=1}
T {wire load} 180 3215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 3230 0 0 {name=l263 lab=sb1}
C {devices/lab_pin.sym} 120 3290 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 540 3260 0 0 {name=Cw_sb2 value="'cwire*cspread'" m=1}
T {wire load} 600 3215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 3230 0 0 {name=l265 lab=sb2}
C {devices/lab_pin.sym} 540 3290 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 960 3260 0 0 {name=Cw_sb3 value="'cwire*cspread'" m=1}
T {wire load} 1020 3215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 3230 0 0 {name=l267 lab=sb3}
C {devices/lab_pin.sym} 960 3290 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 1380 3260 0 0 {name=Cw_lbase value="'cwire*cspread'" m=1}
T {wire load} 1440 3215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 3230 0 0 {name=l269 lab=lbase}
C {devices/lab_pin.sym} 1380 3290 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 120 3420 0 0 {name=Cw_lb0 value="'cwire*cspread'" m=1}
T {wire load} 180 3375 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 3390 0 0 {name=l271 lab=lb0}
C {devices/lab_pin.sym} 120 3450 0 0 {name=l272 lab=vss}
C {devices/capa.sym} 540 3420 0 0 {name=Cw_lb1 value="'cwire*cspread'" m=1}
T {wire load} 600 3375 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 3390 0 0 {name=l273 lab=lb1}
C {devices/lab_pin.sym} 540 3450 0 0 {name=l274 lab=vss}
C {devices/capa.sym} 960 3420 0 0 {name=Cw_lb2 value="'cwire*cspread'" m=1}
T {wire load} 1020 3375 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 3390 0 0 {name=l275 lab=lb2}
C {devices/lab_pin.sym} 960 3450 0 0 {name=l276 lab=vss}
C {devices/capa.sym} 1380 3420 0 0 {name=Cw_lb3 value="'cwire*cspread'" m=1}
T {wire load} 1440 3375 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 3390 0 0 {name=l277 lab=lb3}
C {devices/lab_pin.sym} 1380 3450 0 0 {name=l278 lab=vss}
C {devices/capa.sym} 120 3580 0 0 {name=Cvbp value="'16p*cspread'" m=1}
T {holds vbp against the top-node level steps} 180 3535 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 3550 0 0 {name=l279 lab=vddb}
C {devices/lab_pin.sym} 120 3610 0 0 {name=l280 lab=vbp}
