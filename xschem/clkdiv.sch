v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=k1}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=rstb}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=c2g}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=c2gb}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {devices/pmos4.sym} 300 360 0 0 {name=Ma1 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 390 0 1 {name=l1 lab=nand_pu}
C {devices/lab_pin.sym} 280 360 0 0 {name=l2 lab=state}
C {devices/lab_pin.sym} 320 330 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 360 0 1 {name=l4 lab=vdd}
T {2 fins, state input of the clocked NAND, light load on the state node} 360 290 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 360 0 0 {name=Ma2 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 390 0 1 {name=l5 lab=nand_pu}
C {devices/lab_pin.sym} 800 360 0 0 {name=l6 lab=rstb}
C {devices/lab_pin.sym} 840 330 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 840 360 0 1 {name=l8 lab=vdd}
T {2 fins, rstb low forces the NAND high} 880 290 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1340 360 0 0 {name=Ma3 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 390 0 1 {name=l9 lab=stage1}
C {devices/lab_pin.sym} 1320 360 0 0 {name=l10 lab=k1}
C {devices/lab_pin.sym} 1360 330 0 1 {name=l11 lab=nand_pu}
C {devices/lab_pin.sym} 1360 360 0 1 {name=l12 lab=vdd}
T {2 fins, clocked pull-up of the input stage, light load on k1} 1400 290 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 360 0 0 {name=Ma4 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 330 0 1 {name=l13 lab=stage1}
C {devices/lab_pin.sym} 1840 360 0 0 {name=l14 lab=state}
C {devices/lab_pin.sym} 1880 390 0 1 {name=l15 lab=nand_pd}
C {devices/lab_pin.sym} 1880 360 0 1 {name=l16 lab=vss}
T {2 fins, series pull-down, state input} 1920 290 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 580 0 0 {name=Ma5 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 550 0 1 {name=l17 lab=nand_pd}
C {devices/lab_pin.sym} 280 580 0 0 {name=l18 lab=rstb}
C {devices/lab_pin.sym} 320 610 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 580 0 1 {name=l20 lab=vss}
T {2 fins, series pull-down, rstb low opens it} 360 510 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 580 0 0 {name=Mb1 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 610 0 1 {name=l21 lab=stage2}
C {devices/lab_pin.sym} 800 580 0 0 {name=l22 lab=k1}
C {devices/lab_pin.sym} 840 550 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 840 580 0 1 {name=l24 lab=vdd}
T {2 fins, precharges stage 2 while k1 is low} 880 510 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 580 0 0 {name=Mb2 model=nmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1360 550 0 1 {name=l25 lab=stage2}
C {devices/lab_pin.sym} 1320 580 0 0 {name=l26 lab=stage1}
C {devices/lab_pin.sym} 1360 610 0 1 {name=l27 lab=eval2}
C {devices/lab_pin.sym} 1360 580 0 1 {name=l28 lab=vss}
T {4 fins, discharges stage 2 while k1 is high, on the path of the late c2g edge} 1400 510 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 580 0 0 {name=Mb3 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 550 0 1 {name=l29 lab=eval2}
C {devices/lab_pin.sym} 1840 580 0 0 {name=l30 lab=k1}
C {devices/lab_pin.sym} 1880 610 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1880 580 0 1 {name=l32 lab=vss}
T {2 fins, clocked foot of stage 2, light load on k1} 1920 510 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 800 0 0 {name=Mc1 model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 320 830 0 1 {name=l33 lab=state}
C {devices/lab_pin.sym} 280 800 0 0 {name=l34 lab=stage2}
C {devices/lab_pin.sym} 320 770 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 320 800 0 1 {name=l36 lab=vdd}
T {4 fins, state pull-up, on the path of the late c2g edge} 360 730 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 820 800 0 0 {name=Mc2 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 770 0 1 {name=l37 lab=state}
C {devices/lab_pin.sym} 800 800 0 0 {name=l38 lab=k1}
C {devices/lab_pin.sym} 840 830 0 1 {name=l39 lab=eval3}
C {devices/lab_pin.sym} 840 800 0 1 {name=l40 lab=vss}
T {3 fins, clocked pull-down, state falls on the rising k1} 880 730 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 800 0 0 {name=Mc3 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1360 770 0 1 {name=l41 lab=eval3}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l42 lab=stage2}
C {devices/lab_pin.sym} 1360 830 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1360 800 0 1 {name=l44 lab=vss}
T {3 fins, state pull-down, enabled while stage 2 is high} 1400 730 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 820 1460 0 0 {name=Md1n model=nmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 840 1430 0 1 {name=l85 lab=stateb}
C {devices/lab_pin.sym} 800 1460 0 0 {name=l86 lab=state}
C {devices/lab_pin.sym} 840 1490 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 840 1460 0 1 {name=l88 lab=vss}
T {4/4 fins, inverting branch of the phase splitter} 880 1390 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1340 1460 0 0 {name=Md1p model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 1360 1490 0 1 {name=l89 lab=stateb}
C {devices/lab_pin.sym} 1320 1460 0 0 {name=l90 lab=state}
C {devices/lab_pin.sym} 1360 1430 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1360 1460 0 1 {name=l92 lab=vdd}
T {4/4 fins, inverting branch of the phase splitter} 1400 1390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 1460 0 0 {name=Md2 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1880 1430 0 1 {name=l93 lab=state_d}
C {devices/lab_pin.sym} 1840 1460 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1880 1490 0 1 {name=l95 lab=state}
C {devices/lab_pin.sym} 1880 1460 0 1 {name=l96 lab=vss}
T {3 fins, pass gate with the delay of d1, keeps c2g and c2gb aligned} 1920 1390 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1680 0 0 {name=Md3 model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 320 1710 0 1 {name=l97 lab=state_d}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l99 lab=state}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l100 lab=vdd}
T {3 fins, pass gate with the delay of d1, keeps c2g and c2gb aligned} 360 1610 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 820 1680 0 0 {name=Me1n model=nmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 840 1650 0 1 {name=l101 lab=c2g}
C {devices/lab_pin.sym} 800 1680 0 0 {name=l102 lab=state_d}
C {devices/lab_pin.sym} 840 1710 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 840 1680 0 1 {name=l104 lab=vss}
T {8/10 fins, drives 16 mux84 gates and the clk2g pin} 880 1610 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1340 1680 0 0 {name=Me1p model=pmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 1360 1710 0 1 {name=l105 lab=c2g}
C {devices/lab_pin.sym} 1320 1680 0 0 {name=l106 lab=state_d}
C {devices/lab_pin.sym} 1360 1650 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1360 1680 0 1 {name=l108 lab=vdd}
T {8/10 fins, drives 16 mux84 gates and the clk2g pin} 1400 1610 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 1680 0 0 {name=Me2n model=nmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1880 1650 0 1 {name=l109 lab=c2gb}
C {devices/lab_pin.sym} 1840 1680 0 0 {name=l110 lab=stateb}
C {devices/lab_pin.sym} 1880 1710 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1880 1680 0 1 {name=l112 lab=vss}
T {8/10 fins, drives 16 mux84 gates} 1920 1610 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1900 0 0 {name=Me2p model=pmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l113 lab=c2gb}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l114 lab=stateb}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l116 lab=vdd}
T {8/10 fins, drives 16 mux84 gates} 360 1830 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2240 0 0 {name=Cw1 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 2210 0 0 {name=l117 lab=nand_pu}
C {devices/lab_pin.sym} 300 2270 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 560 2240 0 0 {name=Cw2 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 2210 0 0 {name=l119 lab=state}
C {devices/lab_pin.sym} 560 2270 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 820 2240 0 0 {name=Cw3 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 2210 0 0 {name=l121 lab=stage1}
C {devices/lab_pin.sym} 820 2270 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 1080 2240 0 0 {name=Cw4 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 2210 0 0 {name=l123 lab=nand_pd}
C {devices/lab_pin.sym} 1080 2270 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 1340 2240 0 0 {name=Cw5 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 2210 0 0 {name=l125 lab=stage2}
C {devices/lab_pin.sym} 1340 2270 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 1600 2240 0 0 {name=Cw6 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 2210 0 0 {name=l127 lab=eval2}
C {devices/lab_pin.sym} 1600 2270 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 1860 2240 0 0 {name=Cw7 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 2210 0 0 {name=l129 lab=eval3}
C {devices/lab_pin.sym} 1860 2270 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1600 2440 0 0 {name=Cw14 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 2410 0 0 {name=l143 lab=stateb}
C {devices/lab_pin.sym} 1600 2470 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 1860 2440 0 0 {name=Cw15 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 2410 0 0 {name=l145 lab=state_d}
C {devices/lab_pin.sym} 1860 2470 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 2120 2440 0 0 {name=Cw16 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 2410 0 0 {name=l147 lab=c2g}
C {devices/lab_pin.sym} 2120 2470 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 300 2640 0 0 {name=Cw17 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 2610 0 0 {name=l149 lab=c2gb}
C {devices/lab_pin.sym} 300 2670 0 0 {name=l150 lab=vss}
