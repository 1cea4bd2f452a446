v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=t0}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=t1}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=t2}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=t3}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=t4}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=t5}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=txp}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=txn}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=ctap}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=vss}
T {every leg is 0.93/200 of its zq_replica leg and every switch 200/0.93 times as wide, so that with the coils' 3.5 ohm halves the pads read 100 ohm} -200 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 120 60 0 0 {name=Rpfix value="'78.96*rspread'" m=1}
T {fixed part, code 0 end} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 lab=txp}
C {devices/lab_pin.sym} 120 90 0 0 {name=l2 lab=ctap}
C {devices/res.sym} 540 60 0 0 {name=Rp0 value="'3654.9*rspread'" m=1}
T {bit 0 leg} 600 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 30 0 0 {name=l3 lab=txp}
C {devices/lab_pin.sym} 540 90 0 0 {name=l4 lab=p0}
C {devices/nmos4.sym} 960 60 0 0 {name=Mp0 model=nmos_lvt w=1 l=20n extra="nfin=215" m=1}
T {215 fins, 215 x the replica switch} 1020 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 30 0 1 {name=l5 lab=p0}
C {devices/lab_pin.sym} 940 60 0 0 {name=l6 lab=t0}
C {devices/lab_pin.sym} 980 90 0 1 {name=l7 lab=ctap}
C {devices/lab_pin.sym} 980 60 0 1 {name=l8 lab=vss}
C {devices/res.sym} 1380 60 0 0 {name=Rp1 value="'1794.9*rspread'" m=1}
T {bit 1 leg} 1440 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l9 lab=txp}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l10 lab=p1}
C {devices/nmos4.sym} 1800 60 0 0 {name=Mp1 model=nmos_lvt w=1 l=20n extra="nfin=215" m=1}
T {215 fins, 215 x the replica switch} 1860 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l11 lab=p1}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l12 lab=t1}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l13 lab=ctap}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l14 lab=vss}
C {devices/res.sym} 120 220 0 0 {name=Rp2 value="'864.9*rspread'" m=1}
T {bit 2 leg} 180 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 190 0 0 {name=l15 lab=txp}
C {devices/lab_pin.sym} 120 250 0 0 {name=l16 lab=p2}
C {devices/nmos4.sym} 540 220 0 0 {name=Mp2 model=nmos_lvt w=1 l=20n extra="nfin=215" m=1}
T {215 fins, 215 x the replica switch} 600 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 190 0 1 {name=l17 lab=p2}
C {devices/lab_pin.sym} 520 220 0 0 {name=l18 lab=t2}
C {devices/lab_pin.sym} 560 250 0 1 {name=l19 lab=ctap}
C {devices/lab_pin.sym} 560 220 0 1 {name=l20 lab=vss}
C {devices/res.sym} 960 220 0 0 {name=Rp3 value="'399.9*rspread'" m=1}
T {bit 3 leg} 1020 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 190 0 0 {name=l21 lab=txp}
C {devices/lab_pin.sym} 960 250 0 0 {name=l22 lab=p3}
C {devices/nmos4.sym} 1380 220 0 0 {name=Mp3 model=nmos_lvt w=1 l=20n extra="nfin=215" m=1}
T {215 fins, 215 x the replica switch} 1440 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l23 lab=p3}
C {devices/lab_pin.sym} 1360 220 0 0 {name=l24 lab=t3}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l25 lab=ctap}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l26 lab=vss}
C {devices/res.sym} 1800 220 0 0 {name=Rp4 value="'199.95*rspread'" m=1}
T {bit 4 leg} 1860 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l27 lab=txp}
C {devices/lab_pin.sym} 1800 250 0 0 {name=l28 lab=p4}
C {devices/nmos4.sym} 120 380 0 0 {name=Mp4 model=nmos_lvt w=1 l=20n extra="nfin=430" m=1}
T {430 fins, 215 x the replica switch} 180 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 350 0 1 {name=l29 lab=p4}
C {devices/lab_pin.sym} 100 380 0 0 {name=l30 lab=t4}
C {devices/lab_pin.sym} 140 410 0 1 {name=l31 lab=ctap}
C {devices/lab_pin.sym} 140 380 0 1 {name=l32 lab=vss}
C {devices/res.sym} 540 380 0 0 {name=Rp5 value="'99.98*rspread'" m=1}
T {bit 5 leg} 600 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 350 0 0 {name=l33 lab=txp}
C {devices/lab_pin.sym} 540 410 0 0 {name=l34 lab=p5}
C {devices/nmos4.sym} 960 380 0 0 {name=Mp5 model=nmos_lvt w=1 l=20n extra="nfin=860" m=1}
T {860 fins, 215 x the replica switch} 1020 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 350 0 1 {name=l35 lab=p5}
C {devices/lab_pin.sym} 940 380 0 0 {name=l36 lab=t5}
C {devices/lab_pin.sym} 980 410 0 1 {name=l37 lab=ctap}
C {devices/lab_pin.sym} 980 380 0 1 {name=l38 lab=vss}
C {devices/res.sym} 1380 380 0 0 {name=Rnfix value="'78.96*rspread'" m=1}
T {fixed part, code 0 end} 1440 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l39 lab=txn}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l40 lab=ctap}
C {devices/res.sym} 1800 380 0 0 {name=Rn0 value="'3654.9*rspread'" m=1}
T {bit 0 leg} 1860 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l41 lab=txn}
C {devices/lab_pin.sym} 1800 410 0 0 {name=l42 lab=n0}
C {devices/nmos4.sym} 120 540 0 0 {name=Mn0 model=nmos_lvt w=1 l=20n extra="nfin=215" m=1}
T {215 fins, 215 x the replica switch} 180 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 510 0 1 {name=l43 lab=n0}
C {devices/lab_pin.sym} 100 540 0 0 {name=l44 lab=t0}
C {devices/lab_pin.sym} 140 570 0 1 {name=l45 lab=ctap}
C {devices/lab_pin.sym} 140 540 0 1 {name=l46 lab=vss}
C {devices/res.sym} 540 540 0 0 {name=Rn1 value="'1794.9*rspread'" m=1}
T {bit 1 leg} 600 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 510 0 0 {name=l47 lab=txn}
C {devices/lab_pin.sym} 540 570 0 0 {name=l48 lab=n1}
C {devices/nmos4.sym} 960 540 0 0 {name=Mn1 model=nmos_lvt w=1 l=20n extra="nfin=215" m=1}
T {215 fins, 215 x the replica switch} 1020 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 510 0 1 {name=l49 lab=n1}
C {devices/lab_pin.sym} 940 540 0 0 {name=l50 lab=t1}
C {devices/lab_pin.sym} 980 570 0 1 {name=l51 lab=ctap}
C {devices/lab_pin.sym} 980 540 0 1 {name=l52 lab=vss}
C {devices/res.sym} 1380 540 0 0 {name=Rn2 value="'864.9*rspread'" m=1}
T {bit 2 leg} 1440 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l53 lab=txn}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l54 lab=n2}
C {devices/nmos4.sym} 1800 540 0 0 {name=Mn2 model=nmos_lvt w=1 l=20n extra="nfin=215" m=1}
T {215 fins, 215 x the replica switch} 1860 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l55 lab=n2}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l56 lab=t2}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l57 lab=ctap}
C {devices/lab_pin.sym} 1820 540 0 1 {name=l58 lab=vss}
C {devices/res.sym} 120 700 0 0 {name=Rn3 value="'399.9*rspread'" m=1}
T {bit 3 leg} 180 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 670 0 0 {name=l59 lab=txn}
C {devices/lab_pin.sym} 120 730 0 0 {name=l60 lab=n3}
C {devices/nmos4.sym} 540 700 0 0 {name=Mn3 model=nmos_lvt w=1 l=20n extra="nfin=215" m=1}
T {215 fins, 215 x the replica switch} 600 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 670 0 1 {name=l61 lab=n3}
C {devices/lab_pin.sym} 520 700 0 0 {name=l62 lab=t3}
C {devices/lab_pin.sym} 560 730 0 1 {name=l63 lab=ctap}
C {devices/lab_pin.sym} 560 700 0 1 {name=l64 lab=vss}
C {devices/res.sym} 960 700 0 0 {name=Rn4 value="'199.95*rspread'" m=1}
T {bit 4 leg} 1020 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 670 0 0 {name=l65 lab=txn}
C {devices/lab_pin.sym} 960 730 0 0 {name=l66 lab=n4}
C {devices/nmos4.sym} 1380 700 0 0 {name=Mn4 model=nmos_lvt w=1 l=20n extra="nfin=430" m=1}
T {430 fins, 215 x the replica switch} 1440 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l67 lab=n4}
C {devices/lab_pin.sym} 1360 700 0 0 {name=l68 lab=t4}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l69 lab=ctap}
C {devices/lab_pin.sym} 1400 700 0 1 {name=l70 lab=vss}
C {devices/res.sym} 1800 700 0 0 {name=Rn5 value="'99.98*rspread'" m=1}
T {bit 5 leg} 1860 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l71 lab=txn}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l72 lab=n5}
C {devices/nmos4.sym} 120 860 0 0 {name=Mn5 model=nmos_lvt w=1 l=20n extra="nfin=860" m=1}
T {860 fins, 215 x the replica switch} 180 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 830 0 1 {name=l73 lab=n5}
C {devices/lab_pin.sym} 100 860 0 0 {name=l74 lab=t5}
C {devices/lab_pin.sym} 140 890 0 1 {name=l75 lab=ctap}
C {devices/lab_pin.sym} 140 860 0 1 {name=l76 lab=vss}
C {devices/capa.sym} 540 860 0 0 {name=Cctap value="'20p*cspread'" m=1}
T {terminates the common-mode wave} 600 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 830 0 0 {name=l77 lab=ctap}
C {devices/lab_pin.sym} 540 890 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 960 860 0 0 {name=Cw_p0 value="'cwire*cspread'" m=1}
T {wire load} 1020 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 830 0 0 {name=l79 lab=p0}
C {devices/lab_pin.sym} 960 890 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 1380 860 0 0 {name=Cw_p1 value="'cwire*cspread'" m=1}
T {wire load} 1440 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 830 0 0 {name=l81 lab=p1}
C {devices/lab_pin.sym} 1380 890 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1800 860 0 0 {name=Cw_p2 value="'cwire*cspread'" m=1}
T {wire load} 1860 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l83 lab=p2}
C {devices/lab_pin.sym} 1800 890 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 120 1020 0 0 {name=Cw_p3 value="'cwire*cspread'" m=1}
T {wire load} 180 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 990 0 0 {name=l85 lab=p3}
C {devices/lab_pin.sym} 120 1050 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 540 1020 0 0 {name=Cw_p4 value="'cwire*cspread'" m=1}
T {wire load} 600 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 990 0 0 {name=l87 lab=p4}
C {devices/lab_pin.sym} 540 1050 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 960 1020 0 0 {name=Cw_p5 value="'cwire*cspread'" m=1}
T {wire load} 1020 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 990 0 0 {name=l89 lab=p5}
C {devices/lab_pin.sym} 960 1050 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 1380 1020 0 0 {name=Cw_n0 value="'cwire*cspread'" m=1}
T {wire load} 1440 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 990 0 0 {name=l91 lab=n0}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 1800 1020 0 0 {name=Cw_n1 value="'cwire*cspread'" m=1}
T {wire load} 1860 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 990 0 0 {name=l93 lab=n1}
C {devices/lab_pin.sym} 1800 1050 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 120 1180 0 0 {name=Cw_n2 value="'cwire*cspread'" m=1}
T {wire load} 180 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 1150 0 0 {name=l95 lab=n2}
C {devices/lab_pin.sym} 120 1210 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 540 1180 0 0 {name=Cw_n3 value="'cwire*cspread'" m=1}
T {wire load} 600 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1150 0 0 {name=l97 lab=n3}
C {devices/lab_pin.sym} 540 1210 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 960 1180 0 0 {name=Cw_n4 value="'cwire*cspread'" m=1}
T {wire load} 1020 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1150 0 0 {name=l99 lab=n4}
C {devices/lab_pin.sym} 960 1210 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 1380 1180 0 0 {name=Cw_n5 value="'cwire*cspread'" m=1}
T {wire load} 1440 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1150 0 0 {name=l101 lab=n5}
C {devices/lab_pin.sym} 1380 1210 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 1800 1180 0 0 {name=Cw_txp value="'cwire*cspread'" m=1}
T {wire load} 1860 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1150 0 0 {name=l103 lab=txp}
C {devices/lab_pin.sym} 1800 1210 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 120 1340 0 0 {name=Cw_txn value="'cwire*cspread'" m=1}
T {wire load} 180 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 1310 0 0 {name=l105 lab=txn}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 540 1340 0 0 {name=Cw_ctap value="'cwire*cspread'" m=1}
T {wire load} 600 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l107 lab=ctap}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l108 lab=vss}
