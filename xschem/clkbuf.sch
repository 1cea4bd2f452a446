v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=ck0}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=ck90}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=ck180}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=ck270}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=k0}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=k1}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=k2}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=k3}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=kb0}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=kb1}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=kb2}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=kb3}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} 0 520 0 0 {name=p14 lab=vss}
C {devices/nmos4.sym} 300 680 0 0 {name=Min0n model=nmos_lvt w=1 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 320 650 0 1 {name=l1 lab=ck0b}
C {devices/lab_pin.sym} 280 680 0 0 {name=l2 lab=ck0}
C {devices/lab_pin.sym} 320 710 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 680 0 1 {name=l4 lab=vss}
T {5/6 fins, isolates the bench phase and drives two output stages} 360 610 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 680 0 0 {name=Min0p model=pmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 840 710 0 1 {name=l5 lab=ck0b}
C {devices/lab_pin.sym} 800 680 0 0 {name=l6 lab=ck0}
C {devices/lab_pin.sym} 840 650 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 840 680 0 1 {name=l8 lab=vdd}
T {5/6 fins, isolates the bench phase and drives two output stages} 880 610 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 680 0 0 {name=Min1n model=nmos_lvt w=1 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 1360 650 0 1 {name=l9 lab=ck90b}
C {devices/lab_pin.sym} 1320 680 0 0 {name=l10 lab=ck90}
C {devices/lab_pin.sym} 1360 710 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1360 680 0 1 {name=l12 lab=vss}
T {5/6 fins, isolates the bench phase and drives two output stages} 1400 610 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 680 0 0 {name=Min1p model=pmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 1880 710 0 1 {name=l13 lab=ck90b}
C {devices/lab_pin.sym} 1840 680 0 0 {name=l14 lab=ck90}
C {devices/lab_pin.sym} 1880 650 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1880 680 0 1 {name=l16 lab=vdd}
T {5/6 fins, isolates the bench phase and drives two output stages} 1920 610 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 900 0 0 {name=Min2n model=nmos_lvt w=1 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 320 870 0 1 {name=l17 lab=ck180b}
C {devices/lab_pin.sym} 280 900 0 0 {name=l18 lab=ck180}
C {devices/lab_pin.sym} 320 930 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l20 lab=vss}
T {5/6 fins, isolates the bench phase and drives two output stages} 360 830 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 900 0 0 {name=Min2p model=pmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 840 930 0 1 {name=l21 lab=ck180b}
C {devices/lab_pin.sym} 800 900 0 0 {name=l22 lab=ck180}
C {devices/lab_pin.sym} 840 870 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 840 900 0 1 {name=l24 lab=vdd}
T {5/6 fins, isolates the bench phase and drives two output stages} 880 830 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 900 0 0 {name=Min3n model=nmos_lvt w=1 l=20n extra="nfin=5" m=1}
C {devices/lab_pin.sym} 1360 870 0 1 {name=l25 lab=ck270b}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l26 lab=ck270}
C {devices/lab_pin.sym} 1360 930 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1360 900 0 1 {name=l28 lab=vss}
T {5/6 fins, isolates the bench phase and drives two output stages} 1400 830 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 900 0 0 {name=Min3p model=pmos_lvt w=1 l=20n extra="nfin=6" m=1}
C {devices/lab_pin.sym} 1880 930 0 1 {name=l29 lab=ck270b}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l30 lab=ck270}
C {devices/lab_pin.sym} 1880 870 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1880 900 0 1 {name=l32 lab=vdd}
T {5/6 fins, isolates the bench phase and drives two output stages} 1920 830 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 1120 0 0 {name=Mk0n model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 320 1090 0 1 {name=l33 lab=k0}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l34 lab=ck0b}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l36 lab=vss}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 360 1050 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1120 0 0 {name=Mk0p model=pmos_lvt w=1 l=20n extra="nfin=12" m=1}
C {devices/lab_pin.sym} 840 1150 0 1 {name=l37 lab=k0}
C {devices/lab_pin.sym} 800 1120 0 0 {name=l38 lab=ck0b}
C {devices/lab_pin.sym} 840 1090 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 840 1120 0 1 {name=l40 lab=vdd}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 880 1050 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1120 0 0 {name=Mkb0n model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 1360 1090 0 1 {name=l41 lab=kb0}
C {devices/lab_pin.sym} 1320 1120 0 0 {name=l42 lab=ck180b}
C {devices/lab_pin.sym} 1360 1150 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1360 1120 0 1 {name=l44 lab=vss}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 1400 1050 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 1120 0 0 {name=Mkb0p model=pmos_lvt w=1 l=20n extra="nfin=12" m=1}
C {devices/lab_pin.sym} 1880 1150 0 1 {name=l45 lab=kb0}
C {devices/lab_pin.sym} 1840 1120 0 0 {name=l46 lab=ck180b}
C {devices/lab_pin.sym} 1880 1090 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1880 1120 0 1 {name=l48 lab=vdd}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 1920 1050 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 1340 0 0 {name=Mk1n model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 320 1310 0 1 {name=l49 lab=k1}
C {devices/lab_pin.sym} 280 1340 0 0 {name=l50 lab=ck90b}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 1340 0 1 {name=l52 lab=vss}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 360 1270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1340 0 0 {name=Mk1p model=pmos_lvt w=1 l=20n extra="nfin=12" m=1}
C {devices/lab_pin.sym} 840 1370 0 1 {name=l53 lab=k1}
C {devices/lab_pin.sym} 800 1340 0 0 {name=l54 lab=ck90b}
C {devices/lab_pin.sym} 840 1310 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 840 1340 0 1 {name=l56 lab=vdd}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 880 1270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1340 0 0 {name=Mkb1n model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 1360 1310 0 1 {name=l57 lab=kb1}
C {devices/lab_pin.sym} 1320 1340 0 0 {name=l58 lab=ck270b}
C {devices/lab_pin.sym} 1360 1370 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1360 1340 0 1 {name=l60 lab=vss}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 1400 1270 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 1340 0 0 {name=Mkb1p model=pmos_lvt w=1 l=20n extra="nfin=12" m=1}
C {devices/lab_pin.sym} 1880 1370 0 1 {name=l61 lab=kb1}
C {devices/lab_pin.sym} 1840 1340 0 0 {name=l62 lab=ck270b}
C {devices/lab_pin.sym} 1880 1310 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1880 1340 0 1 {name=l64 lab=vdd}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 1920 1270 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 1560 0 0 {name=Mk2n model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l65 lab=k2}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l66 lab=ck180b}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l68 lab=vss}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 360 1490 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1560 0 0 {name=Mk2p model=pmos_lvt w=1 l=20n extra="nfin=12" m=1}
C {devices/lab_pin.sym} 840 1590 0 1 {name=l69 lab=k2}
C {devices/lab_pin.sym} 800 1560 0 0 {name=l70 lab=ck180b}
C {devices/lab_pin.sym} 840 1530 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 840 1560 0 1 {name=l72 lab=vdd}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 880 1490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1560 0 0 {name=Mkb2n model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 1360 1530 0 1 {name=l73 lab=kb2}
C {devices/lab_pin.sym} 1320 1560 0 0 {name=l74 lab=ck0b}
C {devices/lab_pin.sym} 1360 1590 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1360 1560 0 1 {name=l76 lab=vss}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 1400 1490 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 1560 0 0 {name=Mkb2p model=pmos_lvt w=1 l=20n extra="nfin=12" m=1}
C {devices/lab_pin.sym} 1880 1590 0 1 {name=l77 lab=kb2}
C {devices/lab_pin.sym} 1840 1560 0 0 {name=l78 lab=ck0b}
C {devices/lab_pin.sym} 1880 1530 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1880 1560 0 1 {name=l80 lab=vdd}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 1920 1490 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 1780 0 0 {name=Mk3n model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 320 1750 0 1 {name=l81 lab=k3}
C {devices/lab_pin.sym} 280 1780 0 0 {name=l82 lab=ck270b}
C {devices/lab_pin.sym} 320 1810 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 1780 0 1 {name=l84 lab=vss}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 360 1710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 820 1780 0 0 {name=Mk3p model=pmos_lvt w=1 l=20n extra="nfin=12" m=1}
C {devices/lab_pin.sym} 840 1810 0 1 {name=l85 lab=k3}
C {devices/lab_pin.sym} 800 1780 0 0 {name=l86 lab=ck270b}
C {devices/lab_pin.sym} 840 1750 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 840 1780 0 1 {name=l88 lab=vdd}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 880 1710 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1780 0 0 {name=Mkb3n model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
C {devices/lab_pin.sym} 1360 1750 0 1 {name=l89 lab=kb3}
C {devices/lab_pin.sym} 1320 1780 0 0 {name=l90 lab=ck90b}
C {devices/lab_pin.sym} 1360 1810 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1360 1780 0 1 {name=l92 lab=vss}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 1400 1710 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1860 1780 0 0 {name=Mkb3p model=pmos_lvt w=1 l=20n extra="nfin=12" m=1}
C {devices/lab_pin.sym} 1880 1810 0 1 {name=l93 lab=kb3}
C {devices/lab_pin.sym} 1840 1780 0 0 {name=l94 lab=ck90b}
C {devices/lab_pin.sym} 1880 1750 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1880 1780 0 1 {name=l96 lab=vdd}
T {10/12 fins, same stage on all eight outputs, whose loads are matched in the serializer level} 1920 1710 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2120 0 0 {name=Cw1 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 2090 0 0 {name=l97 lab=ck0b}
C {devices/lab_pin.sym} 300 2150 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 560 2120 0 0 {name=Cw2 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 2090 0 0 {name=l99 lab=ck90b}
C {devices/lab_pin.sym} 560 2150 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 820 2120 0 0 {name=Cw3 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 2090 0 0 {name=l101 lab=ck180b}
C {devices/lab_pin.sym} 820 2150 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 1080 2120 0 0 {name=Cw4 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 2090 0 0 {name=l103 lab=ck270b}
C {devices/lab_pin.sym} 1080 2150 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 1340 2120 0 0 {name=Cw5 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1340 2090 0 0 {name=l105 lab=k0}
C {devices/lab_pin.sym} 1340 2150 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 1600 2120 0 0 {name=Cw6 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1600 2090 0 0 {name=l107 lab=kb0}
C {devices/lab_pin.sym} 1600 2150 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 1860 2120 0 0 {name=Cw7 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1860 2090 0 0 {name=l109 lab=k1}
C {devices/lab_pin.sym} 1860 2150 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 2120 2120 0 0 {name=Cw8 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 2120 2090 0 0 {name=l111 lab=kb1}
C {devices/lab_pin.sym} 2120 2150 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 300 2320 0 0 {name=Cw9 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 300 2290 0 0 {name=l113 lab=k2}
C {devices/lab_pin.sym} 300 2350 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 560 2320 0 0 {name=Cw10 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 560 2290 0 0 {name=l115 lab=kb2}
C {devices/lab_pin.sym} 560 2350 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 820 2320 0 0 {name=Cw11 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 820 2290 0 0 {name=l117 lab=k3}
C {devices/lab_pin.sym} 820 2350 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1080 2320 0 0 {name=Cw12 value="'cwire*cspread'" m=1}
C {devices/lab_pin.sym} 1080 2290 0 0 {name=l119 lab=kb3}
C {devices/lab_pin.sym} 1080 2350 0 0 {name=l120 lab=vss}
