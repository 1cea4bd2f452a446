v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -200 0 0 0 {name=p1 lab=vcmref}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {devices/res.sym} 120 60 0 0 {name=Rtop value="'100k*rspread'" m=1}
T {100 kohm, 3.5 uA at 0.7 V against the 35 uA of the mirrored reference it replaces} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 90 0 0 {name=l2 lab=vcmref}
C {devices/res.sym} 540 60 0 0 {name=Rbottom value="'100k*rspread'" m=1}
T {equal to Rtop, so vcmref is vdd/2 at every rspread} 600 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 30 0 0 {name=l3 lab=vcmref}
C {devices/lab_pin.sym} 540 90 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 960 60 0 0 {name=Cfilter value="'2p*cspread'" m=1}
T {2 pF on the 50 kohm source, 1.6 MHz, keeps die-rail ripple and the OTA's gate kick off vcmref} 1020 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 30 0 0 {name=l5 lab=vcmref}
C {devices/lab_pin.sym} 960 90 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 1380 60 0 0 {name=Cw_vcmref value="'cwire*cspread'" m=1}
T {wire load} 1440 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l7 lab=vcmref}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l8 lab=vss}
