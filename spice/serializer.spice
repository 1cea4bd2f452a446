.subckt serializer ck0 ck90 ck180 ck270 rstb d0 d1 d2 d3 d4 d5 d6 d7 main mainb post postb clk2g vdd vss

* CLOCKS
xclkbuf ck0 ck90 ck180 ck270 k0 k1 k2 k3 kb0 kb1 kb2 kb3 vdd vss clkbuf
xclkdiv k1 rstb clk2g c2gb vdd vss clkdiv

* 8:4 STAGE
xmux84 d0 d1 d2 d3 d4 d5 d6 d7 clk2g c2gb q0 q1 q2 q3 vdd vss mux84

* WRAP-AROUND FLOP
* Lane 0 of the post mux needs q3 from the previous 4-UI cycle, which no retiming phase
* inside mux41 can give, so q3 is held here for one cycle. It samples on the rising k0
* (kb2 with complement kb0), two UI after q3 changes.
Nwrap1 wrap_pu1 q3 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nwrap2 wrap kb2 wrap_pu1 vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nwrap3 wrap kb0 wrap_pd1 vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nwrap4 wrap_pd1 q3 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nwrap5 wrap_pu2 wrap vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nwrap6 q3d kb0 wrap_pu2 vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nwrap7 q3d kb2 wrap_pd2 vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nwrap8 wrap_pd2 wrap vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cwrap1 wrap vss 'cwire*cspread'
Cwrap2 q3d vss 'cwire*cspread'
Cwrap3 wrap_pu1 vss 'cwire*cspread'
Cwrap4 wrap_pd1 vss 'cwire*cspread'
Cwrap5 wrap_pu2 vss 'cwire*cspread'
Cwrap6 wrap_pd2 vss 'cwire*cspread'

* 4:1 MAIN AND POST
xmain q0 q1 q2 q3 k0 k1 k2 k3 kb0 kb1 kb2 kb3 main mainb vdd vss mux41
* Inputs rotated by one lane, so post is main one UI later
xpost q3d q0 q1 q2 k0 k1 k2 k3 kb0 kb1 kb2 kb3 post postb vdd vss mux41

* CLOCK LOAD MATCHING
* k1 also clocks clkdiv, and kb0 and kb2 the wrap-around flop. Dummy gates of the same size
* give every clkbuf output the same 18 devices, so that the fan-out loads keep the phases aligned.
Ndummy_k0p0 vdd k0 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k0n0 vss k0 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k0p1 vdd k0 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k0n1 vss k0 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k2p0 vdd k2 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k2n0 vss k2 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k2p1 vdd k2 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k2n1 vss k2 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k3p0 vdd k3 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k3n0 vss k3 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k3p1 vdd k3 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_k3n1 vss k3 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb1p0 vdd kb1 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb1n0 vss kb1 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb1p1 vdd kb1 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb1n1 vss kb1 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb3p0 vdd kb3 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb3n0 vss kb3 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb3p1 vdd kb3 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb3n1 vss kb3 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb0p0 vdd kb0 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb0n0 vss kb0 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb2p0 vdd kb2 vdd vdd pmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ndummy_kb2n0 vss kb2 vss vss nmos_lvt l=20n nfin=2 m=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* FAN-OUT WIRE LOADS
* 0.15 fF (cwire) for every device that a net between the cells reaches, drivers included.
* tests/test_serializer_loads.py counts them again from the cell netlists.
Cfan_k0 k0 vss '18*cwire*cspread'
Cfan_k1 k1 vss '18*cwire*cspread'
Cfan_k2 k2 vss '18*cwire*cspread'
Cfan_k3 k3 vss '18*cwire*cspread'
Cfan_kb0 kb0 vss '18*cwire*cspread'
Cfan_kb1 kb1 vss '18*cwire*cspread'
Cfan_kb2 kb2 vss '18*cwire*cspread'
Cfan_kb3 kb3 vss '18*cwire*cspread'
Cfan_clk2g clk2g vss '18*cwire*cspread'
Cfan_c2gb c2gb vss '18*cwire*cspread'
Cfan_q0 q0 vss '8*cwire*cspread'
Cfan_q1 q1 vss '8*cwire*cspread'
Cfan_q2 q2 vss '6*cwire*cspread'
Cfan_q3 q3 vss '6*cwire*cspread'
Cfan_q3d q3d vss '4*cwire*cspread'

.ends serializer
