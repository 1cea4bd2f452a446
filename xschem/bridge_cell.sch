v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=gp}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=gpb}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=gn}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=gnb}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=txp}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=txn}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=vddb}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=vss}
C {devices/pmos4.sym} 120 60 0 0 {name=Msrcpa model=pmos_lvt w=1 l=20n extra="nfin=192" m=1}
T {192 fins, stacked for output resistance} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 30 0 1 {name=l1 lab=vddb}
C {devices/lab_pin.sym} 100 60 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 140 90 0 1 {name=l3 lab=ps}
C {devices/lab_pin.sym} 140 60 0 1 {name=l4 lab=vddb}
C {devices/pmos4.sym} 540 60 0 0 {name=Msrcpb model=pmos_lvt w=1 l=20n extra="nfin=192" m=1}
T {192 fins, drain side, wide for a low Vdsat at ss} 600 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=ps}
C {devices/lab_pin.sym} 520 60 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 560 90 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} 560 60 0 1 {name=l8 lab=well}
C {devices/pmos4.sym} 960 60 0 0 {name=Mswp model=pmos_lvt w=1 l=20n extra="nfin=64" m=1}
T {64 fins, about 30 mV at 125 uA, ss} 1020 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 30 0 1 {name=l9 lab=top}
C {devices/lab_pin.sym} 940 60 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 980 90 0 1 {name=l11 lab=txp}
C {devices/lab_pin.sym} 980 60 0 1 {name=l12 lab=well}
C {devices/pmos4.sym} 1380 60 0 0 {name=Mswpb model=pmos_lvt w=1 l=20n extra="nfin=64" m=1}
T {64 fins, about 30 mV at 125 uA, ss} 1440 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l13 lab=top}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l14 lab=gpb}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l15 lab=txn}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l16 lab=well}
C {devices/nmos4.sym} 120 220 0 0 {name=Mswn model=nmos_lvt w=1 l=20n extra="nfin=48" m=1}
T {48 fins, about 30 mV at 125 uA, ss} 180 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 190 0 1 {name=l17 lab=txp}
C {devices/lab_pin.sym} 100 220 0 0 {name=l18 lab=gn}
C {devices/lab_pin.sym} 140 250 0 1 {name=l19 lab=bot}
C {devices/lab_pin.sym} 140 220 0 1 {name=l20 lab=vss}
C {devices/nmos4.sym} 540 220 0 0 {name=Mswnb model=nmos_lvt w=1 l=20n extra="nfin=48" m=1}
T {48 fins, about 30 mV at 125 uA, ss} 600 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 190 0 1 {name=l21 lab=txn}
C {devices/lab_pin.sym} 520 220 0 0 {name=l22 lab=gnb}
C {devices/lab_pin.sym} 560 250 0 1 {name=l23 lab=bot}
C {devices/lab_pin.sym} 560 220 0 1 {name=l24 lab=vss}
C {devices/nmos4.sym} 960 220 0 0 {name=Msrcnb model=nmos_lvt w=1 l=20n extra="nfin=96" m=1}
T {96 fins, drain side, saturated} 1020 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 190 0 1 {name=l25 lab=bot}
C {devices/lab_pin.sym} 940 220 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 980 250 0 1 {name=l27 lab=ns}
C {devices/lab_pin.sym} 980 220 0 1 {name=l28 lab=vss}
C {devices/nmos4.sym} 1380 220 0 0 {name=Msrcnm model=nmos_lvt w=1 l=20n extra="nfin=96" m=1}
T {96 fins, stacked for output resistance} 1440 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l29 lab=ns}
C {devices/lab_pin.sym} 1360 220 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l31 lab=nm}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l32 lab=vss}
C {devices/nmos4.sym} 120 380 0 0 {name=Msrcna model=nmos_lvt w=1 l=20n extra="nfin=96" m=1}
T {96 fins, stacked for output resistance} 180 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 350 0 1 {name=l33 lab=nm}
C {devices/lab_pin.sym} 100 380 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 140 410 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 140 380 0 1 {name=l36 lab=vss}
C {devices/capa.sym} 540 380 0 0 {name=Cw_ps value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 600 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 350 0 0 {name=l37 lab=ps}
C {devices/lab_pin.sym} 540 410 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 960 380 0 0 {name=Cw_top value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1020 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 350 0 0 {name=l39 lab=top}
C {devices/lab_pin.sym} 960 410 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 1380 380 0 0 {name=Cw_bot value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1440 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l41 lab=bot}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 120 540 0 0 {name=Cw_ns value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 180 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 510 0 0 {name=l43 lab=ns}
C {devices/lab_pin.sym} 120 570 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 540 540 0 0 {name=Cw_nm value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 600 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 510 0 0 {name=l45 lab=nm}
C {devices/lab_pin.sym} 540 570 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 960 540 0 0 {name=Cw_txp value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1020 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 510 0 0 {name=l47 lab=txp}
C {devices/lab_pin.sym} 960 570 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 1380 540 0 0 {name=Cw_txn value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 1440 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l49 lab=txn}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 960 700 0 0 {name=Cn value="'2.5f*cspread'" m=1}
T {2.5 fF against 2.30 to 2.42 fF of charge on vbp per volt of top (Msrcpb's gate-drain plus ps), so that ff, with cspread at 0.9, is 7% short and not 14%; bot steps against top, so the two charges cancel. No Cbal: from vddb it acts as Cn does} 1020 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 670 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 960 730 0 0 {name=l58 lab=bot}
C {devices/res.sym} 120 700 0 0 {name=Rwell value="'320k*rspread'" m=1}
T {320 kohm (10 kohm for the 32 cells), 0.1 us with Cwell: 80 times below PRBS7's 126 MHz lines, and a firm DC path (3.2 Mohm stopped the ff operating point)} 180 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 670 0 0 {name=l51 lab=vddb}
C {devices/lab_pin.sym} 120 730 0 0 {name=l52 lab=well}
C {devices/capa.sym} 540 700 0 0 {name=Cwell value="'0.3p*cspread'" m=1}
T {quiet well: the largest top step (8.3 fF x 140 mV) moves it by 4 mV, an eighth of the 33 mV by which ps sits below it at tt} 600 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 670 0 0 {name=l53 lab=well}
C {devices/lab_pin.sym} 540 730 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 120 860 0 0 {name=Cnwell value="'1.7f*cspread'" m=1}
T {well to p-substrate, 1.7 um2 at 1.0 fF/um2, the top of the 0.25 to 1.0 bracket (bridge_current.md)} 180 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 830 0 0 {name=l55 lab=well}
C {devices/lab_pin.sym} 120 890 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 540 860 0 0 {name=Cw_well value="'cwire*cspread*wire_scale'" m=1}
T {wire load} 600 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 830 0 0 {name=l59 lab=well}
C {devices/lab_pin.sym} 540 890 0 0 {name=l60 lab=vss}
