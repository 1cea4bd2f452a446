v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=rep}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=rext}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=cal_en}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=cal_swap}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=cal_strobe}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=cmp_out}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {devices/pmos4.sym} 120 60 0 0 {name=Mswp model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, cal_swap inverse for the exchange gates} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 60 0 0 {name=l2 lab=cal_swap}
C {devices/lab_pin.sym} 140 90 0 1 {name=l3 lab=swapb}
C {devices/lab_pin.sym} 140 60 0 1 {name=l4 lab=vdd}
C {devices/nmos4.sym} 540 60 0 0 {name=Mswn model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, cal_swap inverse for the exchange gates} 600 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=swapb}
C {devices/lab_pin.sym} 520 60 0 0 {name=l6 lab=cal_swap}
C {devices/lab_pin.sym} 560 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 560 60 0 1 {name=l8 lab=vss}
C {devices/nmos4.sym} 960 60 0 0 {name=Mx1n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, drives only a gate and its 100 fF} 1020 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 30 0 1 {name=l9 lab=inp}
C {devices/lab_pin.sym} 940 60 0 0 {name=l10 lab=swapb}
C {devices/lab_pin.sym} 980 90 0 1 {name=l11 lab=rep}
C {devices/lab_pin.sym} 980 60 0 1 {name=l12 lab=vss}
C {devices/pmos4.sym} 1380 60 0 0 {name=Mx1p model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, the pair passes 0 to vdd} 1440 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l13 lab=rep}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l14 lab=cal_swap}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l15 lab=inp}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l16 lab=vdd}
C {devices/nmos4.sym} 120 220 0 0 {name=Mx2n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, drives only a gate and its 100 fF} 180 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 190 0 1 {name=l17 lab=inn}
C {devices/lab_pin.sym} 100 220 0 0 {name=l18 lab=swapb}
C {devices/lab_pin.sym} 140 250 0 1 {name=l19 lab=rext}
C {devices/lab_pin.sym} 140 220 0 1 {name=l20 lab=vss}
C {devices/pmos4.sym} 540 220 0 0 {name=Mx2p model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, the pair passes 0 to vdd} 600 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 190 0 1 {name=l21 lab=rext}
C {devices/lab_pin.sym} 520 220 0 0 {name=l22 lab=cal_swap}
C {devices/lab_pin.sym} 560 250 0 1 {name=l23 lab=inn}
C {devices/lab_pin.sym} 560 220 0 1 {name=l24 lab=vdd}
C {devices/nmos4.sym} 960 220 0 0 {name=Mx3n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, drives only a gate and its 100 fF} 1020 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 190 0 1 {name=l25 lab=inp}
C {devices/lab_pin.sym} 940 220 0 0 {name=l26 lab=cal_swap}
C {devices/lab_pin.sym} 980 250 0 1 {name=l27 lab=rext}
C {devices/lab_pin.sym} 980 220 0 1 {name=l28 lab=vss}
C {devices/pmos4.sym} 1380 220 0 0 {name=Mx3p model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, the pair passes 0 to vdd} 1440 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l29 lab=rext}
C {devices/lab_pin.sym} 1360 220 0 0 {name=l30 lab=swapb}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l31 lab=inp}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l32 lab=vdd}
C {devices/nmos4.sym} 120 380 0 0 {name=Mx4n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, drives only a gate and its 100 fF} 180 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 350 0 1 {name=l33 lab=inn}
C {devices/lab_pin.sym} 100 380 0 0 {name=l34 lab=cal_swap}
C {devices/lab_pin.sym} 140 410 0 1 {name=l35 lab=rep}
C {devices/lab_pin.sym} 140 380 0 1 {name=l36 lab=vss}
C {devices/pmos4.sym} 540 380 0 0 {name=Mx4p model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, the pair passes 0 to vdd} 600 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 350 0 1 {name=l37 lab=rep}
C {devices/lab_pin.sym} 520 380 0 0 {name=l38 lab=swapb}
C {devices/lab_pin.sym} 560 410 0 1 {name=l39 lab=inn}
C {devices/lab_pin.sym} 560 380 0 1 {name=l40 lab=vdd}
C {devices/capa.sym} 960 380 0 0 {name=Cinp value="'100f*cspread'" m=1}
T {takes the kickback, so the unequal capacitance of rep and rext makes no offset} 1020 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 350 0 0 {name=l41 lab=inp}
C {devices/lab_pin.sym} 960 410 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 1380 380 0 0 {name=Cinn value="'100f*cspread'" m=1}
T {takes the kickback, so the unequal capacitance of rep and rext makes no offset} 1440 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l43 lab=inn}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l44 lab=vss}
C {devices/pmos4.sym} 120 540 0 0 {name=Mstbp model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, first of the strobe NAND with cal_en} 180 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 510 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 100 540 0 0 {name=l46 lab=cal_strobe}
C {devices/lab_pin.sym} 140 570 0 1 {name=l47 lab=strb}
C {devices/lab_pin.sym} 140 540 0 1 {name=l48 lab=vdd}
C {devices/nmos4.sym} 540 540 0 0 {name=Mstbn model=nmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, in series with the cal_en device} 600 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 510 0 1 {name=l49 lab=strb}
C {devices/lab_pin.sym} 520 540 0 0 {name=l50 lab=cal_strobe}
C {devices/lab_pin.sym} 560 570 0 1 {name=l51 lab=sn}
C {devices/lab_pin.sym} 560 540 0 1 {name=l52 lab=vss}
C {devices/pmos4.sym} 1800 540 0 0 {name=Mstbp2 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, holds strb high while cal_en is low, so the latch stays in reset whatever cal_strobe does} 1860 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l232 lab=cal_en}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l233 lab=strb}
C {devices/lab_pin.sym} 1820 540 0 1 {name=l234 lab=vdd}
C {devices/nmos4.sym} 1800 700 0 0 {name=Mstbn2 model=nmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, the strobe reaches the latch only while cal_en is high} 1860 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l235 lab=sn}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l236 lab=cal_en}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l238 lab=vss}
C {devices/pmos4.sym} 960 540 0 0 {name=Mclkp model=pmos_lvt w=1 l=20n extra="nfin=6" m=1}
T {6 fins, drives the tail and four reset gates} 1020 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 510 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 940 540 0 0 {name=l54 lab=strb}
C {devices/lab_pin.sym} 980 570 0 1 {name=l55 lab=clk}
C {devices/lab_pin.sym} 980 540 0 1 {name=l56 lab=vdd}
C {devices/nmos4.sym} 1380 540 0 0 {name=Mclkn model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
T {6 fins, drives the tail and four reset gates} 1440 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l57 lab=clk}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l58 lab=strb}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1400 540 0 1 {name=l60 lab=vss}
C {devices/nmos4.sym} 120 700 0 0 {name=Mtail model=nmos_lvt w=1 l=20n extra="nfin=16" m=1}
T {16 fins, as wide as one input device} 180 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 670 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 100 700 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 140 730 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 140 700 0 1 {name=l64 lab=vss}
C {devices/nmos4.sym} 540 700 0 0 {name=Minp model=nmos_lvt w=1 l=20n extra="nfin=16" m=1}
T {16 fins, 8.8 mV sigma for the pair by area, inside the trim range at 5 sigma} 600 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 670 0 1 {name=l65 lab=xp}
C {devices/lab_pin.sym} 520 700 0 0 {name=l66 lab=inp}
C {devices/lab_pin.sym} 560 730 0 1 {name=l67 lab=tail}
C {devices/lab_pin.sym} 560 700 0 1 {name=l68 lab=vss}
C {devices/nmos4.sym} 960 700 0 0 {name=Minn model=nmos_lvt w=1 l=20n extra="nfin=16" m=1}
T {16 fins, 8.8 mV sigma for the pair by area, inside the trim range at 5 sigma} 1020 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 670 0 1 {name=l69 lab=xn}
C {devices/lab_pin.sym} 940 700 0 0 {name=l70 lab=inn}
C {devices/lab_pin.sym} 980 730 0 1 {name=l71 lab=tail}
C {devices/lab_pin.sym} 980 700 0 1 {name=l72 lab=vss}
C {devices/nmos4.sym} 1380 700 0 0 {name=Mlnp model=nmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, cross-coupled pair} 1440 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l73 lab=outn}
C {devices/lab_pin.sym} 1360 700 0 0 {name=l74 lab=outp}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l75 lab=xp}
C {devices/lab_pin.sym} 1400 700 0 1 {name=l76 lab=vss}
C {devices/nmos4.sym} 120 860 0 0 {name=Mlnn model=nmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, cross-coupled pair} 180 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 830 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} 100 860 0 0 {name=l78 lab=outn}
C {devices/lab_pin.sym} 140 890 0 1 {name=l79 lab=xn}
C {devices/lab_pin.sym} 140 860 0 1 {name=l80 lab=vss}
C {devices/pmos4.sym} 540 860 0 0 {name=Mlpp model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, cross-coupled pair} 600 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 830 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 520 860 0 0 {name=l82 lab=outp}
C {devices/lab_pin.sym} 560 890 0 1 {name=l83 lab=outn}
C {devices/lab_pin.sym} 560 860 0 1 {name=l84 lab=vdd}
C {devices/pmos4.sym} 960 860 0 0 {name=Mlpn model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, cross-coupled pair} 1020 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 830 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 940 860 0 0 {name=l86 lab=outn}
C {devices/lab_pin.sym} 980 890 0 1 {name=l87 lab=outp}
C {devices/lab_pin.sym} 980 860 0 1 {name=l88 lab=vdd}
C {devices/pmos4.sym} 1380 860 0 0 {name=Mrsto model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, resets the node well within the strobe low time} 1440 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1360 860 0 0 {name=l90 lab=clk}
C {devices/lab_pin.sym} 1400 890 0 1 {name=l91 lab=outn}
C {devices/lab_pin.sym} 1400 860 0 1 {name=l92 lab=vdd}
C {devices/pmos4.sym} 120 1020 0 0 {name=Mrstp model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, resets the node well within the strobe low time} 180 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 990 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 100 1020 0 0 {name=l94 lab=clk}
C {devices/lab_pin.sym} 140 1050 0 1 {name=l95 lab=outp}
C {devices/lab_pin.sym} 140 1020 0 1 {name=l96 lab=vdd}
C {devices/pmos4.sym} 540 1020 0 0 {name=Mrstx model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, resets the node well within the strobe low time} 600 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 990 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 520 1020 0 0 {name=l98 lab=clk}
C {devices/lab_pin.sym} 560 1050 0 1 {name=l99 lab=xp}
C {devices/lab_pin.sym} 560 1020 0 1 {name=l100 lab=vdd}
C {devices/pmos4.sym} 960 1020 0 0 {name=Mrsty model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, resets the node well within the strobe low time} 1020 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 990 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 940 1020 0 0 {name=l102 lab=clk}
C {devices/lab_pin.sym} 980 1050 0 1 {name=l103 lab=xn}
C {devices/lab_pin.sym} 980 1020 0 1 {name=l104 lab=vdd}
C {devices/pmos4.sym} 1380 1020 0 0 {name=Mbsp model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, equal load on outp and outn whatever the hold latch holds} 1440 975 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 990 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1360 1020 0 0 {name=l106 lab=outn}
C {devices/lab_pin.sym} 1400 1050 0 1 {name=l107 lab=s}
C {devices/lab_pin.sym} 1400 1020 0 1 {name=l108 lab=vdd}
C {devices/nmos4.sym} 120 1180 0 0 {name=Mbsn model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, equal load on outp and outn whatever the hold latch holds} 180 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 1150 0 1 {name=l109 lab=s}
C {devices/lab_pin.sym} 100 1180 0 0 {name=l110 lab=outn}
C {devices/lab_pin.sym} 140 1210 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 140 1180 0 1 {name=l112 lab=vss}
C {devices/pmos4.sym} 540 1180 0 0 {name=Mbrp model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, equal load on outp and outn whatever the hold latch holds} 600 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1150 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l114 lab=outp}
C {devices/lab_pin.sym} 560 1210 0 1 {name=l115 lab=r}
C {devices/lab_pin.sym} 560 1180 0 1 {name=l116 lab=vdd}
C {devices/nmos4.sym} 960 1180 0 0 {name=Mbrn model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, equal load on outp and outn whatever the hold latch holds} 1020 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l117 lab=r}
C {devices/lab_pin.sym} 940 1180 0 0 {name=l118 lab=outp}
C {devices/lab_pin.sym} 980 1210 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 980 1180 0 1 {name=l120 lab=vss}
C {devices/pmos4.sym} 1380 1180 0 0 {name=Mqp1 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, holds q high against the start device} 1440 1135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1150 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1360 1180 0 0 {name=l122 lab=r}
C {devices/lab_pin.sym} 1400 1210 0 1 {name=l123 lab=qa}
C {devices/lab_pin.sym} 1400 1180 0 1 {name=l124 lab=vdd}
C {devices/pmos4.sym} 120 1340 0 0 {name=Mqp2 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, holds q high against the start device} 180 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 1310 0 1 {name=l125 lab=qa}
C {devices/lab_pin.sym} 100 1340 0 0 {name=l126 lab=qb}
C {devices/lab_pin.sym} 140 1370 0 1 {name=l127 lab=q}
C {devices/lab_pin.sym} 140 1340 0 1 {name=l128 lab=vdd}
C {devices/nmos4.sym} 540 1340 0 0 {name=Mqn1 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, NOR pull-down} 600 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1310 0 1 {name=l129 lab=q}
C {devices/lab_pin.sym} 520 1340 0 0 {name=l130 lab=r}
C {devices/lab_pin.sym} 560 1370 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 560 1340 0 1 {name=l132 lab=vss}
C {devices/nmos4.sym} 960 1340 0 0 {name=Mqn2 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, NOR pull-down} 1020 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1310 0 1 {name=l133 lab=q}
C {devices/lab_pin.sym} 940 1340 0 0 {name=l134 lab=qb}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 980 1340 0 1 {name=l136 lab=vss}
C {devices/pmos4.sym} 1380 1340 0 0 {name=Mqbp1 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, matches the q side} 1440 1295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1310 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1360 1340 0 0 {name=l138 lab=s}
C {devices/lab_pin.sym} 1400 1370 0 1 {name=l139 lab=qba}
C {devices/lab_pin.sym} 1400 1340 0 1 {name=l140 lab=vdd}
C {devices/pmos4.sym} 120 1500 0 0 {name=Mqbp2 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, matches the q side} 180 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 1470 0 1 {name=l141 lab=qba}
C {devices/lab_pin.sym} 100 1500 0 0 {name=l142 lab=q}
C {devices/lab_pin.sym} 140 1530 0 1 {name=l143 lab=qb}
C {devices/lab_pin.sym} 140 1500 0 1 {name=l144 lab=vdd}
C {devices/nmos4.sym} 540 1500 0 0 {name=Mqbn1 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, NOR pull-down} 600 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1470 0 1 {name=l145 lab=qb}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l146 lab=s}
C {devices/lab_pin.sym} 560 1530 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 560 1500 0 1 {name=l148 lab=vss}
C {devices/nmos4.sym} 960 1500 0 0 {name=Mqbn2 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, NOR pull-down} 1020 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1470 0 1 {name=l149 lab=qb}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l150 lab=q}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 980 1500 0 1 {name=l152 lab=vss}
C {devices/nmos4.sym} 1380 1500 0 0 {name=Mstart model=nmos_lvt w=1 l=20n extra="nfin=1" m=1}
T {1 fin, always on: tips an operating point taken with cal_en high towards q low} 1440 1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1470 0 1 {name=l153 lab=q}
C {devices/lab_pin.sym} 1360 1500 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1400 1530 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1400 1500 0 1 {name=l156 lab=vss}
C {devices/pmos4.sym} 1380 2620 0 0 {name=Mreset model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
T {8 fins, holds qb high and q low while cal_en is low, against 8 sigma on every latch device at ss} 1440 2575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2590 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 1360 2620 0 0 {name=l228 lab=cal_en}
C {devices/lab_pin.sym} 1400 2650 0 1 {name=l229 lab=qb}
C {devices/lab_pin.sym} 1400 2620 0 1 {name=l230 lab=vdd}
C {devices/nmos4.sym} 120 1660 0 0 {name=Mmqn model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, q to the output with cal_swap low} 180 1615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 1630 0 1 {name=l157 lab=m}
C {devices/lab_pin.sym} 100 1660 0 0 {name=l158 lab=swapb}
C {devices/lab_pin.sym} 140 1690 0 1 {name=l159 lab=q}
C {devices/lab_pin.sym} 140 1660 0 1 {name=l160 lab=vss}
C {devices/pmos4.sym} 540 1660 0 0 {name=Mmqp model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, q to the output with cal_swap low} 600 1615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1630 0 1 {name=l161 lab=q}
C {devices/lab_pin.sym} 520 1660 0 0 {name=l162 lab=cal_swap}
C {devices/lab_pin.sym} 560 1690 0 1 {name=l163 lab=m}
C {devices/lab_pin.sym} 560 1660 0 1 {name=l164 lab=vdd}
C {devices/nmos4.sym} 960 1660 0 0 {name=Mmbn model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, qb to the output with cal_swap high} 1020 1615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l165 lab=m}
C {devices/lab_pin.sym} 940 1660 0 0 {name=l166 lab=cal_swap}
C {devices/lab_pin.sym} 980 1690 0 1 {name=l167 lab=qb}
C {devices/lab_pin.sym} 980 1660 0 1 {name=l168 lab=vss}
C {devices/pmos4.sym} 1380 1660 0 0 {name=Mmbp model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, qb to the output with cal_swap high} 1440 1615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l169 lab=qb}
C {devices/lab_pin.sym} 1360 1660 0 0 {name=l170 lab=swapb}
C {devices/lab_pin.sym} 1400 1690 0 1 {name=l171 lab=m}
C {devices/lab_pin.sym} 1400 1660 0 1 {name=l172 lab=vdd}
C {devices/pmos4.sym} 120 1820 0 0 {name=Mo1p model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, output buffer} 180 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 1790 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 100 1820 0 0 {name=l174 lab=m}
C {devices/lab_pin.sym} 140 1850 0 1 {name=l175 lab=mb}
C {devices/lab_pin.sym} 140 1820 0 1 {name=l176 lab=vdd}
C {devices/nmos4.sym} 540 1820 0 0 {name=Mo1n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
T {2 fins, output buffer} 600 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1790 0 1 {name=l177 lab=mb}
C {devices/lab_pin.sym} 520 1820 0 0 {name=l178 lab=m}
C {devices/lab_pin.sym} 560 1850 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 560 1820 0 1 {name=l180 lab=vss}
C {devices/pmos4.sym} 960 1820 0 0 {name=Mo2p model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, drives the pin to the logic} 1020 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 940 1820 0 0 {name=l182 lab=mb}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l183 lab=cmp_out}
C {devices/lab_pin.sym} 980 1820 0 1 {name=l184 lab=vdd}
C {devices/nmos4.sym} 1380 1820 0 0 {name=Mo2n model=nmos_lvt w=1 l=20n extra="nfin=4" m=1}
T {4 fins, drives the pin to the logic} 1440 1775 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1790 0 1 {name=l185 lab=cmp_out}
C {devices/lab_pin.sym} 1360 1820 0 0 {name=l186 lab=mb}
C {devices/lab_pin.sym} 1400 1850 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1400 1820 0 1 {name=l188 lab=vss}
C {devices/capa.sym} 120 1980 0 0 {name=Cw_swapb value="'cwire*cspread'" m=1}
T {wire load} 180 1935 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 1950 0 0 {name=l189 lab=swapb}
C {devices/lab_pin.sym} 120 2010 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 540 1980 0 0 {name=Cw_inp value="'cwire*cspread'" m=1}
T {wire load} 600 1935 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1950 0 0 {name=l191 lab=inp}
C {devices/lab_pin.sym} 540 2010 0 0 {name=l192 lab=vss}
C {devices/capa.sym} 960 1980 0 0 {name=Cw_inn value="'cwire*cspread'" m=1}
T {wire load} 1020 1935 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1950 0 0 {name=l193 lab=inn}
C {devices/lab_pin.sym} 960 2010 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 1380 1980 0 0 {name=Cw_strb value="'cwire*cspread'" m=1}
T {wire load} 1440 1935 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1950 0 0 {name=l195 lab=strb}
C {devices/lab_pin.sym} 1380 2010 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 120 2140 0 0 {name=Cw_clk value="'cwire*cspread'" m=1}
T {wire load} 180 2095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2110 0 0 {name=l197 lab=clk}
C {devices/lab_pin.sym} 120 2170 0 0 {name=l198 lab=vss}
C {devices/capa.sym} 540 2140 0 0 {name=Cw_tail value="'cwire*cspread'" m=1}
T {wire load} 600 2095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2110 0 0 {name=l199 lab=tail}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 960 2140 0 0 {name=Cw_xp value="'cwire*cspread'" m=1}
T {wire load} 1020 2095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 2110 0 0 {name=l201 lab=xp}
C {devices/lab_pin.sym} 960 2170 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 1380 2140 0 0 {name=Cw_xn value="'cwire*cspread'" m=1}
T {wire load} 1440 2095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 2110 0 0 {name=l203 lab=xn}
C {devices/lab_pin.sym} 1380 2170 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 120 2300 0 0 {name=Cw_outp value="'cwire*cspread'" m=1}
T {wire load} 180 2255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2270 0 0 {name=l205 lab=outp}
C {devices/lab_pin.sym} 120 2330 0 0 {name=l206 lab=vss}
C {devices/capa.sym} 540 2300 0 0 {name=Cw_outn value="'cwire*cspread'" m=1}
T {wire load} 600 2255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2270 0 0 {name=l207 lab=outn}
C {devices/lab_pin.sym} 540 2330 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 960 2300 0 0 {name=Cw_s value="'cwire*cspread'" m=1}
T {wire load} 1020 2255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 2270 0 0 {name=l209 lab=s}
C {devices/lab_pin.sym} 960 2330 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 1380 2300 0 0 {name=Cw_r value="'cwire*cspread'" m=1}
T {wire load} 1440 2255 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 2270 0 0 {name=l211 lab=r}
C {devices/lab_pin.sym} 1380 2330 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 120 2460 0 0 {name=Cw_qa value="'cwire*cspread'" m=1}
T {wire load} 180 2415 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2430 0 0 {name=l213 lab=qa}
C {devices/lab_pin.sym} 120 2490 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 540 2460 0 0 {name=Cw_qba value="'cwire*cspread'" m=1}
T {wire load} 600 2415 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l215 lab=qba}
C {devices/lab_pin.sym} 540 2490 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 960 2460 0 0 {name=Cw_q value="'cwire*cspread'" m=1}
T {wire load} 1020 2415 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 2430 0 0 {name=l217 lab=q}
C {devices/lab_pin.sym} 960 2490 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 1380 2460 0 0 {name=Cw_qb value="'cwire*cspread'" m=1}
T {wire load} 1440 2415 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 2430 0 0 {name=l219 lab=qb}
C {devices/lab_pin.sym} 1380 2490 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 120 2620 0 0 {name=Cw_m value="'cwire*cspread'" m=1}
T {wire load} 180 2575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2590 0 0 {name=l221 lab=m}
C {devices/lab_pin.sym} 120 2650 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 540 2620 0 0 {name=Cw_mb value="'cwire*cspread'" m=1}
T {wire load} 600 2575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2590 0 0 {name=l223 lab=mb}
C {devices/lab_pin.sym} 540 2650 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 1800 2620 0 0 {name=Cw_sn value="'cwire*cspread'" m=1}
T {wire load} 1860 2575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 2590 0 0 {name=l239 lab=sn}
C {devices/lab_pin.sym} 1800 2650 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 960 2620 0 0 {name=Cw_cmp_out value="'cwire*cspread'" m=1}
T {wire load} 1020 2575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 2590 0 0 {name=l225 lab=cmp_out}
C {devices/lab_pin.sym} 960 2650 0 0 {name=l226 lab=vss}
