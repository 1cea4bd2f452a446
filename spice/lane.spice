* LANE TOP
.subckt lane ck0 ck90 ck180 ck270 rstb d0 d1 d2 d3 d4 d5 d6 d7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tc4 tc5
+ b0 b1 b2 b3 cal_en cal_swap cal_strobe iref rext clk2g cmp_out txp txn vdd vddb vss

* clocks and serializer
xserializer ck0 ck90 ck180 ck270 rstb d0 d1 d2 d3 d4 d5 d6 d7 main mainb post postb clk2g vdd vss serializer

* driver
xdriver main mainb post postb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 t0 t1 t2 t3 t4 t5
+ tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 cal_en cal_swap cal_strobe iref rext cmp_out txp txn vdd vddb vss driver

* pads and on-die supply
xpadp txp vss pad
xpadn txn vss pad
xdecap vdd vss decap
.ends lane
