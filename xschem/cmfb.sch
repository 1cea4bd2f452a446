v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ctap}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=vcmref}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {devices/nmos4.sym} 120 60 0 0 {name=Mbias model=nmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, takes ibias} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 100 60 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 140 90 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 140 60 0 1 {name=l4 lab=vss}
C {devices/nmos4.sym} 540 60 0 0 {name=Mtail model=nmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, tail equal to ibias} 600 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 520 60 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 560 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 560 60 0 1 {name=l8 lab=vss}
C {devices/nmos4.sym} 960 60 0 0 {name=Min1 model=nmos_lvt w=1 l=20n extra="nfin=192" m=1}
T {192 fins, input offset} 1020 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 30 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 940 60 0 0 {name=l10 lab=vcmref}
C {devices/lab_pin.sym} 980 90 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 980 60 0 1 {name=l12 lab=vss}
C {devices/nmos4.sym} 1380 60 0 0 {name=Min2 model=nmos_lvt w=1 l=20n extra="nfin=192" m=1}
T {192 fins, input offset} 1440 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l14 lab=ctap}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l16 lab=vss}
C {devices/pmos4.sym} 120 220 0 0 {name=Mld1 model=pmos_lvt w=1 l=20n extra="nfin=256" m=1}
T {256 fins, 1.6 mV sigma, lifts n1 for Min1} 180 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 190 0 1 {name=l17 lab=r1}
C {devices/lab_pin.sym} 100 220 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 140 250 0 1 {name=l19 lab=n1}
C {devices/lab_pin.sym} 140 220 0 1 {name=l20 lab=vdd}
C {devices/res.sym} 540 220 0 0 {name=Rld1 value="'200k*rspread'" m=1}
T {degeneration, 0.1 V} 600 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 190 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 540 250 0 0 {name=l22 lab=r1}
C {devices/pmos4.sym} 960 220 0 0 {name=Mld2 model=pmos_lvt w=1 l=20n extra="nfin=256" m=1}
T {256 fins, 1.6 mV sigma, lifts n1 for Min1} 1020 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 190 0 1 {name=l23 lab=r2}
C {devices/lab_pin.sym} 940 220 0 0 {name=l24 lab=n2}
C {devices/lab_pin.sym} 980 250 0 1 {name=l25 lab=n2}
C {devices/lab_pin.sym} 980 220 0 1 {name=l26 lab=vdd}
C {devices/res.sym} 1380 220 0 0 {name=Rld2 value="'200k*rspread'" m=1}
T {degeneration, 0.1 V} 1440 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 190 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l28 lab=r2}
C {devices/pmos4.sym} 120 380 0 0 {name=Mmr model=pmos_lvt w=1 l=20n extra="nfin=64" m=1}
T {64 fins, B = 1/4, 3.1 mV sigma} 180 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 350 0 1 {name=l29 lab=r3}
C {devices/lab_pin.sym} 100 380 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 140 410 0 1 {name=l31 lab=n3}
C {devices/lab_pin.sym} 140 380 0 1 {name=l32 lab=vdd}
C {devices/res.sym} 540 380 0 0 {name=Rmr value="'800k*rspread'" m=1}
T {4 x, B = 1/4} 600 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 350 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 540 410 0 0 {name=l34 lab=r3}
C {devices/pmos4.sym} 960 380 0 0 {name=Moutp model=pmos_lvt w=1 l=20n extra="nfin=64" m=1}
T {64 fins, B = 1/4, 3.1 mV sigma} 1020 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 350 0 1 {name=l35 lab=r4}
C {devices/lab_pin.sym} 940 380 0 0 {name=l36 lab=n2}
C {devices/lab_pin.sym} 980 410 0 1 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 980 380 0 1 {name=l38 lab=vdd}
C {devices/res.sym} 1380 380 0 0 {name=Routp value="'800k*rspread'" m=1}
T {4 x, B = 1/4} 1440 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l40 lab=r4}
C {devices/nmos4.sym} 120 540 0 0 {name=Mdn model=nmos_lvt w=1 l=20n extra="nfin=64" m=1}
T {64 fins, matches Moutn, 3.1 mV sigma} 180 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 510 0 1 {name=l41 lab=n3}
C {devices/lab_pin.sym} 100 540 0 0 {name=l42 lab=n3}
C {devices/lab_pin.sym} 140 570 0 1 {name=l43 lab=r5}
C {devices/lab_pin.sym} 140 540 0 1 {name=l44 lab=vss}
C {devices/res.sym} 540 540 0 0 {name=Rdn value="'800k*rspread'" m=1}
T {degeneration, 0.1 V} 600 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 510 0 0 {name=l45 lab=r5}
C {devices/lab_pin.sym} 540 570 0 0 {name=l46 lab=vss}
C {devices/nmos4.sym} 960 540 0 0 {name=Moutn model=nmos_lvt w=1 l=20n extra="nfin=64" m=1}
T {64 fins, matches Mdn, 3.1 mV sigma} 1020 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 510 0 1 {name=l47 lab=y}
C {devices/lab_pin.sym} 940 540 0 0 {name=l48 lab=n3}
C {devices/lab_pin.sym} 980 570 0 1 {name=l49 lab=r6}
C {devices/lab_pin.sym} 980 540 0 1 {name=l50 lab=vss}
C {devices/res.sym} 1380 540 0 0 {name=Routn value="'800k*rspread'" m=1}
T {degeneration, 0.1 V} 1440 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l51 lab=r6}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 120 700 0 0 {name=Cc value="'40p*cspread'" m=1}
T {dominant pole, crossover under 1 MHz at ff} 180 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 670 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 120 730 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 540 700 0 0 {name=Cw_tail value="'cwire*cspread'" m=1}
T {wire load} 600 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 670 0 0 {name=l55 lab=tail}
C {devices/lab_pin.sym} 540 730 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 960 700 0 0 {name=Cw_n1 value="'cwire*cspread'" m=1}
T {wire load} 1020 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 670 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 960 730 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 1380 700 0 0 {name=Cw_n2 value="'cwire*cspread'" m=1}
T {wire load} 1440 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 670 0 0 {name=l59 lab=n2}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 120 860 0 0 {name=Cw_r1 value="'cwire*cspread'" m=1}
T {wire load} 180 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 830 0 0 {name=l61 lab=r1}
C {devices/lab_pin.sym} 120 890 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 540 860 0 0 {name=Cw_r2 value="'cwire*cspread'" m=1}
T {wire load} 600 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 830 0 0 {name=l63 lab=r2}
C {devices/lab_pin.sym} 540 890 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 960 860 0 0 {name=Cw_r3 value="'cwire*cspread'" m=1}
T {wire load} 1020 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 830 0 0 {name=l65 lab=r3}
C {devices/lab_pin.sym} 960 890 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 1380 860 0 0 {name=Cw_n3 value="'cwire*cspread'" m=1}
T {wire load} 1440 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 830 0 0 {name=l67 lab=n3}
C {devices/lab_pin.sym} 1380 890 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 120 1020 0 0 {name=Cw_r4 value="'cwire*cspread'" m=1}
T {wire load} 180 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 990 0 0 {name=l69 lab=r4}
C {devices/lab_pin.sym} 120 1050 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 540 1020 0 0 {name=Cw_r5 value="'cwire*cspread'" m=1}
T {wire load} 600 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 990 0 0 {name=l71 lab=r5}
C {devices/lab_pin.sym} 540 1050 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 960 1020 0 0 {name=Cw_r6 value="'cwire*cspread'" m=1}
T {wire load} 1020 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 990 0 0 {name=l73 lab=r6}
C {devices/lab_pin.sym} 960 1050 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 1380 1020 0 0 {name=Cw_vbn value="'cwire*cspread'" m=1}
T {wire load} 1440 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 990 0 0 {name=l75 lab=vbn}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l76 lab=vss}
C {devices/pmos4.sym} 1800 60 0 0 {name=Mmrc model=pmos_lvt w=1 l=20n extra="nfin=64" m=1}
T {64 fins, copy of Mmr for the cascode bias} 1860 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l77 lab=r7}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l78 lab=n1}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l79 lab=vcas}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l80 lab=vdd}
C {devices/res.sym} 1800 220 0 0 {name=Rmrc value="'800k*rspread'" m=1}
T {as Rmr} 1860 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1800 250 0 0 {name=l82 lab=r7}
C {devices/nmos4.sym} 1800 380 0 0 {name=Mcb model=nmos_lvt w=1 l=20n extra="nfin=16" m=1}
T {16 fins, as Mcas, puts vcas one Vgs of Mcas above nc} 1860 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l83 lab=vcas}
C {devices/lab_pin.sym} 1780 380 0 0 {name=l84 lab=vcas}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l85 lab=nc}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l86 lab=vss}
C {devices/nmos4.sym} 1800 540 0 0 {name=Mdc model=nmos_lvt w=1 l=20n extra="nfin=64" m=1}
T {64 fins, copy of Mdn, so nc sits at n3} 1860 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l87 lab=nc}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l88 lab=nc}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l89 lab=r8}
C {devices/lab_pin.sym} 1820 540 0 1 {name=l90 lab=vss}
C {devices/res.sym} 2220 540 0 0 {name=Rdc value="'800k*rspread'" m=1}
T {as Rdn} 2280 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 510 0 0 {name=l91 lab=r8}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l92 lab=vss}
C {devices/nmos4.sym} 2220 380 0 0 {name=Mcas model=nmos_lvt w=1 l=20n extra="nfin=16" m=1}
T {16 fins, holds Moutn's drain at Mdn's} 2280 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2240 350 0 1 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 2200 380 0 0 {name=l94 lab=vcas}
C {devices/lab_pin.sym} 2240 410 0 1 {name=l95 lab=y}
C {devices/lab_pin.sym} 2240 380 0 1 {name=l96 lab=vss}
C {devices/capa.sym} 1800 700 0 0 {name=Cw_r7 value="'cwire*cspread'" m=1}
T {wire load} 1860 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l97 lab=r7}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 1800 860 0 0 {name=Cw_vcas value="'cwire*cspread'" m=1}
T {wire load} 1860 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l99 lab=vcas}
C {devices/lab_pin.sym} 1800 890 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 1800 1020 0 0 {name=Cw_nc value="'cwire*cspread'" m=1}
T {wire load} 1860 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 990 0 0 {name=l101 lab=nc}
C {devices/lab_pin.sym} 1800 1050 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 2220 700 0 0 {name=Cw_r8 value="'cwire*cspread'" m=1}
T {wire load} 2280 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l103 lab=r8}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 2220 860 0 0 {name=Cw_y value="'cwire*cspread'" m=1}
T {wire load} 2280 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l105 lab=y}
C {devices/lab_pin.sym} 2220 890 0 0 {name=l106 lab=vss}
