v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/capa.sym} 120 60 0 0 {name=Cdirect value="'100p*cspread'" m=1}
T {undamped part for fast edges} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 90 0 0 {name=l2 lab=vss}
C {devices/capa.sym} 540 60 0 0 {name=Cdamp value="'200p*cspread'" m=1}
T {damped part, twice the direct} 600 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 540 90 0 0 {name=l4 lab=mid}
C {devices/res.sym} 960 60 0 0 {name=Rdamp value="'1.3*rspread'" m=1}
T {Q about 2 with 0.5 nH} 1020 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 30 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 960 90 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 1380 60 0 0 {name=Cw_mid value="'cwire*cspread'" m=1}
T {wire load} 1440 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l8 lab=vss}
