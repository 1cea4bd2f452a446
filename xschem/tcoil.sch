v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=ctr}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=term}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {devices/res.sym} 120 60 0 0 {name=R1 value="'3.5*rspread'" m=1}
T {pad half's loss, kept at 3.5 ohm from the 0.69 nH coil (Q of 8 at 8 GHz now), so the term ratio holds} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 120 90 0 0 {name=l2 lab=a}
C {devices/ind.sym} 540 60 0 0 {name=L1 value="'0.56n*lspread'" m=1}
T {pad half, (L1 + L2 + 2M) = R^2 C for 50 ohm and 600 fF between the taps' two driver states, zeta 1/sqrt(2)} 600 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 540 90 0 0 {name=l4 lab=ctr}
C {devices/ind.sym} 960 60 0 0 {name=L2 value="'0.56n*lspread'" m=1}
T {term half, equal to L1; its dot (first node) is at ctr as L1's is toward the pad} 1020 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 30 0 0 {name=l5 lab=ctr}
C {devices/lab_pin.sym} 960 90 0 0 {name=l6 lab=b}
C {devices/k.sym} 1380 60 0 0 {name=K1 K=0.3333 L1=L1 L2=L2}
T {k = 1/3 for zeta 1/sqrt(2), aiding from pad to term} 1440 15 0 0 0.2 0.2 {}
C {devices/res.sym} 1800 60 0 0 {name=R2 value="'3.5*rspread'" m=1}
T {term half's loss, as R1} 1860 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 1800 90 0 0 {name=l8 lab=term}
C {devices/capa.sym} 120 220 0 0 {name=Cb value="'75f*cspread'" m=1}
T {bridging capacitor, C / 8 for k = 1/3} 180 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 190 0 0 {name=l9 lab=pad}
C {devices/lab_pin.sym} 120 250 0 0 {name=l10 lab=term}
C {devices/capa.sym} 540 220 0 0 {name=Cw_a value="'cwire*cspread'" m=1}
T {wire load} 600 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 190 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 540 250 0 0 {name=l12 lab=vss}
C {devices/capa.sym} 960 220 0 0 {name=Cw_b value="'cwire*cspread'" m=1}
T {wire load} 1020 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 190 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 960 250 0 0 {name=l14 lab=vss}
