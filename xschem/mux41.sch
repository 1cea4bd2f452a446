v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=q0}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=q1}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=q2}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=q3}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=k0}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=k1}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=k2}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=k3}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=kb0}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=kb1}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=kb2}
C {devices/ipin.sym} 0 440 0 0 {name=p12 lab=kb3}
C {devices/opin.sym} 0 480 0 0 {name=p13 lab=out}
C {devices/opin.sym} 0 520 0 0 {name=p14 lab=outb}
C {devices/iopin.sym} 0 560 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} 0 600 0 0 {name=p16 lab=vss}
C {devices/pmos4.sym} 300 760 0 0 {name=Mm01 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 790 0 1 {name=l1 lab=m0_pu}
C {devices/lab_pin.sym} 280 760 0 0 {name=l2 lab=q0}
C {devices/lab_pin.sym} 320 730 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 760 0 1 {name=l4 lab=vdd}
T {2 fins, master of the lane 0 retiming flop, open while k3 is low, light load on q0} 360 690 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 760 0 0 {name=Mm02 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 790 0 1 {name=l5 lab=master0}
C {devices/lab_pin.sym} 800 760 0 0 {name=l6 lab=k3}
C {devices/lab_pin.sym} 840 730 0 1 {name=l7 lab=m0_pu}
C {devices/lab_pin.sym} 840 760 0 1 {name=l8 lab=vdd}
T {2 fins, master of the lane 0 retiming flop, open while k3 is low, light load on q0} 880 690 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 760 0 0 {name=Mm03 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 730 0 1 {name=l9 lab=master0}
C {devices/lab_pin.sym} 1320 760 0 0 {name=l10 lab=kb3}
C {devices/lab_pin.sym} 1360 790 0 1 {name=l11 lab=m0_pd}
C {devices/lab_pin.sym} 1360 760 0 1 {name=l12 lab=vss}
T {2 fins, master of the lane 0 retiming flop, open while k3 is low, light load on q0} 1400 690 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 760 0 0 {name=Mm04 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 730 0 1 {name=l13 lab=m0_pd}
C {devices/lab_pin.sym} 1840 760 0 0 {name=l14 lab=q0}
C {devices/lab_pin.sym} 1880 790 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1880 760 0 1 {name=l16 lab=vss}
T {2 fins, master of the lane 0 retiming flop, open while k3 is low, light load on q0} 1920 690 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 980 0 0 {name=Ms01 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l17 lab=s0_pu}
C {devices/lab_pin.sym} 280 980 0 0 {name=l18 lab=master0}
C {devices/lab_pin.sym} 320 950 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 980 0 1 {name=l20 lab=vdd}
T {2 fins, slave, lane 0 changes on the rising k3} 360 910 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 980 0 0 {name=Ms02 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 1010 0 1 {name=l21 lab=retimed0}
C {devices/lab_pin.sym} 800 980 0 0 {name=l22 lab=kb3}
C {devices/lab_pin.sym} 840 950 0 1 {name=l23 lab=s0_pu}
C {devices/lab_pin.sym} 840 980 0 1 {name=l24 lab=vdd}
T {2 fins, slave, lane 0 changes on the rising k3} 880 910 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 980 0 0 {name=Ms03 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 950 0 1 {name=l25 lab=retimed0}
C {devices/lab_pin.sym} 1320 980 0 0 {name=l26 lab=k3}
C {devices/lab_pin.sym} 1360 1010 0 1 {name=l27 lab=s0_pd}
C {devices/lab_pin.sym} 1360 980 0 1 {name=l28 lab=vss}
T {2 fins, slave, lane 0 changes on the rising k3} 1400 910 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 980 0 0 {name=Ms04 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 950 0 1 {name=l29 lab=s0_pd}
C {devices/lab_pin.sym} 1840 980 0 0 {name=l30 lab=master0}
C {devices/lab_pin.sym} 1880 1010 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1880 980 0 1 {name=l32 lab=vss}
T {2 fins, slave, lane 0 changes on the rising k3} 1920 910 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1200 0 0 {name=Mm11 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l33 lab=m1_pu}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l34 lab=q1}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l36 lab=vdd}
T {2 fins, master of the lane 1 retiming flop, open while k0 is low, light load on q1} 360 1130 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1200 0 0 {name=Mm12 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l37 lab=master1}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l38 lab=k0}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l39 lab=m1_pu}
C {devices/lab_pin.sym} 840 1200 0 1 {name=l40 lab=vdd}
T {2 fins, master of the lane 1 retiming flop, open while k0 is low, light load on q1} 880 1130 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1200 0 0 {name=Mm13 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 1170 0 1 {name=l41 lab=master1}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l42 lab=kb0}
C {devices/lab_pin.sym} 1360 1230 0 1 {name=l43 lab=m1_pd}
C {devices/lab_pin.sym} 1360 1200 0 1 {name=l44 lab=vss}
T {2 fins, master of the lane 1 retiming flop, open while k0 is low, light load on q1} 1400 1130 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 1200 0 0 {name=Mm14 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 1170 0 1 {name=l45 lab=m1_pd}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l46 lab=q1}
C {devices/lab_pin.sym} 1880 1230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1880 1200 0 1 {name=l48 lab=vss}
T {2 fins, master of the lane 1 retiming flop, open while k0 is low, light load on q1} 1920 1130 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1420 0 0 {name=Ms11 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l49 lab=s1_pu}
C {devices/lab_pin.sym} 280 1420 0 0 {name=l50 lab=master1}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l52 lab=vdd}
T {2 fins, slave, lane 1 changes on the rising k0} 360 1350 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1420 0 0 {name=Ms12 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 1450 0 1 {name=l53 lab=retimed1}
C {devices/lab_pin.sym} 800 1420 0 0 {name=l54 lab=kb0}
C {devices/lab_pin.sym} 840 1390 0 1 {name=l55 lab=s1_pu}
C {devices/lab_pin.sym} 840 1420 0 1 {name=l56 lab=vdd}
T {2 fins, slave, lane 1 changes on the rising k0} 880 1350 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1420 0 0 {name=Ms13 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 1390 0 1 {name=l57 lab=retimed1}
C {devices/lab_pin.sym} 1320 1420 0 0 {name=l58 lab=k0}
C {devices/lab_pin.sym} 1360 1450 0 1 {name=l59 lab=s1_pd}
C {devices/lab_pin.sym} 1360 1420 0 1 {name=l60 lab=vss}
T {2 fins, slave, lane 1 changes on the rising k0} 1400 1350 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 1420 0 0 {name=Ms14 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 1390 0 1 {name=l61 lab=s1_pd}
C {devices/lab_pin.sym} 1840 1420 0 0 {name=l62 lab=master1}
C {devices/lab_pin.sym} 1880 1450 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1880 1420 0 1 {name=l64 lab=vss}
T {2 fins, slave, lane 1 changes on the rising k0} 1920 1350 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1640 0 0 {name=Mm21 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l65 lab=m2_pu}
C {devices/lab_pin.sym} 280 1640 0 0 {name=l66 lab=q2}
C {devices/lab_pin.sym} 320 1610 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 320 1640 0 1 {name=l68 lab=vdd}
T {2 fins, master of the lane 2 retiming flop, open while kb2 is low, light load on q2} 360 1570 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1640 0 0 {name=Mm22 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 1670 0 1 {name=l69 lab=master2}
C {devices/lab_pin.sym} 800 1640 0 0 {name=l70 lab=kb2}
C {devices/lab_pin.sym} 840 1610 0 1 {name=l71 lab=m2_pu}
C {devices/lab_pin.sym} 840 1640 0 1 {name=l72 lab=vdd}
T {2 fins, master of the lane 2 retiming flop, open while kb2 is low, light load on q2} 880 1570 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1640 0 0 {name=Mm23 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 1610 0 1 {name=l73 lab=master2}
C {devices/lab_pin.sym} 1320 1640 0 0 {name=l74 lab=k2}
C {devices/lab_pin.sym} 1360 1670 0 1 {name=l75 lab=m2_pd}
C {devices/lab_pin.sym} 1360 1640 0 1 {name=l76 lab=vss}
T {2 fins, master of the lane 2 retiming flop, open while kb2 is low, light load on q2} 1400 1570 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 1640 0 0 {name=Mm24 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 1610 0 1 {name=l77 lab=m2_pd}
C {devices/lab_pin.sym} 1840 1640 0 0 {name=l78 lab=q2}
C {devices/lab_pin.sym} 1880 1670 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1880 1640 0 1 {name=l80 lab=vss}
T {2 fins, master of the lane 2 retiming flop, open while kb2 is low, light load on q2} 1920 1570 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1860 0 0 {name=Ms21 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 1890 0 1 {name=l81 lab=s2_pu}
C {devices/lab_pin.sym} 280 1860 0 0 {name=l82 lab=master2}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 320 1860 0 1 {name=l84 lab=vdd}
T {2 fins, slave, lane 2 changes on the rising kb2} 360 1790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1860 0 0 {name=Ms22 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 1890 0 1 {name=l85 lab=retimed2}
C {devices/lab_pin.sym} 800 1860 0 0 {name=l86 lab=k2}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l87 lab=s2_pu}
C {devices/lab_pin.sym} 840 1860 0 1 {name=l88 lab=vdd}
T {2 fins, slave, lane 2 changes on the rising kb2} 880 1790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1860 0 0 {name=Ms23 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 1830 0 1 {name=l89 lab=retimed2}
C {devices/lab_pin.sym} 1320 1860 0 0 {name=l90 lab=kb2}
C {devices/lab_pin.sym} 1360 1890 0 1 {name=l91 lab=s2_pd}
C {devices/lab_pin.sym} 1360 1860 0 1 {name=l92 lab=vss}
T {2 fins, slave, lane 2 changes on the rising kb2} 1400 1790 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 1860 0 0 {name=Ms24 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 1830 0 1 {name=l93 lab=s2_pd}
C {devices/lab_pin.sym} 1840 1860 0 0 {name=l94 lab=master2}
C {devices/lab_pin.sym} 1880 1890 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1880 1860 0 1 {name=l96 lab=vss}
T {2 fins, slave, lane 2 changes on the rising kb2} 1920 1790 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2080 0 0 {name=Mm31 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l97 lab=m3_pu}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l98 lab=q3}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l100 lab=vdd}
T {2 fins, master of the lane 3 retiming flop, open while k1 is low, light load on q3} 360 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 2080 0 0 {name=Mm32 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 2110 0 1 {name=l101 lab=master3}
C {devices/lab_pin.sym} 800 2080 0 0 {name=l102 lab=k1}
C {devices/lab_pin.sym} 840 2050 0 1 {name=l103 lab=m3_pu}
C {devices/lab_pin.sym} 840 2080 0 1 {name=l104 lab=vdd}
T {2 fins, master of the lane 3 retiming flop, open while k1 is low, light load on q3} 880 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 2080 0 0 {name=Mm33 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 2050 0 1 {name=l105 lab=master3}
C {devices/lab_pin.sym} 1320 2080 0 0 {name=l106 lab=kb1}
C {devices/lab_pin.sym} 1360 2110 0 1 {name=l107 lab=m3_pd}
C {devices/lab_pin.sym} 1360 2080 0 1 {name=l108 lab=vss}
T {2 fins, master of the lane 3 retiming flop, open while k1 is low, light load on q3} 1400 2010 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 2080 0 0 {name=Mm34 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 2050 0 1 {name=l109 lab=m3_pd}
C {devices/lab_pin.sym} 1840 2080 0 0 {name=l110 lab=q3}
C {devices/lab_pin.sym} 1880 2110 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1880 2080 0 1 {name=l112 lab=vss}
T {2 fins, master of the lane 3 retiming flop, open while k1 is low, light load on q3} 1920 2010 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2300 0 0 {name=Ms31 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 320 2330 0 1 {name=l113 lab=s3_pu}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l114 lab=master3}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 320 2300 0 1 {name=l116 lab=vdd}
T {2 fins, slave, lane 3 changes on the rising k1} 360 2230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 2300 0 0 {name=Ms32 model=pmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 840 2330 0 1 {name=l117 lab=retimed3}
C {devices/lab_pin.sym} 800 2300 0 0 {name=l118 lab=kb1}
C {devices/lab_pin.sym} 840 2270 0 1 {name=l119 lab=s3_pu}
C {devices/lab_pin.sym} 840 2300 0 1 {name=l120 lab=vdd}
T {2 fins, slave, lane 3 changes on the rising k1} 880 2230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 2300 0 0 {name=Ms33 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1360 2270 0 1 {name=l121 lab=retimed3}
C {devices/lab_pin.sym} 1320 2300 0 0 {name=l122 lab=k1}
C {devices/lab_pin.sym} 1360 2330 0 1 {name=l123 lab=s3_pd}
C {devices/lab_pin.sym} 1360 2300 0 1 {name=l124 lab=vss}
T {2 fins, slave, lane 3 changes on the rising k1} 1400 2230 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 2300 0 0 {name=Ms34 model=nmos_lvt w=1 l=20n extra="nfin=2" m=1}
C {devices/lab_pin.sym} 1880 2270 0 1 {name=l125 lab=s3_pd}
C {devices/lab_pin.sym} 1840 2300 0 0 {name=l126 lab=master3}
C {devices/lab_pin.sym} 1880 2330 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1880 2300 0 1 {name=l128 lab=vss}
T {2 fins, slave, lane 3 changes on the rising k1} 1920 2230 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2520 0 0 {name=Mt01 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 320 2550 0 1 {name=l129 lab=sel0_pu1}
C {devices/lab_pin.sym} 280 2520 0 0 {name=l130 lab=retimed0}
C {devices/lab_pin.sym} 320 2490 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 320 2520 0 1 {name=l132 lab=vdd}
T {8 fins in a stack of three, lane 0 drives the line while k0 is high and k1 is low} 360 2450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 2520 0 0 {name=Mt02 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 840 2550 0 1 {name=l133 lab=sel0_pu2}
C {devices/lab_pin.sym} 800 2520 0 0 {name=l134 lab=k1}
C {devices/lab_pin.sym} 840 2490 0 1 {name=l135 lab=sel0_pu1}
C {devices/lab_pin.sym} 840 2520 0 1 {name=l136 lab=vdd}
T {8 fins in a stack of three, lane 0 drives the line while k0 is high and k1 is low} 880 2450 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1340 2520 0 0 {name=Mt03 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1360 2550 0 1 {name=l137 lab=line}
C {devices/lab_pin.sym} 1320 2520 0 0 {name=l138 lab=kb0}
C {devices/lab_pin.sym} 1360 2490 0 1 {name=l139 lab=sel0_pu2}
C {devices/lab_pin.sym} 1360 2520 0 1 {name=l140 lab=vdd}
T {8 fins in a stack of three, lane 0 drives the line while k0 is high and k1 is low} 1400 2450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 2520 0 0 {name=Mt04 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 1880 2490 0 1 {name=l141 lab=line}
C {devices/lab_pin.sym} 1840 2520 0 0 {name=l142 lab=k0}
C {devices/lab_pin.sym} 1880 2550 0 1 {name=l143 lab=sel0_pd2}
C {devices/lab_pin.sym} 1880 2520 0 1 {name=l144 lab=vss}
T {6 fins in a stack of three, lane 0 drives the line while k0 is high and k1 is low} 1920 2450 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 2740 0 0 {name=Mt05 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 320 2710 0 1 {name=l145 lab=sel0_pd2}
C {devices/lab_pin.sym} 280 2740 0 0 {name=l146 lab=kb1}
C {devices/lab_pin.sym} 320 2770 0 1 {name=l147 lab=sel0_pd1}
C {devices/lab_pin.sym} 320 2740 0 1 {name=l148 lab=vss}
T {6 fins in a stack of three, lane 0 drives the line while k0 is high and k1 is low} 360 2670 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 820 2740 0 0 {name=Mt06 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 840 2710 0 1 {name=l149 lab=sel0_pd1}
C {devices/lab_pin.sym} 800 2740 0 0 {name=l150 lab=retimed0}
C {devices/lab_pin.sym} 840 2770 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 840 2740 0 1 {name=l152 lab=vss}
T {6 fins in a stack of three, lane 0 drives the line while k0 is high and k1 is low} 880 2670 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1340 2740 0 0 {name=Mt11 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1360 2770 0 1 {name=l153 lab=sel1_pu1}
C {devices/lab_pin.sym} 1320 2740 0 0 {name=l154 lab=retimed1}
C {devices/lab_pin.sym} 1360 2710 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1360 2740 0 1 {name=l156 lab=vdd}
T {8 fins in a stack of three, lane 1 drives the line while k1 is high and k2 is low} 1400 2670 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 2740 0 0 {name=Mt12 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1880 2770 0 1 {name=l157 lab=sel1_pu2}
C {devices/lab_pin.sym} 1840 2740 0 0 {name=l158 lab=k2}
C {devices/lab_pin.sym} 1880 2710 0 1 {name=l159 lab=sel1_pu1}
C {devices/lab_pin.sym} 1880 2740 0 1 {name=l160 lab=vdd}
T {8 fins in a stack of three, lane 1 drives the line while k1 is high and k2 is low} 1920 2670 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2960 0 0 {name=Mt13 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 320 2990 0 1 {name=l161 lab=line}
C {devices/lab_pin.sym} 280 2960 0 0 {name=l162 lab=kb1}
C {devices/lab_pin.sym} 320 2930 0 1 {name=l163 lab=sel1_pu2}
C {devices/lab_pin.sym} 320 2960 0 1 {name=l164 lab=vdd}
T {8 fins in a stack of three, lane 1 drives the line while k1 is high and k2 is low} 360 2890 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 820 2960 0 0 {name=Mt14 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 840 2930 0 1 {name=l165 lab=line}
C {devices/lab_pin.sym} 800 2960 0 0 {name=l166 lab=k1}
C {devices/lab_pin.sym} 840 2990 0 1 {name=l167 lab=sel1_pd2}
C {devices/lab_pin.sym} 840 2960 0 1 {name=l168 lab=vss}
T {6 fins in a stack of three, lane 1 drives the line while k1 is high and k2 is low} 880 2890 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 2960 0 0 {name=Mt15 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 1360 2930 0 1 {name=l169 lab=sel1_pd2}
C {devices/lab_pin.sym} 1320 2960 0 0 {name=l170 lab=kb2}
C {devices/lab_pin.sym} 1360 2990 0 1 {name=l171 lab=sel1_pd1}
C {devices/lab_pin.sym} 1360 2960 0 1 {name=l172 lab=vss}
T {6 fins in a stack of three, lane 1 drives the line while k1 is high and k2 is low} 1400 2890 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 2960 0 0 {name=Mt16 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 1880 2930 0 1 {name=l173 lab=sel1_pd1}
C {devices/lab_pin.sym} 1840 2960 0 0 {name=l174 lab=retimed1}
C {devices/lab_pin.sym} 1880 2990 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1880 2960 0 1 {name=l176 lab=vss}
T {6 fins in a stack of three, lane 1 drives the line while k1 is high and k2 is low} 1920 2890 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 3180 0 0 {name=Mt21 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 320 3210 0 1 {name=l177 lab=sel2_pu1}
C {devices/lab_pin.sym} 280 3180 0 0 {name=l178 lab=retimed2}
C {devices/lab_pin.sym} 320 3150 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 320 3180 0 1 {name=l180 lab=vdd}
T {8 fins in a stack of three, lane 2 drives the line while k2 is high and k3 is low} 360 3110 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 3180 0 0 {name=Mt22 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 840 3210 0 1 {name=l181 lab=sel2_pu2}
C {devices/lab_pin.sym} 800 3180 0 0 {name=l182 lab=k3}
C {devices/lab_pin.sym} 840 3150 0 1 {name=l183 lab=sel2_pu1}
C {devices/lab_pin.sym} 840 3180 0 1 {name=l184 lab=vdd}
T {8 fins in a stack of three, lane 2 drives the line while k2 is high and k3 is low} 880 3110 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1340 3180 0 0 {name=Mt23 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1360 3210 0 1 {name=l185 lab=line}
C {devices/lab_pin.sym} 1320 3180 0 0 {name=l186 lab=kb2}
C {devices/lab_pin.sym} 1360 3150 0 1 {name=l187 lab=sel2_pu2}
C {devices/lab_pin.sym} 1360 3180 0 1 {name=l188 lab=vdd}
T {8 fins in a stack of three, lane 2 drives the line while k2 is high and k3 is low} 1400 3110 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 3180 0 0 {name=Mt24 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 1880 3150 0 1 {name=l189 lab=line}
C {devices/lab_pin.sym} 1840 3180 0 0 {name=l190 lab=k2}
C {devices/lab_pin.sym} 1880 3210 0 1 {name=l191 lab=sel2_pd2}
C {devices/lab_pin.sym} 1880 3180 0 1 {name=l192 lab=vss}
T {6 fins in a stack of three, lane 2 drives the line while k2 is high and k3 is low} 1920 3110 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 3400 0 0 {name=Mt25 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 320 3370 0 1 {name=l193 lab=sel2_pd2}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l194 lab=kb3}
C {devices/lab_pin.sym} 320 3430 0 1 {name=l195 lab=sel2_pd1}
C {devices/lab_pin.sym} 320 3400 0 1 {name=l196 lab=vss}
T {6 fins in a stack of three, lane 2 drives the line while k2 is high and k3 is low} 360 3330 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 820 3400 0 0 {name=Mt26 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 840 3370 0 1 {name=l197 lab=sel2_pd1}
C {devices/lab_pin.sym} 800 3400 0 0 {name=l198 lab=retimed2}
C {devices/lab_pin.sym} 840 3430 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 840 3400 0 1 {name=l200 lab=vss}
T {6 fins in a stack of three, lane 2 drives the line while k2 is high and k3 is low} 880 3330 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1340 3400 0 0 {name=Mt31 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1360 3430 0 1 {name=l201 lab=sel3_pu1}
C {devices/lab_pin.sym} 1320 3400 0 0 {name=l202 lab=retimed3}
C {devices/lab_pin.sym} 1360 3370 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1360 3400 0 1 {name=l204 lab=vdd}
T {8 fins in a stack of three, lane 3 drives the line while k3 is high and k0 is low} 1400 3330 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 3400 0 0 {name=Mt32 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 1880 3430 0 1 {name=l205 lab=sel3_pu2}
C {devices/lab_pin.sym} 1840 3400 0 0 {name=l206 lab=k0}
C {devices/lab_pin.sym} 1880 3370 0 1 {name=l207 lab=sel3_pu1}
C {devices/lab_pin.sym} 1880 3400 0 1 {name=l208 lab=vdd}
T {8 fins in a stack of three, lane 3 drives the line while k3 is high and k0 is low} 1920 3330 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 3620 0 0 {name=Mt33 model=pmos_lvt w=1 l=20n extra="nfin=8" m=1}
C {devices/lab_pin.sym} 320 3650 0 1 {name=l209 lab=line}
C {devices/lab_pin.sym} 280 3620 0 0 {name=l210 lab=kb3}
C {devices/lab_pin.sym} 320 3590 0 1 {name=l211 lab=sel3_pu2}
C {devices/lab_pin.sym} 320 3620 0 1 {name=l212 lab=vdd}
T {8 fins in a stack of three, lane 3 drives the line while k3 is high and k0 is low} 360 3550 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 820 3620 0 0 {name=Mt34 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 840 3590 0 1 {name=l213 lab=line}
C {devices/lab_pin.sym} 800 3620 0 0 {name=l214 lab=k3}
C {devices/lab_pin.sym} 840 3650 0 1 {name=l215 lab=sel3_pd2}
C {devices/lab_pin.sym} 840 3620 0 1 {name=l216 lab=vss}
T {6 fins in a stack of three, lane 3 drives the line while k3 is high and k0 is low} 880 3550 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 3620 0 0 {name=Mt35 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 1360 3590 0 1 {name=l217 lab=sel3_pd2}
C {devices/lab_pin.sym} 1320 3620 0 0 {name=l218 lab=kb0}
C {devices/lab_pin.sym} 1360 3650 0 1 {name=l219 lab=sel3_pd1}
C {devices/lab_pin.sym} 1360 3620 0 1 {name=l220 lab=vss}
T {6 fins in a stack of three, lane 3 drives the line while k3 is high and k0 is low} 1400 3550 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1860 3620 0 0 {name=Mt36 model=nmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 1880 3590 0 1 {name=l221 lab=sel3_pd1}
C {devices/lab_pin.sym} 1840 3620 0 0 {name=l222 lab=retimed3}
C {devices/lab_pin.sym} 1880 3650 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1880 3620 0 1 {name=l224 lab=vss}
T {6 fins in a stack of three, lane 3 drives the line while k3 is high and k0 is low} 1920 3550 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 3840 0 0 {name=Mu1n model=nmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 320 3810 0 1 {name=l225 lab=data}
C {devices/lab_pin.sym} 280 3840 0 0 {name=l226 lab=line}
C {devices/lab_pin.sym} 320 3870 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 320 3840 0 1 {name=l228 lab=vss}
T {3/3 fins, light load on the shared select node} 360 3770 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 3840 0 0 {name=Mu1p model=pmos_lvt w=1 l=20n extra="nfin=3" m=1}
C {devices/lab_pin.sym} 840 3870 0 1 {name=l229 lab=data}
C {devices/lab_pin.sym} 800 3840 0 0 {name=l230 lab=line}
C {devices/lab_pin.sym} 840 3810 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 840 3840 0 1 {name=l232 lab=vdd}
T {3/3 fins, light load on the shared select node} 880 3770 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 3840 0 0 {name=Mu2n model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 1360 3810 0 1 {name=l233 lab=datab}
C {devices/lab_pin.sym} 1320 3840 0 0 {name=l234 lab=data}
C {devices/lab_pin.sym} 1360 3870 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1360 3840 0 1 {name=l236 lab=vss}
T {10/11 fins, drives the pass gate and u3} 1400 3770 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 3840 0 0 {name=Mu2p model=pmos_lvt w=1 l=20n extra="nfin=11" m=1}
C {devices/lab_pin.sym} 1880 3870 0 1 {name=l237 lab=datab}
C {devices/lab_pin.sym} 1840 3840 0 0 {name=l238 lab=data}
C {devices/lab_pin.sym} 1880 3810 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1880 3840 0 1 {name=l240 lab=vdd}
T {10/11 fins, drives the pass gate and u3} 1920 3770 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 4060 0 0 {name=Mu3n model=nmos_lvt w=1 l=20n extra="nfin=9" m=1}
C {devices/lab_pin.sym} 320 4030 0 1 {name=l241 lab=data_late}
C {devices/lab_pin.sym} 280 4060 0 0 {name=l242 lab=datab}
C {devices/lab_pin.sym} 320 4090 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 320 4060 0 1 {name=l244 lab=vss}
T {9/10 fins, drives the outb stage} 360 3990 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 4060 0 0 {name=Mu3p model=pmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 840 4090 0 1 {name=l245 lab=data_late}
C {devices/lab_pin.sym} 800 4060 0 0 {name=l246 lab=datab}
C {devices/lab_pin.sym} 840 4030 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 840 4060 0 1 {name=l248 lab=vdd}
T {9/10 fins, drives the outb stage} 880 3990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 4060 0 0 {name=Mu4 model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 1360 4030 0 1 {name=l249 lab=datab_late}
C {devices/lab_pin.sym} 1320 4060 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 1360 4090 0 1 {name=l251 lab=datab}
C {devices/lab_pin.sym} 1360 4060 0 1 {name=l252 lab=vss}
T {10 fins, pass gate with the delay of u3, aligns out and outb} 1400 3990 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 4060 0 0 {name=Mu5 model=pmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 1880 4090 0 1 {name=l253 lab=datab_late}
C {devices/lab_pin.sym} 1840 4060 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1880 4030 0 1 {name=l255 lab=datab}
C {devices/lab_pin.sym} 1880 4060 0 1 {name=l256 lab=vdd}
T {10 fins, pass gate with the delay of u3, aligns out and outb} 1920 3990 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 4280 0 0 {name=Mv1n model=nmos_lvt w=1 l=20n extra="nfin=30" m=1}
C {devices/lab_pin.sym} 320 4250 0 1 {name=l257 lab=out}
C {devices/lab_pin.sym} 280 4280 0 0 {name=l258 lab=datab_late}
C {devices/lab_pin.sym} 320 4310 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 320 4280 0 1 {name=l260 lab=vss}
T {30/35 fins, 32 predriver inputs with 20-80% edges within 15 ps at ss} 360 4210 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 4280 0 0 {name=Mv1p model=pmos_lvt w=1 l=20n extra="nfin=35" m=1}
C {devices/lab_pin.sym} 840 4310 0 1 {name=l261 lab=out}
C {devices/lab_pin.sym} 800 4280 0 0 {name=l262 lab=datab_late}
C {devices/lab_pin.sym} 840 4250 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 840 4280 0 1 {name=l264 lab=vdd}
T {30/35 fins, 32 predriver inputs with 20-80% edges within 15 ps at ss} 880 4210 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 4280 0 0 {name=Mv2n model=nmos_lvt w=1 l=20n extra="nfin=30" m=1}
C {devices/lab_pin.sym} 1360 4250 0 1 {name=l265 lab=outb}
C {devices/lab_pin.sym} 1320 4280 0 0 {name=l266 lab=data_late}
C {devices/lab_pin.sym} 1360 4310 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 1360 4280 0 1 {name=l268 lab=vss}
T {30/35 fins, 32 predriver inputs with 20-80% edges within 15 ps at ss} 1400 4210 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 4280 0 0 {name=Mv2p model=pmos_lvt w=1 l=20n extra="nfin=35" m=1}
C {devices/lab_pin.sym} 1880 4310 0 1 {name=l269 lab=outb}
C {devices/lab_pin.sym} 1840 4280 0 0 {name=l270 lab=data_late}
C {devices/lab_pin.sym} 1880 4250 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 1880 4280 0 1 {name=l272 lab=vdd}
T {30/35 fins, 32 predriver inputs with 20-80% edges within 15 ps at ss} 1920 4210 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 4620 0 0 {name=Cw1 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 4590 0 0 {name=l273 lab=m0_pu}
C {devices/lab_pin.sym} 300 4650 0 0 {name=l274 lab=vss}
C {devices/capa.sym} 560 4620 0 0 {name=Cw2 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 4590 0 0 {name=l275 lab=master0}
C {devices/lab_pin.sym} 560 4650 0 0 {name=l276 lab=vss}
C {devices/capa.sym} 820 4620 0 0 {name=Cw3 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 4590 0 0 {name=l277 lab=m0_pd}
C {devices/lab_pin.sym} 820 4650 0 0 {name=l278 lab=vss}
C {devices/capa.sym} 1080 4620 0 0 {name=Cw4 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 4590 0 0 {name=l279 lab=s0_pu}
C {devices/lab_pin.sym} 1080 4650 0 0 {name=l280 lab=vss}
C {devices/capa.sym} 1340 4620 0 0 {name=Cw5 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 4590 0 0 {name=l281 lab=retimed0}
C {devices/lab_pin.sym} 1340 4650 0 0 {name=l282 lab=vss}
C {devices/capa.sym} 1600 4620 0 0 {name=Cw6 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 4590 0 0 {name=l283 lab=s0_pd}
C {devices/lab_pin.sym} 1600 4650 0 0 {name=l284 lab=vss}
C {devices/capa.sym} 1860 4620 0 0 {name=Cw7 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 4590 0 0 {name=l285 lab=m1_pu}
C {devices/lab_pin.sym} 1860 4650 0 0 {name=l286 lab=vss}
C {devices/capa.sym} 2120 4620 0 0 {name=Cw8 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 4590 0 0 {name=l287 lab=master1}
C {devices/lab_pin.sym} 2120 4650 0 0 {name=l288 lab=vss}
C {devices/capa.sym} 300 4820 0 0 {name=Cw9 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 4790 0 0 {name=l289 lab=m1_pd}
C {devices/lab_pin.sym} 300 4850 0 0 {name=l290 lab=vss}
C {devices/capa.sym} 560 4820 0 0 {name=Cw10 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 4790 0 0 {name=l291 lab=s1_pu}
C {devices/lab_pin.sym} 560 4850 0 0 {name=l292 lab=vss}
C {devices/capa.sym} 820 4820 0 0 {name=Cw11 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 4790 0 0 {name=l293 lab=retimed1}
C {devices/lab_pin.sym} 820 4850 0 0 {name=l294 lab=vss}
C {devices/capa.sym} 1080 4820 0 0 {name=Cw12 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 4790 0 0 {name=l295 lab=s1_pd}
C {devices/lab_pin.sym} 1080 4850 0 0 {name=l296 lab=vss}
C {devices/capa.sym} 1340 4820 0 0 {name=Cw13 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 4790 0 0 {name=l297 lab=m2_pu}
C {devices/lab_pin.sym} 1340 4850 0 0 {name=l298 lab=vss}
C {devices/capa.sym} 1600 4820 0 0 {name=Cw14 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 4790 0 0 {name=l299 lab=master2}
C {devices/lab_pin.sym} 1600 4850 0 0 {name=l300 lab=vss}
C {devices/capa.sym} 1860 4820 0 0 {name=Cw15 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 4790 0 0 {name=l301 lab=m2_pd}
C {devices/lab_pin.sym} 1860 4850 0 0 {name=l302 lab=vss}
C {devices/capa.sym} 2120 4820 0 0 {name=Cw16 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 4790 0 0 {name=l303 lab=s2_pu}
C {devices/lab_pin.sym} 2120 4850 0 0 {name=l304 lab=vss}
C {devices/capa.sym} 300 5020 0 0 {name=Cw17 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 4990 0 0 {name=l305 lab=retimed2}
C {devices/lab_pin.sym} 300 5050 0 0 {name=l306 lab=vss}
C {devices/capa.sym} 560 5020 0 0 {name=Cw18 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 4990 0 0 {name=l307 lab=s2_pd}
C {devices/lab_pin.sym} 560 5050 0 0 {name=l308 lab=vss}
C {devices/capa.sym} 820 5020 0 0 {name=Cw19 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 4990 0 0 {name=l309 lab=m3_pu}
C {devices/lab_pin.sym} 820 5050 0 0 {name=l310 lab=vss}
C {devices/capa.sym} 1080 5020 0 0 {name=Cw20 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 4990 0 0 {name=l311 lab=master3}
C {devices/lab_pin.sym} 1080 5050 0 0 {name=l312 lab=vss}
C {devices/capa.sym} 1340 5020 0 0 {name=Cw21 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 4990 0 0 {name=l313 lab=m3_pd}
C {devices/lab_pin.sym} 1340 5050 0 0 {name=l314 lab=vss}
C {devices/capa.sym} 1600 5020 0 0 {name=Cw22 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 4990 0 0 {name=l315 lab=s3_pu}
C {devices/lab_pin.sym} 1600 5050 0 0 {name=l316 lab=vss}
C {devices/capa.sym} 1860 5020 0 0 {name=Cw23 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 4990 0 0 {name=l317 lab=retimed3}
C {devices/lab_pin.sym} 1860 5050 0 0 {name=l318 lab=vss}
C {devices/capa.sym} 2120 5020 0 0 {name=Cw24 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 4990 0 0 {name=l319 lab=s3_pd}
C {devices/lab_pin.sym} 2120 5050 0 0 {name=l320 lab=vss}
C {devices/capa.sym} 300 5220 0 0 {name=Cw25 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 5190 0 0 {name=l321 lab=sel0_pu1}
C {devices/lab_pin.sym} 300 5250 0 0 {name=l322 lab=vss}
C {devices/capa.sym} 560 5220 0 0 {name=Cw26 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 5190 0 0 {name=l323 lab=sel0_pu2}
C {devices/lab_pin.sym} 560 5250 0 0 {name=l324 lab=vss}
C {devices/capa.sym} 820 5220 0 0 {name=Cw27 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 5190 0 0 {name=l325 lab=line}
C {devices/lab_pin.sym} 820 5250 0 0 {name=l326 lab=vss}
C {devices/capa.sym} 1080 5220 0 0 {name=Cw28 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 5190 0 0 {name=l327 lab=sel0_pd2}
C {devices/lab_pin.sym} 1080 5250 0 0 {name=l328 lab=vss}
C {devices/capa.sym} 1340 5220 0 0 {name=Cw29 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 5190 0 0 {name=l329 lab=sel0_pd1}
C {devices/lab_pin.sym} 1340 5250 0 0 {name=l330 lab=vss}
C {devices/capa.sym} 1600 5220 0 0 {name=Cw30 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 5190 0 0 {name=l331 lab=sel1_pu1}
C {devices/lab_pin.sym} 1600 5250 0 0 {name=l332 lab=vss}
C {devices/capa.sym} 1860 5220 0 0 {name=Cw31 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 5190 0 0 {name=l333 lab=sel1_pu2}
C {devices/lab_pin.sym} 1860 5250 0 0 {name=l334 lab=vss}
C {devices/capa.sym} 2120 5220 0 0 {name=Cw32 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 5190 0 0 {name=l335 lab=sel1_pd2}
C {devices/lab_pin.sym} 2120 5250 0 0 {name=l336 lab=vss}
C {devices/capa.sym} 300 5420 0 0 {name=Cw33 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 5390 0 0 {name=l337 lab=sel1_pd1}
C {devices/lab_pin.sym} 300 5450 0 0 {name=l338 lab=vss}
C {devices/capa.sym} 560 5420 0 0 {name=Cw34 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 5390 0 0 {name=l339 lab=sel2_pu1}
C {devices/lab_pin.sym} 560 5450 0 0 {name=l340 lab=vss}
C {devices/capa.sym} 820 5420 0 0 {name=Cw35 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 5390 0 0 {name=l341 lab=sel2_pu2}
C {devices/lab_pin.sym} 820 5450 0 0 {name=l342 lab=vss}
C {devices/capa.sym} 1080 5420 0 0 {name=Cw36 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 5390 0 0 {name=l343 lab=sel2_pd2}
C {devices/lab_pin.sym} 1080 5450 0 0 {name=l344 lab=vss}
C {devices/capa.sym} 1340 5420 0 0 {name=Cw37 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 5390 0 0 {name=l345 lab=sel2_pd1}
C {devices/lab_pin.sym} 1340 5450 0 0 {name=l346 lab=vss}
C {devices/capa.sym} 1600 5420 0 0 {name=Cw38 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 5390 0 0 {name=l347 lab=sel3_pu1}
C {devices/lab_pin.sym} 1600 5450 0 0 {name=l348 lab=vss}
C {devices/capa.sym} 1860 5420 0 0 {name=Cw39 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 5390 0 0 {name=l349 lab=sel3_pu2}
C {devices/lab_pin.sym} 1860 5450 0 0 {name=l350 lab=vss}
C {devices/capa.sym} 2120 5420 0 0 {name=Cw40 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 5390 0 0 {name=l351 lab=sel3_pd2}
C {devices/lab_pin.sym} 2120 5450 0 0 {name=l352 lab=vss}
C {devices/capa.sym} 300 5620 0 0 {name=Cw41 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 5590 0 0 {name=l353 lab=sel3_pd1}
C {devices/lab_pin.sym} 300 5650 0 0 {name=l354 lab=vss}
C {devices/capa.sym} 560 5620 0 0 {name=Cw42 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 5590 0 0 {name=l355 lab=data}
C {devices/lab_pin.sym} 560 5650 0 0 {name=l356 lab=vss}
C {devices/capa.sym} 820 5620 0 0 {name=Cw43 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 5590 0 0 {name=l357 lab=datab}
C {devices/lab_pin.sym} 820 5650 0 0 {name=l358 lab=vss}
C {devices/capa.sym} 1080 5620 0 0 {name=Cw44 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 5590 0 0 {name=l359 lab=data_late}
C {devices/lab_pin.sym} 1080 5650 0 0 {name=l360 lab=vss}
C {devices/capa.sym} 1340 5620 0 0 {name=Cw45 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 5590 0 0 {name=l361 lab=datab_late}
C {devices/lab_pin.sym} 1340 5650 0 0 {name=l362 lab=vss}
C {devices/capa.sym} 1600 5620 0 0 {name=Cw46 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 5590 0 0 {name=l363 lab=out}
C {devices/lab_pin.sym} 1600 5650 0 0 {name=l364 lab=vss}
C {devices/capa.sym} 1860 5620 0 0 {name=Cw47 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 5590 0 0 {name=l365 lab=outb}
C {devices/lab_pin.sym} 1860 5650 0 0 {name=l366 lab=vss}
