v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cal_inject: tone current switch on node X with matched half-tail sources} -900 -760 0 0 0.4 0.4 {}
T {switch pair, 2/0.13 um: on at full gate drive
it cascodes MT (tail node 0.5 V or more); its
0.6 fF of overlap moves 0.7 fC an edge, 1e-3 of
the charge of a half period. tone = 1 closes MSP:
the tail is drawn from xp, so xp falls} 250 -270 0 0 0.2 0.2 {}
T {tail, about 7.2 uA: 10 fingers of 2/2 um to
MD's 4, plus 15 % from its larger VDS; X then
swings 40 mV peak differential at 5 MHz} 140 0 0 0 0.2 0.2 {}
T {half-tail sources, 3.6 uA each, W/L 12/4:
they return the tail's average, so the
nodes' common mode does not move} 40 -580 0 0 0.2 0.2 {}
T {ical: 4 bank fingers, 2.5 uA;
MEN opens the path when calen = 0} 720 -330 0 0 0.2 0.2 {}
T {ical diode, 4 fingers of 2/2 um;
the pin stays at most 0.34 V} 710 20 0 0 0.2 0.2 {}
T {half-tail copy into MPD} 950 -10 0 0 0.2 0.2 {}
T {replica of the closed switch, so MR
sees MT's VDS and 2 MR = MT} 950 -210 0 0 0.2 0.2 {}
T {PMOS diode, as MPP} 950 -450 0 0 0.2 0.2 {}
T {holds the PMOS gates at
vdd when calen = 0} 1040 -390 0 0 0.2 0.2 {}
T {holds MT and MR off
when calen = 0} 430 -10 0 0 0.2 0.2 {}
T {transmission gate in place of
an inverter, so that drivep and
driven cross together} -640 -250 0 0 0.2 0.2 {}
T {drive of MSN: !tone and calen} -180 200 0 0 0.2 0.2 {}
T {drive of MSP: tone and calen} -180 -660 0 0 0.2 0.2 {}
T {calen = 0: both gates low, tail, mirror and sources off, ical path open} -860 500 0 0 0.2 0.2 {}
N -900 -640 -860 -640 {lab=vdd}
N -900 460 -860 460 {lab=vss}
N 0 -150 30 -150 {lab=vss}
N 200 -150 170 -150 {lab=vss}
N 0 -120 0 -90 {lab=tail}
N 0 -90 100 -90 {lab=tail}
N 100 -90 200 -90 {lab=tail}
N 200 -90 200 -120 {lab=tail}
N 100 -90 100 -70 {lab=tail}
N 100 -40 130 -40 {lab=vss}
N 100 -10 100 460 {lab=vss}
N -860 460 100 460 {lab=vss}
N 0 -420 30 -420 {lab=vdd}
N 200 -420 170 -420 {lab=vdd}
N 0 -390 0 -300 {lab=xp}
N 0 -300 0 -180 {lab=xp}
N 200 -390 200 -300 {lab=xn}
N 200 -300 200 -180 {lab=xn}
N -140 -300 0 -300 {lab=xp}
N 200 -300 340 -300 {lab=xn}
N 640 -300 700 -300 {lab=ical}
N 700 -300 700 -280 {lab=ical}
N 700 -250 730 -250 {lab=vss}
N 700 -220 700 -150 {lab=nd}
N 660 -120 640 -120 {lab=nd}
N 640 -120 640 -170 {lab=nd}
N 640 -170 700 -170 {lab=nd}
N 700 -120 730 -120 {lab=vss}
N 700 -90 700 460 {lab=vss}
N 100 460 700 460 {lab=vss}
N 640 -120 640 -70 {lab=nd}
N 580 -70 580 -70 {lab=nd}
N 580 -70 640 -70 {lab=nd}
N 580 -40 610 -40 {lab=vss}
N 580 -10 580 460 {lab=vss}
N 900 -40 930 -40 {lab=vss}
N 900 -10 900 460 {lab=vss}
N 700 460 900 460 {lab=vss}
N 900 -150 930 -150 {lab=vss}
N 900 -120 900 -70 {lab=replica}
N 900 -400 930 -400 {lab=vdd}
N 900 -370 900 -250 {lab=pd}
N 900 -250 900 -180 {lab=pd}
N 860 -400 840 -400 {lab=pd}
N 840 -400 840 -250 {lab=pd}
N 840 -250 900 -250 {lab=pd}
N 1020 -300 990 -300 {lab=vdd}
N 1020 -270 1020 -250 {lab=pd}
N 900 -250 1020 -250 {lab=pd}
N -680 310 -650 310 {lab=vdd}
N -680 410 -650 410 {lab=vss}
N -680 340 -680 360 {lab=calenb}
N -680 360 -680 380 {lab=calenb}
N -720 310 -720 360 {lab=calen}
N -720 360 -720 410 {lab=calen}
N -860 360 -720 360 {lab=calen}
N -500 310 -470 310 {lab=vdd}
N -500 410 -470 410 {lab=vss}
N -500 340 -500 360 {lab=en}
N -500 360 -500 380 {lab=en}
N -540 310 -540 360 {lab=calenb}
N -540 360 -540 410 {lab=calenb}
N -680 360 -540 360 {lab=calenb}
N -680 -90 -650 -90 {lab=vdd}
N -680 10 -650 10 {lab=vss}
N -680 -60 -680 -40 {lab=toneb}
N -680 -40 -680 -20 {lab=toneb}
N -720 -90 -720 -40 {lab=tone}
N -720 -40 -720 10 {lab=tone}
N -860 -40 -720 -40 {lab=tone}
N -680 -40 -600 -40 {lab=toneb}
N -500 50 -470 50 {lab=vdd}
N -500 150 -470 150 {lab=vss}
N -500 80 -500 100 {lab=tone_true}
N -500 100 -500 120 {lab=tone_true}
N -540 50 -540 100 {lab=toneb}
N -540 100 -540 150 {lab=toneb}
N -600 -40 -600 100 {lab=toneb}
N -600 100 -540 100 {lab=toneb}
N -200 0 -200 20 {lab=mgn_mid}
N -200 -30 -170 -30 {lab=vdd}
N -200 50 -170 50 {lab=vdd}
N -200 150 -170 150 {lab=vss}
N -40 150 -10 150 {lab=vss}
N -200 80 -200 100 {lab=driven}
N -200 100 -200 120 {lab=driven}
N -200 100 -40 100 {lab=driven}
N -40 100 -40 120 {lab=driven}
N -240 50 -240 100 {lab=tone_true}
N -240 100 -240 150 {lab=tone_true}
N -340 100 -240 100 {lab=tone_true}
N -500 100 -340 100 {lab=tone_true}
N -600 -40 -600 -180 {lab=toneb}
N -600 -180 -540 -180 {lab=toneb}
N -540 -180 -400 -180 {lab=toneb}
N -540 -120 -400 -120 {lab=toneb_pass}
N -540 -150 -510 -150 {lab=vss}
N -400 -150 -430 -150 {lab=vdd}
N -300 -540 -300 -520 {lab=mgp_mid}
N -300 -570 -270 -570 {lab=vdd}
N -300 -490 -270 -490 {lab=vdd}
N -300 -390 -270 -390 {lab=vss}
N -140 -390 -110 -390 {lab=vss}
N -300 -460 -300 -440 {lab=drivep}
N -300 -440 -300 -420 {lab=drivep}
N -300 -440 -140 -440 {lab=drivep}
N -140 -440 -140 -420 {lab=drivep}
N -340 -490 -340 -440 {lab=toneb_pass}
N -340 -440 -340 -390 {lab=toneb_pass}
N -440 -440 -340 -440 {lab=toneb_pass}
C {iopin.sym} -900 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 460 0 1 {name=p2 lab=vss}
C {iopin.sym} -140 -300 0 1 {name=p3 lab=xp}
C {iopin.sym} 340 -300 0 0 {name=p4 lab=xn}
C {ipin.sym} 640 -300 0 0 {name=p5 lab=ical}
C {ipin.sym} -860 -40 0 0 {name=p6 lab=tone}
C {ipin.sym} -860 360 0 0 {name=p7 lab=calen}
C {lab_pin.sym} -860 -640 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -860 460 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -150 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -150 0 1 {name=MSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 30 -150 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 -150 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 50 -90 0 0 {name=l5 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -40 0 0 {name=MT l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 -40 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -40 0 0 {name=l7 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -420 0 0 {name=MPP l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -420 0 1 {name=MPN l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -450 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 -420 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 -420 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -420 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 240 -420 0 1 {name=l13 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -250 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 -250 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -250 0 0 {name=l15 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -120 0 0 {name=MD l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 700 -170 0 0 {name=l16 sig_type=std_logic lab=nd}
C {lab_pin.sym} 730 -120 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -40 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 -40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -40 0 0 {name=l19 sig_type=std_logic lab=calenb}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -40 0 0 {name=MR l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -40 0 0 {name=l20 sig_type=std_logic lab=nd}
C {lab_pin.sym} 930 -40 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -150 0 0 {name=MSR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -150 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 930 -150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 -100 0 0 {name=l24 sig_type=std_logic lab=replica}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=MPD l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 930 -400 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 870 -250 0 0 {name=l27 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 1 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 990 -300 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -300 0 1 {name=l30 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 310 0 0 {name=MCIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 410 0 0 {name=MCIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 280 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 440 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -650 310 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -650 410 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 310 0 0 {name=MCEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 410 0 0 {name=MCEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 280 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 440 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -470 310 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -470 410 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_wire.sym} -610 360 0 0 {name=l39 sig_type=std_logic lab=calenb}
C {lab_pin.sym} -500 360 0 1 {name=l40 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -90 0 0 {name=MTIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 10 0 0 {name=MTIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -120 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 40 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -650 -90 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -650 10 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_wire.sym} -640 -40 0 0 {name=l45 sig_type=std_logic lab=toneb}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 50 0 0 {name=MTNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 150 0 0 {name=MTNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 20 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 180 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -470 50 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -470 150 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -30 0 0 {name=MGNPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 50 0 0 {name=MGNPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 150 0 0 {name=MGNNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 150 0 0 {name=MGNNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -60 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -200 10 0 0 {name=l51 sig_type=std_logic lab=mgn_mid}
C {lab_pin.sym} -170 -30 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 50 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 150 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -10 150 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 180 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 180 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -30 0 0 {name=l58 sig_type=std_logic lab=calenb}
C {lab_pin.sym} -80 150 0 0 {name=l59 sig_type=std_logic lab=calenb}
C {lab_pin.sym} -40 100 0 1 {name=l60 sig_type=std_logic lab=driven}
C {lab_wire.sym} -420 100 0 0 {name=l61 sig_type=std_logic lab=tone_true}
C {lab_pin.sym} 240 -150 0 1 {name=l62 sig_type=std_logic lab=driven}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -150 0 0 {name=MTGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -150 0 1 {name=MTGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -120 0 1 {name=l63 sig_type=std_logic lab=toneb_pass}
C {lab_pin.sym} -580 -150 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -150 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -510 -150 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -430 -150 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -570 0 0 {name=MGPPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -490 0 0 {name=MGPPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -390 0 0 {name=MGPNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -390 0 0 {name=MGPNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -300 -530 0 0 {name=l69 sig_type=std_logic lab=mgp_mid}
C {lab_pin.sym} -270 -570 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -270 -490 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -270 -390 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} -110 -390 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -360 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -360 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 -570 0 0 {name=l76 sig_type=std_logic lab=calenb}
C {lab_pin.sym} -180 -390 0 0 {name=l77 sig_type=std_logic lab=calenb}
C {lab_pin.sym} -140 -440 0 1 {name=l78 sig_type=std_logic lab=drivep}
C {lab_pin.sym} -440 -440 0 0 {name=l79 sig_type=std_logic lab=toneb_pass}
C {lab_pin.sym} -40 -150 0 0 {name=l80 sig_type=std_logic lab=drivep}
