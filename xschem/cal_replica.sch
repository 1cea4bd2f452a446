v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=tc0}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=tc1}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=tc2}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=tc3}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=tc4}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=tc5}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=rep}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {devices/res.sym} 120 60 0 0 {name=Rfix value="'1698*rspread'" m=1}
T {fixed part, code 0 end} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 lab=rep}
C {devices/lab_pin.sym} 120 90 0 0 {name=l2 lab=vss}
C {devices/nmos4.sym} 540 60 0 0 {name=Msw0 model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
T {10 fins, at the rep end, 10 x zq_replica} 600 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 30 0 1 {name=l3 lab=rep}
C {devices/lab_pin.sym} 520 60 0 0 {name=l4 lab=tc0}
C {devices/lab_pin.sym} 560 90 0 1 {name=l5 lab=r0}
C {devices/lab_pin.sym} 560 60 0 1 {name=l6 lab=vss}
C {devices/res.sym} 960 60 0 0 {name=Rleg0 value="'78600*rspread'" m=1}
T {bit 0 leg, 20 x a 50 ohm half} 1020 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 30 0 0 {name=l7 lab=r0}
C {devices/lab_pin.sym} 960 90 0 0 {name=l8 lab=vss}
C {devices/nmos4.sym} 1380 60 0 0 {name=Msw1 model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
T {10 fins, at the rep end, 10 x zq_replica} 1440 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l9 lab=rep}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l10 lab=tc1}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l11 lab=r1}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l12 lab=vss}
C {devices/res.sym} 120 220 0 0 {name=Rleg1 value="'38600*rspread'" m=1}
T {bit 1 leg, 20 x a 50 ohm half} 180 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 190 0 0 {name=l13 lab=r1}
C {devices/lab_pin.sym} 120 250 0 0 {name=l14 lab=vss}
C {devices/nmos4.sym} 540 220 0 0 {name=Msw2 model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
T {10 fins, at the rep end, 10 x zq_replica} 600 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 190 0 1 {name=l15 lab=rep}
C {devices/lab_pin.sym} 520 220 0 0 {name=l16 lab=tc2}
C {devices/lab_pin.sym} 560 250 0 1 {name=l17 lab=r2}
C {devices/lab_pin.sym} 560 220 0 1 {name=l18 lab=vss}
C {devices/res.sym} 960 220 0 0 {name=Rleg2 value="'18600*rspread'" m=1}
T {bit 2 leg, 20 x a 50 ohm half} 1020 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 190 0 0 {name=l19 lab=r2}
C {devices/lab_pin.sym} 960 250 0 0 {name=l20 lab=vss}
C {devices/nmos4.sym} 1380 220 0 0 {name=Msw3 model=nmos_lvt w=1 l=20n extra="nfin=10" m=1}
T {10 fins, at the rep end, 10 x zq_replica} 1440 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l21 lab=rep}
C {devices/lab_pin.sym} 1360 220 0 0 {name=l22 lab=tc3}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l23 lab=r3}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l24 lab=vss}
C {devices/res.sym} 120 380 0 0 {name=Rleg3 value="'8600*rspread'" m=1}
T {bit 3 leg, 20 x a 50 ohm half} 180 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 350 0 0 {name=l25 lab=r3}
C {devices/lab_pin.sym} 120 410 0 0 {name=l26 lab=vss}
C {devices/nmos4.sym} 540 380 0 0 {name=Msw4 model=nmos_lvt w=1 l=20n extra="nfin=20" m=1}
T {20 fins, at the rep end, 10 x zq_replica} 600 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 350 0 1 {name=l27 lab=rep}
C {devices/lab_pin.sym} 520 380 0 0 {name=l28 lab=tc4}
C {devices/lab_pin.sym} 560 410 0 1 {name=l29 lab=r4}
C {devices/lab_pin.sym} 560 380 0 1 {name=l30 lab=vss}
C {devices/res.sym} 960 380 0 0 {name=Rleg4 value="'4300*rspread'" m=1}
T {bit 4 leg, 20 x a 50 ohm half} 1020 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 350 0 0 {name=l31 lab=r4}
C {devices/lab_pin.sym} 960 410 0 0 {name=l32 lab=vss}
C {devices/nmos4.sym} 1380 380 0 0 {name=Msw5 model=nmos_lvt w=1 l=20n extra="nfin=40" m=1}
T {40 fins, at the rep end, 10 x zq_replica} 1440 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l33 lab=rep}
C {devices/lab_pin.sym} 1360 380 0 0 {name=l34 lab=tc5}
C {devices/lab_pin.sym} 1400 410 0 1 {name=l35 lab=r5}
C {devices/lab_pin.sym} 1400 380 0 1 {name=l36 lab=vss}
C {devices/res.sym} 120 540 0 0 {name=Rleg5 value="'2150*rspread'" m=1}
T {bit 5 leg, 20 x a 50 ohm half} 180 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 510 0 0 {name=l37 lab=r5}
C {devices/lab_pin.sym} 120 570 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 540 540 0 0 {name=Cw_r0 value="'cwire*cspread'" m=1}
T {wire load} 600 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 510 0 0 {name=l39 lab=r0}
C {devices/lab_pin.sym} 540 570 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 960 540 0 0 {name=Cw_r1 value="'cwire*cspread'" m=1}
T {wire load} 1020 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 510 0 0 {name=l41 lab=r1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 1380 540 0 0 {name=Cw_r2 value="'cwire*cspread'" m=1}
T {wire load} 1440 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l43 lab=r2}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 120 700 0 0 {name=Cw_r3 value="'cwire*cspread'" m=1}
T {wire load} 180 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 670 0 0 {name=l45 lab=r3}
C {devices/lab_pin.sym} 120 730 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 540 700 0 0 {name=Cw_r4 value="'cwire*cspread'" m=1}
T {wire load} 600 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 670 0 0 {name=l47 lab=r4}
C {devices/lab_pin.sym} 540 730 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 960 700 0 0 {name=Cw_r5 value="'cwire*cspread'" m=1}
T {wire load} 1020 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 670 0 0 {name=l49 lab=r5}
C {devices/lab_pin.sym} 960 730 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 1380 700 0 0 {name=Cw_rep value="'cwire*cspread'" m=1}
T {wire load} 1440 655 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 670 0 0 {name=l51 lab=rep}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l52 lab=vss}
