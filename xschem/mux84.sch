v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=d2}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=d3}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=d4}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=d5}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=d6}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=d7}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=c2g}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=c2gb}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=q0}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=q1}
C {devices/opin.sym} 0 480 0 0 {name=p13 lab=q2}
C {devices/opin.sym} 0 520 0 0 {name=p14 lab=q3}
C {devices/iopin.sym} 0 560 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} 0 600 0 0 {name=p16 lab=vss}
C {devices/pmos4.sym} 300 760 0 0 {name=Ma01 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 790 0 1 {name=l1 lab=a0_pu}
C {devices/lab_pin.sym} 280 760 0 0 {name=l2 lab=d0}
C {devices/lab_pin.sym} 320 730 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 760 0 1 {name=l4 lab=vdd}
T {2 fins, latch for d0, open while c2g is high} 360 690 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 760 0 0 {name=Ma02 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 790 0 1 {name=l5 lab=first0}
C {devices/lab_pin.sym} 800 760 0 0 {name=l6 lab=c2gb}
C {devices/lab_pin.sym} 840 730 0 1 {name=l7 lab=a0_pu}
C {devices/lab_pin.sym} 840 760 0 1 {name=l8 lab=vdd}
T {2 fins, latch for d0, open while c2g is high} 880 690 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 760 0 0 {name=Ma03 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 730 0 1 {name=l9 lab=first0}
C {devices/lab_pin.sym} 1320 760 0 0 {name=l10 lab=c2g}
C {devices/lab_pin.sym} 1360 790 0 1 {name=l11 lab=a0_pd}
C {devices/lab_pin.sym} 1360 760 0 1 {name=l12 lab=vss}
T {2 fins, latch for d0, open while c2g is high} 1400 690 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 760 0 0 {name=Ma04 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 730 0 1 {name=l13 lab=a0_pd}
C {devices/lab_pin.sym} 1840 760 0 0 {name=l14 lab=d0}
C {devices/lab_pin.sym} 1880 790 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1880 760 0 1 {name=l16 lab=vss}
T {2 fins, latch for d0, open while c2g is high} 1920 690 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 980 0 0 {name=Mb01 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l17 lab=b0_pu}
C {devices/lab_pin.sym} 280 980 0 0 {name=l18 lab=d4}
C {devices/lab_pin.sym} 320 950 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 980 0 1 {name=l20 lab=vdd}
T {2 fins, latch for d4, open while c2g is low} 360 910 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 980 0 0 {name=Mb02 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 1010 0 1 {name=l21 lab=second0}
C {devices/lab_pin.sym} 800 980 0 0 {name=l22 lab=c2g}
C {devices/lab_pin.sym} 840 950 0 1 {name=l23 lab=b0_pu}
C {devices/lab_pin.sym} 840 980 0 1 {name=l24 lab=vdd}
T {2 fins, latch for d4, open while c2g is low} 880 910 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 980 0 0 {name=Mb03 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 950 0 1 {name=l25 lab=second0}
C {devices/lab_pin.sym} 1320 980 0 0 {name=l26 lab=c2gb}
C {devices/lab_pin.sym} 1360 1010 0 1 {name=l27 lab=b0_pd}
C {devices/lab_pin.sym} 1360 980 0 1 {name=l28 lab=vss}
T {2 fins, latch for d4, open while c2g is low} 1400 910 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 980 0 0 {name=Mb04 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 950 0 1 {name=l29 lab=b0_pd}
C {devices/lab_pin.sym} 1840 980 0 0 {name=l30 lab=d4}
C {devices/lab_pin.sym} 1880 1010 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1880 980 0 1 {name=l32 lab=vss}
T {2 fins, latch for d4, open while c2g is low} 1920 910 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1200 0 0 {name=Mc01 model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l33 lab=c0_pu}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l34 lab=first0}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l36 lab=vdd}
T {3/4 fins, passes d0 while its latch holds, drives q0 directly for the lane 0 setup} 360 1130 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1200 0 0 {name=Mc02 model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l37 lab=q0}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l38 lab=c2g}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l39 lab=c0_pu}
C {devices/lab_pin.sym} 840 1200 0 1 {name=l40 lab=vdd}
T {3/4 fins, passes d0 while its latch holds, drives q0 directly for the lane 0 setup} 880 1130 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1200 0 0 {name=Mc03 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1360 1170 0 1 {name=l41 lab=q0}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l42 lab=c2gb}
C {devices/lab_pin.sym} 1360 1230 0 1 {name=l43 lab=c0_pd}
C {devices/lab_pin.sym} 1360 1200 0 1 {name=l44 lab=vss}
T {3/4 fins, passes d0 while its latch holds, drives q0 directly for the lane 0 setup} 1400 1130 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 1200 0 0 {name=Mc04 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1880 1170 0 1 {name=l45 lab=c0_pd}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l46 lab=first0}
C {devices/lab_pin.sym} 1880 1230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1880 1200 0 1 {name=l48 lab=vss}
T {3/4 fins, passes d0 while its latch holds, drives q0 directly for the lane 0 setup} 1920 1130 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1420 0 0 {name=Me01 model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l49 lab=e0_pu}
C {devices/lab_pin.sym} 280 1420 0 0 {name=l50 lab=second0}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l52 lab=vdd}
T {3/4 fins, passes d4 while its latch holds, drives q0 directly for the lane 0 setup} 360 1350 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1420 0 0 {name=Me02 model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 840 1450 0 1 {name=l53 lab=q0}
C {devices/lab_pin.sym} 800 1420 0 0 {name=l54 lab=c2gb}
C {devices/lab_pin.sym} 840 1390 0 1 {name=l55 lab=e0_pu}
C {devices/lab_pin.sym} 840 1420 0 1 {name=l56 lab=vdd}
T {3/4 fins, passes d4 while its latch holds, drives q0 directly for the lane 0 setup} 880 1350 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1420 0 0 {name=Me03 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1360 1390 0 1 {name=l57 lab=q0}
C {devices/lab_pin.sym} 1320 1420 0 0 {name=l58 lab=c2g}
C {devices/lab_pin.sym} 1360 1450 0 1 {name=l59 lab=e0_pd}
C {devices/lab_pin.sym} 1360 1420 0 1 {name=l60 lab=vss}
T {3/4 fins, passes d4 while its latch holds, drives q0 directly for the lane 0 setup} 1400 1350 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 1420 0 0 {name=Me04 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1880 1390 0 1 {name=l61 lab=e0_pd}
C {devices/lab_pin.sym} 1840 1420 0 0 {name=l62 lab=second0}
C {devices/lab_pin.sym} 1880 1450 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1880 1420 0 1 {name=l64 lab=vss}
T {3/4 fins, passes d4 while its latch holds, drives q0 directly for the lane 0 setup} 1920 1350 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1640 0 0 {name=Ma11 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l65 lab=a1_pu}
C {devices/lab_pin.sym} 280 1640 0 0 {name=l66 lab=d1}
C {devices/lab_pin.sym} 320 1610 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 320 1640 0 1 {name=l68 lab=vdd}
T {2 fins, latch for d1, open while c2g is high} 360 1570 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1640 0 0 {name=Ma12 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 1670 0 1 {name=l69 lab=first1}
C {devices/lab_pin.sym} 800 1640 0 0 {name=l70 lab=c2gb}
C {devices/lab_pin.sym} 840 1610 0 1 {name=l71 lab=a1_pu}
C {devices/lab_pin.sym} 840 1640 0 1 {name=l72 lab=vdd}
T {2 fins, latch for d1, open while c2g is high} 880 1570 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1640 0 0 {name=Ma13 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 1610 0 1 {name=l73 lab=first1}
C {devices/lab_pin.sym} 1320 1640 0 0 {name=l74 lab=c2g}
C {devices/lab_pin.sym} 1360 1670 0 1 {name=l75 lab=a1_pd}
C {devices/lab_pin.sym} 1360 1640 0 1 {name=l76 lab=vss}
T {2 fins, latch for d1, open while c2g is high} 1400 1570 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 1640 0 0 {name=Ma14 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 1610 0 1 {name=l77 lab=a1_pd}
C {devices/lab_pin.sym} 1840 1640 0 0 {name=l78 lab=d1}
C {devices/lab_pin.sym} 1880 1670 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1880 1640 0 1 {name=l80 lab=vss}
T {2 fins, latch for d1, open while c2g is high} 1920 1570 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1860 0 0 {name=Mb11 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 1890 0 1 {name=l81 lab=b1_pu}
C {devices/lab_pin.sym} 280 1860 0 0 {name=l82 lab=d5}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 320 1860 0 1 {name=l84 lab=vdd}
T {2 fins, latch for d5, open while c2g is low} 360 1790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1860 0 0 {name=Mb12 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 1890 0 1 {name=l85 lab=second1}
C {devices/lab_pin.sym} 800 1860 0 0 {name=l86 lab=c2g}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l87 lab=b1_pu}
C {devices/lab_pin.sym} 840 1860 0 1 {name=l88 lab=vdd}
T {2 fins, latch for d5, open while c2g is low} 880 1790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1860 0 0 {name=Mb13 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 1830 0 1 {name=l89 lab=second1}
C {devices/lab_pin.sym} 1320 1860 0 0 {name=l90 lab=c2gb}
C {devices/lab_pin.sym} 1360 1890 0 1 {name=l91 lab=b1_pd}
C {devices/lab_pin.sym} 1360 1860 0 1 {name=l92 lab=vss}
T {2 fins, latch for d5, open while c2g is low} 1400 1790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 1860 0 0 {name=Mb14 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 1830 0 1 {name=l93 lab=b1_pd}
C {devices/lab_pin.sym} 1840 1860 0 0 {name=l94 lab=d5}
C {devices/lab_pin.sym} 1880 1890 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1880 1860 0 1 {name=l96 lab=vss}
T {2 fins, latch for d5, open while c2g is low} 1920 1790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2080 0 0 {name=Mc11 model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l97 lab=c1_pu}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l98 lab=first1}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l100 lab=vdd}
T {3/4 fins, passes d1 while its latch holds, drives q1 directly} 360 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 2080 0 0 {name=Mc12 model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 840 2110 0 1 {name=l101 lab=q1}
C {devices/lab_pin.sym} 800 2080 0 0 {name=l102 lab=c2g}
C {devices/lab_pin.sym} 840 2050 0 1 {name=l103 lab=c1_pu}
C {devices/lab_pin.sym} 840 2080 0 1 {name=l104 lab=vdd}
T {3/4 fins, passes d1 while its latch holds, drives q1 directly} 880 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 2080 0 0 {name=Mc13 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1360 2050 0 1 {name=l105 lab=q1}
C {devices/lab_pin.sym} 1320 2080 0 0 {name=l106 lab=c2gb}
C {devices/lab_pin.sym} 1360 2110 0 1 {name=l107 lab=c1_pd}
C {devices/lab_pin.sym} 1360 2080 0 1 {name=l108 lab=vss}
T {3/4 fins, passes d1 while its latch holds, drives q1 directly} 1400 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 2080 0 0 {name=Mc14 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1880 2050 0 1 {name=l109 lab=c1_pd}
C {devices/lab_pin.sym} 1840 2080 0 0 {name=l110 lab=first1}
C {devices/lab_pin.sym} 1880 2110 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1880 2080 0 1 {name=l112 lab=vss}
T {3/4 fins, passes d1 while its latch holds, drives q1 directly} 1920 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2300 0 0 {name=Me11 model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 320 2330 0 1 {name=l113 lab=e1_pu}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l114 lab=second1}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 320 2300 0 1 {name=l116 lab=vdd}
T {3/4 fins, passes d5 while its latch holds, drives q1 directly} 360 2230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 2300 0 0 {name=Me12 model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 840 2330 0 1 {name=l117 lab=q1}
C {devices/lab_pin.sym} 800 2300 0 0 {name=l118 lab=c2gb}
C {devices/lab_pin.sym} 840 2270 0 1 {name=l119 lab=e1_pu}
C {devices/lab_pin.sym} 840 2300 0 1 {name=l120 lab=vdd}
T {3/4 fins, passes d5 while its latch holds, drives q1 directly} 880 2230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 2300 0 0 {name=Me13 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1360 2270 0 1 {name=l121 lab=q1}
C {devices/lab_pin.sym} 1320 2300 0 0 {name=l122 lab=c2g}
C {devices/lab_pin.sym} 1360 2330 0 1 {name=l123 lab=e1_pd}
C {devices/lab_pin.sym} 1360 2300 0 1 {name=l124 lab=vss}
T {3/4 fins, passes d5 while its latch holds, drives q1 directly} 1400 2230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 2300 0 0 {name=Me14 model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 1880 2270 0 1 {name=l125 lab=e1_pd}
C {devices/lab_pin.sym} 1840 2300 0 0 {name=l126 lab=second1}
C {devices/lab_pin.sym} 1880 2330 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1880 2300 0 1 {name=l128 lab=vss}
T {3/4 fins, passes d5 while its latch holds, drives q1 directly} 1920 2230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2520 0 0 {name=Ma21 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 2550 0 1 {name=l129 lab=a2_pu}
C {devices/lab_pin.sym} 280 2520 0 0 {name=l130 lab=d2}
C {devices/lab_pin.sym} 320 2490 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 320 2520 0 1 {name=l132 lab=vdd}
T {2 fins, latch for d2, open while c2g is high} 360 2450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 2520 0 0 {name=Ma22 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 2550 0 1 {name=l133 lab=first2}
C {devices/lab_pin.sym} 800 2520 0 0 {name=l134 lab=c2gb}
C {devices/lab_pin.sym} 840 2490 0 1 {name=l135 lab=a2_pu}
C {devices/lab_pin.sym} 840 2520 0 1 {name=l136 lab=vdd}
T {2 fins, latch for d2, open while c2g is high} 880 2450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 2520 0 0 {name=Ma23 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 2490 0 1 {name=l137 lab=first2}
C {devices/lab_pin.sym} 1320 2520 0 0 {name=l138 lab=c2g}
C {devices/lab_pin.sym} 1360 2550 0 1 {name=l139 lab=a2_pd}
C {devices/lab_pin.sym} 1360 2520 0 1 {name=l140 lab=vss}
T {2 fins, latch for d2, open while c2g is high} 1400 2450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 2520 0 0 {name=Ma24 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 2490 0 1 {name=l141 lab=a2_pd}
C {devices/lab_pin.sym} 1840 2520 0 0 {name=l142 lab=d2}
C {devices/lab_pin.sym} 1880 2550 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1880 2520 0 1 {name=l144 lab=vss}
T {2 fins, latch for d2, open while c2g is high} 1920 2450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2740 0 0 {name=Mb21 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 2770 0 1 {name=l145 lab=b2_pu}
C {devices/lab_pin.sym} 280 2740 0 0 {name=l146 lab=d6}
C {devices/lab_pin.sym} 320 2710 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 320 2740 0 1 {name=l148 lab=vdd}
T {2 fins, latch for d6, open while c2g is low} 360 2670 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 2740 0 0 {name=Mb22 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 2770 0 1 {name=l149 lab=second2}
C {devices/lab_pin.sym} 800 2740 0 0 {name=l150 lab=c2g}
C {devices/lab_pin.sym} 840 2710 0 1 {name=l151 lab=b2_pu}
C {devices/lab_pin.sym} 840 2740 0 1 {name=l152 lab=vdd}
T {2 fins, latch for d6, open while c2g is low} 880 2670 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 2740 0 0 {name=Mb23 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 2710 0 1 {name=l153 lab=second2}
C {devices/lab_pin.sym} 1320 2740 0 0 {name=l154 lab=c2gb}
C {devices/lab_pin.sym} 1360 2770 0 1 {name=l155 lab=b2_pd}
C {devices/lab_pin.sym} 1360 2740 0 1 {name=l156 lab=vss}
T {2 fins, latch for d6, open while c2g is low} 1400 2670 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 2740 0 0 {name=Mb24 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 2710 0 1 {name=l157 lab=b2_pd}
C {devices/lab_pin.sym} 1840 2740 0 0 {name=l158 lab=d6}
C {devices/lab_pin.sym} 1880 2770 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1880 2740 0 1 {name=l160 lab=vss}
T {2 fins, latch for d6, open while c2g is low} 1920 2670 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2960 0 0 {name=Mc21 model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 320 2990 0 1 {name=l161 lab=c2_pu}
C {devices/lab_pin.sym} 280 2960 0 0 {name=l162 lab=first2}
C {devices/lab_pin.sym} 320 2930 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 320 2960 0 1 {name=l164 lab=vdd}
T {2/3 fins, passes d2 while its latch holds, PMOS wider for equal q edges} 360 2890 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 2960 0 0 {name=Mc22 model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 2990 0 1 {name=l165 lab=q2_mux}
C {devices/lab_pin.sym} 800 2960 0 0 {name=l166 lab=c2g}
C {devices/lab_pin.sym} 840 2930 0 1 {name=l167 lab=c2_pu}
C {devices/lab_pin.sym} 840 2960 0 1 {name=l168 lab=vdd}
T {2/3 fins, passes d2 while its latch holds, PMOS wider for equal q edges} 880 2890 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 2960 0 0 {name=Mc23 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 2930 0 1 {name=l169 lab=q2_mux}
C {devices/lab_pin.sym} 1320 2960 0 0 {name=l170 lab=c2gb}
C {devices/lab_pin.sym} 1360 2990 0 1 {name=l171 lab=c2_pd}
C {devices/lab_pin.sym} 1360 2960 0 1 {name=l172 lab=vss}
T {2/3 fins, passes d2 while its latch holds, PMOS wider for equal q edges} 1400 2890 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 2960 0 0 {name=Mc24 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 2930 0 1 {name=l173 lab=c2_pd}
C {devices/lab_pin.sym} 1840 2960 0 0 {name=l174 lab=first2}
C {devices/lab_pin.sym} 1880 2990 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1880 2960 0 1 {name=l176 lab=vss}
T {2/3 fins, passes d2 while its latch holds, PMOS wider for equal q edges} 1920 2890 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 3180 0 0 {name=Me21 model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 320 3210 0 1 {name=l177 lab=e2_pu}
C {devices/lab_pin.sym} 280 3180 0 0 {name=l178 lab=second2}
C {devices/lab_pin.sym} 320 3150 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 320 3180 0 1 {name=l180 lab=vdd}
T {2/3 fins, passes d6 while its latch holds, PMOS wider for equal q edges} 360 3110 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 3180 0 0 {name=Me22 model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 3210 0 1 {name=l181 lab=q2_mux}
C {devices/lab_pin.sym} 800 3180 0 0 {name=l182 lab=c2gb}
C {devices/lab_pin.sym} 840 3150 0 1 {name=l183 lab=e2_pu}
C {devices/lab_pin.sym} 840 3180 0 1 {name=l184 lab=vdd}
T {2/3 fins, passes d6 while its latch holds, PMOS wider for equal q edges} 880 3110 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 3180 0 0 {name=Me23 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 3150 0 1 {name=l185 lab=q2_mux}
C {devices/lab_pin.sym} 1320 3180 0 0 {name=l186 lab=c2g}
C {devices/lab_pin.sym} 1360 3210 0 1 {name=l187 lab=e2_pd}
C {devices/lab_pin.sym} 1360 3180 0 1 {name=l188 lab=vss}
T {2/3 fins, passes d6 while its latch holds, PMOS wider for equal q edges} 1400 3110 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 3180 0 0 {name=Me24 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 3150 0 1 {name=l189 lab=e2_pd}
C {devices/lab_pin.sym} 1840 3180 0 0 {name=l190 lab=second2}
C {devices/lab_pin.sym} 1880 3210 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1880 3180 0 1 {name=l192 lab=vss}
T {2/3 fins, passes d6 while its latch holds, PMOS wider for equal q edges} 1920 3110 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 3400 0 0 {name=Ma31 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 3430 0 1 {name=l193 lab=a3_pu}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l194 lab=d3}
C {devices/lab_pin.sym} 320 3370 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 320 3400 0 1 {name=l196 lab=vdd}
T {2 fins, latch for d3, open while c2g is high} 360 3330 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 3400 0 0 {name=Ma32 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 3430 0 1 {name=l197 lab=first3}
C {devices/lab_pin.sym} 800 3400 0 0 {name=l198 lab=c2gb}
C {devices/lab_pin.sym} 840 3370 0 1 {name=l199 lab=a3_pu}
C {devices/lab_pin.sym} 840 3400 0 1 {name=l200 lab=vdd}
T {2 fins, latch for d3, open while c2g is high} 880 3330 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 3400 0 0 {name=Ma33 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 3370 0 1 {name=l201 lab=first3}
C {devices/lab_pin.sym} 1320 3400 0 0 {name=l202 lab=c2g}
C {devices/lab_pin.sym} 1360 3430 0 1 {name=l203 lab=a3_pd}
C {devices/lab_pin.sym} 1360 3400 0 1 {name=l204 lab=vss}
T {2 fins, latch for d3, open while c2g is high} 1400 3330 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 3400 0 0 {name=Ma34 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 3370 0 1 {name=l205 lab=a3_pd}
C {devices/lab_pin.sym} 1840 3400 0 0 {name=l206 lab=d3}
C {devices/lab_pin.sym} 1880 3430 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1880 3400 0 1 {name=l208 lab=vss}
T {2 fins, latch for d3, open while c2g is high} 1920 3330 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 3620 0 0 {name=Mb31 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 3650 0 1 {name=l209 lab=b3_pu}
C {devices/lab_pin.sym} 280 3620 0 0 {name=l210 lab=d7}
C {devices/lab_pin.sym} 320 3590 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 320 3620 0 1 {name=l212 lab=vdd}
T {2 fins, latch for d7, open while c2g is low} 360 3550 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 3620 0 0 {name=Mb32 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 3650 0 1 {name=l213 lab=second3}
C {devices/lab_pin.sym} 800 3620 0 0 {name=l214 lab=c2g}
C {devices/lab_pin.sym} 840 3590 0 1 {name=l215 lab=b3_pu}
C {devices/lab_pin.sym} 840 3620 0 1 {name=l216 lab=vdd}
T {2 fins, latch for d7, open while c2g is low} 880 3550 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 3620 0 0 {name=Mb33 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 3590 0 1 {name=l217 lab=second3}
C {devices/lab_pin.sym} 1320 3620 0 0 {name=l218 lab=c2gb}
C {devices/lab_pin.sym} 1360 3650 0 1 {name=l219 lab=b3_pd}
C {devices/lab_pin.sym} 1360 3620 0 1 {name=l220 lab=vss}
T {2 fins, latch for d7, open while c2g is low} 1400 3550 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 3620 0 0 {name=Mb34 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 3590 0 1 {name=l221 lab=b3_pd}
C {devices/lab_pin.sym} 1840 3620 0 0 {name=l222 lab=d7}
C {devices/lab_pin.sym} 1880 3650 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1880 3620 0 1 {name=l224 lab=vss}
T {2 fins, latch for d7, open while c2g is low} 1920 3550 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 3840 0 0 {name=Mc31 model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 320 3870 0 1 {name=l225 lab=c3_pu}
C {devices/lab_pin.sym} 280 3840 0 0 {name=l226 lab=first3}
C {devices/lab_pin.sym} 320 3810 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 320 3840 0 1 {name=l228 lab=vdd}
T {2/3 fins, passes d3 while its latch holds, PMOS wider for equal q edges} 360 3770 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 3840 0 0 {name=Mc32 model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 3870 0 1 {name=l229 lab=q3_mux}
C {devices/lab_pin.sym} 800 3840 0 0 {name=l230 lab=c2g}
C {devices/lab_pin.sym} 840 3810 0 1 {name=l231 lab=c3_pu}
C {devices/lab_pin.sym} 840 3840 0 1 {name=l232 lab=vdd}
T {2/3 fins, passes d3 while its latch holds, PMOS wider for equal q edges} 880 3770 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 3840 0 0 {name=Mc33 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 3810 0 1 {name=l233 lab=q3_mux}
C {devices/lab_pin.sym} 1320 3840 0 0 {name=l234 lab=c2gb}
C {devices/lab_pin.sym} 1360 3870 0 1 {name=l235 lab=c3_pd}
C {devices/lab_pin.sym} 1360 3840 0 1 {name=l236 lab=vss}
T {2/3 fins, passes d3 while its latch holds, PMOS wider for equal q edges} 1400 3770 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 3840 0 0 {name=Mc34 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 3810 0 1 {name=l237 lab=c3_pd}
C {devices/lab_pin.sym} 1840 3840 0 0 {name=l238 lab=first3}
C {devices/lab_pin.sym} 1880 3870 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1880 3840 0 1 {name=l240 lab=vss}
T {2/3 fins, passes d3 while its latch holds, PMOS wider for equal q edges} 1920 3770 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 4060 0 0 {name=Me31 model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 320 4090 0 1 {name=l241 lab=e3_pu}
C {devices/lab_pin.sym} 280 4060 0 0 {name=l242 lab=second3}
C {devices/lab_pin.sym} 320 4030 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 320 4060 0 1 {name=l244 lab=vdd}
T {2/3 fins, passes d7 while its latch holds, PMOS wider for equal q edges} 360 3990 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 4060 0 0 {name=Me32 model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 4090 0 1 {name=l245 lab=q3_mux}
C {devices/lab_pin.sym} 800 4060 0 0 {name=l246 lab=c2gb}
C {devices/lab_pin.sym} 840 4030 0 1 {name=l247 lab=e3_pu}
C {devices/lab_pin.sym} 840 4060 0 1 {name=l248 lab=vdd}
T {2/3 fins, passes d7 while its latch holds, PMOS wider for equal q edges} 880 3990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 4060 0 0 {name=Me33 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 4030 0 1 {name=l249 lab=q3_mux}
C {devices/lab_pin.sym} 1320 4060 0 0 {name=l250 lab=c2g}
C {devices/lab_pin.sym} 1360 4090 0 1 {name=l251 lab=e3_pd}
C {devices/lab_pin.sym} 1360 4060 0 1 {name=l252 lab=vss}
T {2/3 fins, passes d7 while its latch holds, PMOS wider for equal q edges} 1400 3990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 4060 0 0 {name=Me34 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 4030 0 1 {name=l253 lab=e3_pd}
C {devices/lab_pin.sym} 1840 4060 0 0 {name=l254 lab=second3}
C {devices/lab_pin.sym} 1880 4090 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1880 4060 0 1 {name=l256 lab=vss}
T {2/3 fins, passes d7 while its latch holds, PMOS wider for equal q edges} 1920 3990 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 4400 0 0 {name=Cw1 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 4370 0 0 {name=l257 lab=a0_pu}
C {devices/lab_pin.sym} 300 4430 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 560 4400 0 0 {name=Cw2 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 4370 0 0 {name=l259 lab=first0}
C {devices/lab_pin.sym} 560 4430 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 820 4400 0 0 {name=Cw3 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 4370 0 0 {name=l261 lab=a0_pd}
C {devices/lab_pin.sym} 820 4430 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 1080 4400 0 0 {name=Cw4 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 4370 0 0 {name=l263 lab=b0_pu}
C {devices/lab_pin.sym} 1080 4430 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 1340 4400 0 0 {name=Cw5 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 4370 0 0 {name=l265 lab=second0}
C {devices/lab_pin.sym} 1340 4430 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 1600 4400 0 0 {name=Cw6 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 4370 0 0 {name=l267 lab=b0_pd}
C {devices/lab_pin.sym} 1600 4430 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 1860 4400 0 0 {name=Cw7 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 4370 0 0 {name=l269 lab=c0_pu}
C {devices/lab_pin.sym} 1860 4430 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 2120 4400 0 0 {name=Cw8 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 4370 0 0 {name=l271 lab=q0}
C {devices/lab_pin.sym} 2120 4430 0 0 {name=l272 lab=vss}
C {devices/capa.sym} 300 4600 0 0 {name=Cw9 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 4570 0 0 {name=l273 lab=c0_pd}
C {devices/lab_pin.sym} 300 4630 0 0 {name=l274 lab=vss}
C {devices/capa.sym} 560 4600 0 0 {name=Cw10 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 4570 0 0 {name=l275 lab=e0_pu}
C {devices/lab_pin.sym} 560 4630 0 0 {name=l276 lab=vss}
C {devices/capa.sym} 820 4600 0 0 {name=Cw11 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 4570 0 0 {name=l277 lab=e0_pd}
C {devices/lab_pin.sym} 820 4630 0 0 {name=l278 lab=vss}
C {devices/capa.sym} 1080 4600 0 0 {name=Cw12 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 4570 0 0 {name=l279 lab=a1_pu}
C {devices/lab_pin.sym} 1080 4630 0 0 {name=l280 lab=vss}
C {devices/capa.sym} 1340 4600 0 0 {name=Cw13 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 4570 0 0 {name=l281 lab=first1}
C {devices/lab_pin.sym} 1340 4630 0 0 {name=l282 lab=vss}
C {devices/capa.sym} 1600 4600 0 0 {name=Cw14 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 4570 0 0 {name=l283 lab=a1_pd}
C {devices/lab_pin.sym} 1600 4630 0 0 {name=l284 lab=vss}
C {devices/capa.sym} 1860 4600 0 0 {name=Cw15 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 4570 0 0 {name=l285 lab=b1_pu}
C {devices/lab_pin.sym} 1860 4630 0 0 {name=l286 lab=vss}
C {devices/capa.sym} 2120 4600 0 0 {name=Cw16 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 4570 0 0 {name=l287 lab=second1}
C {devices/lab_pin.sym} 2120 4630 0 0 {name=l288 lab=vss}
C {devices/capa.sym} 300 4800 0 0 {name=Cw17 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 4770 0 0 {name=l289 lab=b1_pd}
C {devices/lab_pin.sym} 300 4830 0 0 {name=l290 lab=vss}
C {devices/capa.sym} 560 4800 0 0 {name=Cw18 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 4770 0 0 {name=l291 lab=c1_pu}
C {devices/lab_pin.sym} 560 4830 0 0 {name=l292 lab=vss}
C {devices/capa.sym} 820 4800 0 0 {name=Cw19 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 4770 0 0 {name=l293 lab=q1}
C {devices/lab_pin.sym} 820 4830 0 0 {name=l294 lab=vss}
C {devices/capa.sym} 1080 4800 0 0 {name=Cw20 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 4770 0 0 {name=l295 lab=c1_pd}
C {devices/lab_pin.sym} 1080 4830 0 0 {name=l296 lab=vss}
C {devices/capa.sym} 1340 4800 0 0 {name=Cw21 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 4770 0 0 {name=l297 lab=e1_pu}
C {devices/lab_pin.sym} 1340 4830 0 0 {name=l298 lab=vss}
C {devices/capa.sym} 1600 4800 0 0 {name=Cw22 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 4770 0 0 {name=l299 lab=e1_pd}
C {devices/lab_pin.sym} 1600 4830 0 0 {name=l300 lab=vss}
C {devices/capa.sym} 1860 4800 0 0 {name=Cw23 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 4770 0 0 {name=l301 lab=a2_pu}
C {devices/lab_pin.sym} 1860 4830 0 0 {name=l302 lab=vss}
C {devices/capa.sym} 2120 4800 0 0 {name=Cw24 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 4770 0 0 {name=l303 lab=first2}
C {devices/lab_pin.sym} 2120 4830 0 0 {name=l304 lab=vss}
C {devices/capa.sym} 300 5000 0 0 {name=Cw25 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 4970 0 0 {name=l305 lab=a2_pd}
C {devices/lab_pin.sym} 300 5030 0 0 {name=l306 lab=vss}
C {devices/capa.sym} 560 5000 0 0 {name=Cw26 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 4970 0 0 {name=l307 lab=b2_pu}
C {devices/lab_pin.sym} 560 5030 0 0 {name=l308 lab=vss}
C {devices/capa.sym} 820 5000 0 0 {name=Cw27 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 4970 0 0 {name=l309 lab=second2}
C {devices/lab_pin.sym} 820 5030 0 0 {name=l310 lab=vss}
C {devices/capa.sym} 1080 5000 0 0 {name=Cw28 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 4970 0 0 {name=l311 lab=b2_pd}
C {devices/lab_pin.sym} 1080 5030 0 0 {name=l312 lab=vss}
C {devices/capa.sym} 1340 5000 0 0 {name=Cw29 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 4970 0 0 {name=l313 lab=c2_pu}
C {devices/lab_pin.sym} 1340 5030 0 0 {name=l314 lab=vss}
C {devices/capa.sym} 1600 5000 0 0 {name=Cw30 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 4970 0 0 {name=l315 lab=q2_mux}
C {devices/lab_pin.sym} 1600 5030 0 0 {name=l316 lab=vss}
C {devices/capa.sym} 1860 5000 0 0 {name=Cw31 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 4970 0 0 {name=l317 lab=c2_pd}
C {devices/lab_pin.sym} 1860 5030 0 0 {name=l318 lab=vss}
C {devices/capa.sym} 2120 5000 0 0 {name=Cw32 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 4970 0 0 {name=l319 lab=e2_pu}
C {devices/lab_pin.sym} 2120 5030 0 0 {name=l320 lab=vss}
C {devices/capa.sym} 300 5200 0 0 {name=Cw33 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 5170 0 0 {name=l321 lab=e2_pd}
C {devices/lab_pin.sym} 300 5230 0 0 {name=l322 lab=vss}
C {devices/capa.sym} 560 5200 0 0 {name=Cw34 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 5170 0 0 {name=l323 lab=a3_pu}
C {devices/lab_pin.sym} 560 5230 0 0 {name=l324 lab=vss}
C {devices/capa.sym} 820 5200 0 0 {name=Cw35 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 5170 0 0 {name=l325 lab=first3}
C {devices/lab_pin.sym} 820 5230 0 0 {name=l326 lab=vss}
C {devices/capa.sym} 1080 5200 0 0 {name=Cw36 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 5170 0 0 {name=l327 lab=a3_pd}
C {devices/lab_pin.sym} 1080 5230 0 0 {name=l328 lab=vss}
C {devices/capa.sym} 1340 5200 0 0 {name=Cw37 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 5170 0 0 {name=l329 lab=b3_pu}
C {devices/lab_pin.sym} 1340 5230 0 0 {name=l330 lab=vss}
C {devices/capa.sym} 1600 5200 0 0 {name=Cw38 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 5170 0 0 {name=l331 lab=second3}
C {devices/lab_pin.sym} 1600 5230 0 0 {name=l332 lab=vss}
C {devices/capa.sym} 1860 5200 0 0 {name=Cw39 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 5170 0 0 {name=l333 lab=b3_pd}
C {devices/lab_pin.sym} 1860 5230 0 0 {name=l334 lab=vss}
C {devices/capa.sym} 2120 5200 0 0 {name=Cw40 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 5170 0 0 {name=l335 lab=c3_pu}
C {devices/lab_pin.sym} 2120 5230 0 0 {name=l336 lab=vss}
C {devices/capa.sym} 300 5400 0 0 {name=Cw41 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 5370 0 0 {name=l337 lab=q3_mux}
C {devices/lab_pin.sym} 300 5430 0 0 {name=l338 lab=vss}
C {devices/capa.sym} 560 5400 0 0 {name=Cw42 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 5370 0 0 {name=l339 lab=c3_pd}
C {devices/lab_pin.sym} 560 5430 0 0 {name=l340 lab=vss}
C {devices/capa.sym} 820 5400 0 0 {name=Cw43 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 5370 0 0 {name=l341 lab=e3_pu}
C {devices/lab_pin.sym} 820 5430 0 0 {name=l342 lab=vss}
C {devices/capa.sym} 1080 5400 0 0 {name=Cw44 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 5370 0 0 {name=l343 lab=e3_pd}
C {devices/lab_pin.sym} 1080 5430 0 0 {name=l344 lab=vss}
T {LANE 2 AND 3 DELAY} 100 5580 0 0 0.4 0.4 {}
T {q2 and q3 leave through four inverters each and change later than q0 and q1. Lane 3 of mux41 retimes} 100 5620 0 0 0.2 0.2 {}
T {on k1 (q3 in main, q2 in post), so their hold sets a lower bound, where lane 0's setup at k3 sets an upper one.} 100 5650 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 5700 0 0 {name=Mq3d0n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 5670 0 1 {name=l400 lab=q3_d1}
C {devices/lab_pin.sym} 280 5700 0 0 {name=l401 lab=q3_mux}
C {devices/lab_pin.sym} 320 5730 0 1 {name=l402 lab=vss}
C {devices/lab_pin.sym} 320 5700 0 1 {name=l403 lab=vss}
C {devices/pmos4.sym} 820 5700 0 0 {name=Mq3d0p model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 5730 0 1 {name=l404 lab=q3_d1}
C {devices/lab_pin.sym} 800 5700 0 0 {name=l405 lab=q3_mux}
C {devices/lab_pin.sym} 840 5670 0 1 {name=l406 lab=vdd}
C {devices/lab_pin.sym} 840 5700 0 1 {name=l407 lab=vdd}
C {devices/capa.sym} 1340 5700 0 0 {name=Cwq3d0 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 5670 0 0 {name=l408 lab=q3_d1}
C {devices/lab_pin.sym} 1340 5730 0 0 {name=l409 lab=vss}
C {devices/nmos4.sym} 300 5920 0 0 {name=Mq3d1n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 5890 0 1 {name=l410 lab=q3_d2}
C {devices/lab_pin.sym} 280 5920 0 0 {name=l411 lab=q3_d1}
C {devices/lab_pin.sym} 320 5950 0 1 {name=l412 lab=vss}
C {devices/lab_pin.sym} 320 5920 0 1 {name=l413 lab=vss}
C {devices/pmos4.sym} 820 5920 0 0 {name=Mq3d1p model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 5950 0 1 {name=l414 lab=q3_d2}
C {devices/lab_pin.sym} 800 5920 0 0 {name=l415 lab=q3_d1}
C {devices/lab_pin.sym} 840 5890 0 1 {name=l416 lab=vdd}
C {devices/lab_pin.sym} 840 5920 0 1 {name=l417 lab=vdd}
C {devices/capa.sym} 1340 5920 0 0 {name=Cwq3d1 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 5890 0 0 {name=l418 lab=q3_d2}
C {devices/lab_pin.sym} 1340 5950 0 0 {name=l419 lab=vss}
C {devices/nmos4.sym} 300 6140 0 0 {name=Mq3d2n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 6110 0 1 {name=l420 lab=q3_d3}
C {devices/lab_pin.sym} 280 6140 0 0 {name=l421 lab=q3_d2}
C {devices/lab_pin.sym} 320 6170 0 1 {name=l422 lab=vss}
C {devices/lab_pin.sym} 320 6140 0 1 {name=l423 lab=vss}
C {devices/pmos4.sym} 820 6140 0 0 {name=Mq3d2p model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 6170 0 1 {name=l424 lab=q3_d3}
C {devices/lab_pin.sym} 800 6140 0 0 {name=l425 lab=q3_d2}
C {devices/lab_pin.sym} 840 6110 0 1 {name=l426 lab=vdd}
C {devices/lab_pin.sym} 840 6140 0 1 {name=l427 lab=vdd}
C {devices/capa.sym} 1340 6140 0 0 {name=Cwq3d2 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 6110 0 0 {name=l428 lab=q3_d3}
C {devices/lab_pin.sym} 1340 6170 0 0 {name=l429 lab=vss}
C {devices/nmos4.sym} 300 6360 0 0 {name=Mq3d3n model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 320 6330 0 1 {name=l430 lab=q3}
C {devices/lab_pin.sym} 280 6360 0 0 {name=l431 lab=q3_d3}
C {devices/lab_pin.sym} 320 6390 0 1 {name=l432 lab=vss}
C {devices/lab_pin.sym} 320 6360 0 1 {name=l433 lab=vss}
C {devices/pmos4.sym} 820 6360 0 0 {name=Mq3d3p model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 840 6390 0 1 {name=l434 lab=q3}
C {devices/lab_pin.sym} 800 6360 0 0 {name=l435 lab=q3_d3}
C {devices/lab_pin.sym} 840 6330 0 1 {name=l436 lab=vdd}
C {devices/lab_pin.sym} 840 6360 0 1 {name=l437 lab=vdd}
C {devices/nmos4.sym} 300 6600 0 0 {name=Mq2d0n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 6570 0 1 {name=l438 lab=q2_d1}
C {devices/lab_pin.sym} 280 6600 0 0 {name=l439 lab=q2_mux}
C {devices/lab_pin.sym} 320 6630 0 1 {name=l440 lab=vss}
C {devices/lab_pin.sym} 320 6600 0 1 {name=l441 lab=vss}
T {2/3 fins, lane 2 delay stage 1 of 4} 360 6530 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 6600 0 0 {name=Mq2d0p model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 6570 0 1 {name=l442 lab=vdd}
C {devices/lab_pin.sym} 800 6600 0 0 {name=l443 lab=q2_mux}
C {devices/lab_pin.sym} 840 6630 0 1 {name=l444 lab=q2_d1}
C {devices/lab_pin.sym} 840 6600 0 1 {name=l445 lab=vdd}
T {2/3 fins, lane 2 delay stage 1 of 4} 880 6530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1340 6600 0 0 {name=Cwq2d0 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 6570 0 0 {name=l446 lab=q2_d1}
C {devices/lab_pin.sym} 1340 6630 0 0 {name=l447 lab=vss}
C {devices/nmos4.sym} 300 6820 0 0 {name=Mq2d1n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 6790 0 1 {name=l448 lab=q2_d2}
C {devices/lab_pin.sym} 280 6820 0 0 {name=l449 lab=q2_d1}
C {devices/lab_pin.sym} 320 6850 0 1 {name=l450 lab=vss}
C {devices/lab_pin.sym} 320 6820 0 1 {name=l451 lab=vss}
T {2/3 fins, lane 2 delay stage 2 of 4} 360 6750 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 6820 0 0 {name=Mq2d1p model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 6790 0 1 {name=l452 lab=vdd}
C {devices/lab_pin.sym} 800 6820 0 0 {name=l453 lab=q2_d1}
C {devices/lab_pin.sym} 840 6850 0 1 {name=l454 lab=q2_d2}
C {devices/lab_pin.sym} 840 6820 0 1 {name=l455 lab=vdd}
T {2/3 fins, lane 2 delay stage 2 of 4} 880 6750 0 0 0.2 0.2 {}
C {devices/capa.sym} 1340 6820 0 0 {name=Cwq2d1 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 6790 0 0 {name=l456 lab=q2_d2}
C {devices/lab_pin.sym} 1340 6850 0 0 {name=l457 lab=vss}
C {devices/nmos4.sym} 300 7040 0 0 {name=Mq2d2n model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 7010 0 1 {name=l458 lab=q2_d3}
C {devices/lab_pin.sym} 280 7040 0 0 {name=l459 lab=q2_d2}
C {devices/lab_pin.sym} 320 7070 0 1 {name=l460 lab=vss}
C {devices/lab_pin.sym} 320 7040 0 1 {name=l461 lab=vss}
T {2/3 fins, lane 2 delay stage 3 of 4} 360 6970 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 7040 0 0 {name=Mq2d2p model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 7010 0 1 {name=l462 lab=vdd}
C {devices/lab_pin.sym} 800 7040 0 0 {name=l463 lab=q2_d2}
C {devices/lab_pin.sym} 840 7070 0 1 {name=l464 lab=q2_d3}
C {devices/lab_pin.sym} 840 7040 0 1 {name=l465 lab=vdd}
T {2/3 fins, lane 2 delay stage 3 of 4} 880 6970 0 0 0.2 0.2 {}
C {devices/capa.sym} 1340 7040 0 0 {name=Cwq2d2 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 7010 0 0 {name=l466 lab=q2_d3}
C {devices/lab_pin.sym} 1340 7070 0 0 {name=l467 lab=vss}
C {devices/nmos4.sym} 300 7260 0 0 {name=Mq2d3n model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 320 7230 0 1 {name=l468 lab=q2}
C {devices/lab_pin.sym} 280 7260 0 0 {name=l469 lab=q2_d3}
C {devices/lab_pin.sym} 320 7290 0 1 {name=l470 lab=vss}
C {devices/lab_pin.sym} 320 7260 0 1 {name=l471 lab=vss}
T {3/4 fins, lane 2 delay stage 4 of 4} 360 7190 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 7260 0 0 {name=Mq2d3p model=pmos_lvt w=1 l=20n extra="nfin=4" m=1}
C {devices/lab_pin.sym} 840 7230 0 1 {name=l472 lab=vdd}
C {devices/lab_pin.sym} 800 7260 0 0 {name=l473 lab=q2_d3}
C {devices/lab_pin.sym} 840 7290 0 1 {name=l474 lab=q2}
C {devices/lab_pin.sym} 840 7260 0 1 {name=l475 lab=vdd}
T {3/4 fins, lane 2 delay stage 4 of 4} 880 7190 0 0 0.2 0.2 {}
