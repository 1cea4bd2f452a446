v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/capa.sym} 120 60 0 0 {name=Cesd value="'150f*cspread'" m=1}
T {ESD at the T-coil's centre tap, beside the bridge that it protects} 180 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} 120 90 0 0 {name=l2 lab=vss}
