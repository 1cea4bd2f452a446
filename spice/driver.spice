* DRIVER CORE
* The CMFB loop leaves the core on two pins, vbn_ota from the OTA and vbn to the bridge.
* driver joins them, and the loop-gain bench puts its probe between them.
.subckt driver_core main mainb post postb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 cal_en cal_swap cal_strobe iref rext cmp_out
+ txp txn vbn_ota vbn vdd vddb vss

* predrivers, cells 0 to 11 can join the post tap
Xpre0 main mainb post postb tap0 gp0 gpb0 gn0 gnb0 vdd vss predrv
Xpre1 main mainb post postb tap1 gp1 gpb1 gn1 gnb1 vdd vss predrv
Xpre2 main mainb post postb tap2 gp2 gpb2 gn2 gnb2 vdd vss predrv
Xpre3 main mainb post postb tap3 gp3 gpb3 gn3 gnb3 vdd vss predrv
Xpre4 main mainb post postb tap4 gp4 gpb4 gn4 gnb4 vdd vss predrv
Xpre5 main mainb post postb tap5 gp5 gpb5 gn5 gnb5 vdd vss predrv
Xpre6 main mainb post postb tap6 gp6 gpb6 gn6 gnb6 vdd vss predrv
Xpre7 main mainb post postb tap7 gp7 gpb7 gn7 gnb7 vdd vss predrv
Xpre8 main mainb post postb tap8 gp8 gpb8 gn8 gnb8 vdd vss predrv
Xpre9 main mainb post postb tap9 gp9 gpb9 gn9 gnb9 vdd vss predrv
Xpre10 main mainb post postb tap10 gp10 gpb10 gn10 gnb10 vdd vss predrv
Xpre11 main mainb post postb tap11 gp11 gpb11 gn11 gnb11 vdd vss predrv
Xpre12 main mainb post postb vss gp12 gpb12 gn12 gnb12 vdd vss predrv
Xpre13 main mainb post postb vss gp13 gpb13 gn13 gnb13 vdd vss predrv
Xpre14 main mainb post postb vss gp14 gpb14 gn14 gnb14 vdd vss predrv
Xpre15 main mainb post postb vss gp15 gpb15 gn15 gnb15 vdd vss predrv
Xpre16 main mainb post postb vss gp16 gpb16 gn16 gnb16 vdd vss predrv
Xpre17 main mainb post postb vss gp17 gpb17 gn17 gnb17 vdd vss predrv
Xpre18 main mainb post postb vss gp18 gpb18 gn18 gnb18 vdd vss predrv
Xpre19 main mainb post postb vss gp19 gpb19 gn19 gnb19 vdd vss predrv
Xpre20 main mainb post postb vss gp20 gpb20 gn20 gnb20 vdd vss predrv
Xpre21 main mainb post postb vss gp21 gpb21 gn21 gnb21 vdd vss predrv
Xpre22 main mainb post postb vss gp22 gpb22 gn22 gnb22 vdd vss predrv
Xpre23 main mainb post postb vss gp23 gpb23 gn23 gnb23 vdd vss predrv
Xpre24 main mainb post postb vss gp24 gpb24 gn24 gnb24 vdd vss predrv
Xpre25 main mainb post postb vss gp25 gpb25 gn25 gnb25 vdd vss predrv
Xpre26 main mainb post postb vss gp26 gpb26 gn26 gnb26 vdd vss predrv
Xpre27 main mainb post postb vss gp27 gpb27 gn27 gnb27 vdd vss predrv
Xpre28 main mainb post postb vss gp28 gpb28 gn28 gnb28 vdd vss predrv
Xpre29 main mainb post postb vss gp29 gpb29 gn29 gnb29 vdd vss predrv
Xpre30 main mainb post postb vss gp30 gpb30 gn30 gnb30 vdd vss predrv
Xpre31 main mainb post postb vss gp31 gpb31 gn31 gnb31 vdd vss predrv

* bridge
Xcell0 gp0 gpb0 gn0 gnb0 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell1 gp1 gpb1 gn1 gnb1 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell2 gp2 gpb2 gn2 gnb2 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell3 gp3 gpb3 gn3 gnb3 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell4 gp4 gpb4 gn4 gnb4 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell5 gp5 gpb5 gn5 gnb5 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell6 gp6 gpb6 gn6 gnb6 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell7 gp7 gpb7 gn7 gnb7 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell8 gp8 gpb8 gn8 gnb8 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell9 gp9 gpb9 gn9 gnb9 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell10 gp10 gpb10 gn10 gnb10 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell11 gp11 gpb11 gn11 gnb11 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell12 gp12 gpb12 gn12 gnb12 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell13 gp13 gpb13 gn13 gnb13 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell14 gp14 gpb14 gn14 gnb14 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell15 gp15 gpb15 gn15 gnb15 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell16 gp16 gpb16 gn16 gnb16 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell17 gp17 gpb17 gn17 gnb17 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell18 gp18 gpb18 gn18 gnb18 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell19 gp19 gpb19 gn19 gnb19 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell20 gp20 gpb20 gn20 gnb20 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell21 gp21 gpb21 gn21 gnb21 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell22 gp22 gpb22 gn22 gnb22 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell23 gp23 gpb23 gn23 gnb23 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell24 gp24 gpb24 gn24 gnb24 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell25 gp25 gpb25 gn25 gnb25 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell26 gp26 gpb26 gn26 gnb26 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell27 gp27 gpb27 gn27 gnb27 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell28 gp28 gpb28 gn28 gnb28 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell29 gp29 gpb29 gn29 gnb29 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell30 gp30 gpb30 gn30 gnb30 vbp vbn ctrp ctrn vddb vss bridge_cell
Xcell31 gp31 gpb31 gn31 gnb31 vbp vbn ctrp ctrn vddb vss bridge_cell

* output coils, ESD at their taps
Xcoilp txp ctrp termp vss tcoil
Xcoiln txn ctrn termn vss tcoil
Xesdp ctrp vss esd
Xesdn ctrn vss esd

* termination and common mode
Xterm t0 t1 t2 t3 t4 t5 termp termn ctap vdd vss term
Xcmfb ctap vcmref ibias vbn_ota vdd vss cmfb
Xvcmref vcmref vdd vss vcm_divider

* bias
Xbias iref b0 b1 b2 b3 cal_en cal_swap vbp rep rext ibias vdd vddb vss bias_dac

* calibration
* bias_dac exchanges its two ical sources between rep and rext with cal_swap, and zq_comp
* exchanges its inputs with the same signal and undoes that at cmp_out.
Xcalrep tc0 tc1 tc2 tc3 tc4 tc5 rep vdd vss cal_replica
Xcomp rep rext cal_en cal_swap cal_strobe cmp_out vdd vss zq_comp

* WIRE LOADS
* Nets that span the 32 cells carry 0.15 fF for each device that they reach.
Cw_main main vss '64*cwire*cspread*wire_scale'
Cw_mainb mainb vss '64*cwire*cspread*wire_scale'
Cw_post post vss '64*cwire*cspread*wire_scale'
Cw_postb postb vss '64*cwire*cspread*wire_scale'
Cw_tap0 tap0 vss '4*cwire*cspread*wire_scale'
Cw_tap1 tap1 vss '4*cwire*cspread*wire_scale'
Cw_tap2 tap2 vss '4*cwire*cspread*wire_scale'
Cw_tap3 tap3 vss '4*cwire*cspread*wire_scale'
Cw_tap4 tap4 vss '4*cwire*cspread*wire_scale'
Cw_tap5 tap5 vss '4*cwire*cspread*wire_scale'
Cw_tap6 tap6 vss '4*cwire*cspread*wire_scale'
Cw_tap7 tap7 vss '4*cwire*cspread*wire_scale'
Cw_tap8 tap8 vss '4*cwire*cspread*wire_scale'
Cw_tap9 tap9 vss '4*cwire*cspread*wire_scale'
Cw_tap10 tap10 vss '4*cwire*cspread*wire_scale'
Cw_tap11 tap11 vss '4*cwire*cspread*wire_scale'
Cw_vbp vbp vss '64*cwire*cspread*wire_scale'
Cw_vbn vbn vss '96*cwire*cspread*wire_scale'
Cw_ctrp ctrp vss '64*cwire*cspread*wire_scale'
Cw_ctrn ctrn vss '64*cwire*cspread*wire_scale'
.ends

* DRIVER
.subckt driver main mainb post postb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 cal_en cal_swap cal_strobe iref rext cmp_out
+ txp txn vdd vddb vss
Xcore main mainb post postb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 cal_en cal_swap cal_strobe iref rext cmp_out
+ txp txn vbn vbn vdd vddb vss driver_core
.ends
