v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det_latch: StrongARM latch and the set-reset latch that holds the decision} -200 -380 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=ck}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=en}
C {opin.sym} -200 -120 0 1 {name=p7 lab=decision}
N 20 -270 20 -230 {lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MST w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -200 -50 -200 {lab=ck}
C {lab_pin.sym} -50 -200 0 0 {name=l2 sig_type=std_logic lab=ck}
N 20 -200 50 -200 {lab=vdd}
C {lab_pin.sym} 50 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -170 20 -130 {lab=st}
C {lab_pin.sym} 20 -130 0 1 {name=l4 sig_type=std_logic lab=st}
N 270 -270 270 -230 {lab=st}
C {lab_pin.sym} 270 -270 0 1 {name=l5 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MIA w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 230 -200 200 -200 {lab=inp}
C {lab_pin.sym} 200 -200 0 0 {name=l6 sig_type=std_logic lab=inp}
N 270 -200 300 -200 {lab=st}
C {lab_pin.sym} 300 -200 0 1 {name=l7 sig_type=std_logic lab=st}
N 270 -170 270 -140 {lab=da}
N 270 -140 270 -100 {lab=da}
N 270 -140 180 -140 {lab=da}
C {lab_pin.sym} 180 -140 0 0 {name=l8 sig_type=std_logic lab=da}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -70 0 0 {name=MLA w=2u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 230 -70 200 -70 {lab=ob}
C {lab_pin.sym} 200 -70 0 0 {name=l9 sig_type=std_logic lab=ob}
N 270 -70 300 -70 {lab=vdd}
C {lab_pin.sym} 300 -70 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 270 -40 270 -10 {lab=oa}
N 270 -10 270 30 {lab=oa}
N 270 -10 360 -10 {lab=oa}
C {lab_pin.sym} 360 -10 0 1 {name=l11 sig_type=std_logic lab=oa}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 60 0 0 {name=MNA w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 230 60 200 60 {lab=ob}
C {lab_pin.sym} 200 60 0 0 {name=l12 sig_type=std_logic lab=ob}
N 270 60 300 60 {lab=vss}
C {lab_pin.sym} 300 60 0 1 {name=l13 sig_type=std_logic lab=vss}
N 270 90 270 130 {lab=vss}
C {lab_pin.sym} 270 130 0 1 {name=l14 sig_type=std_logic lab=vss}
N 570 -270 570 -230 {lab=st}
C {lab_pin.sym} 570 -270 0 1 {name=l15 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -200 0 0 {name=MIB w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 530 -200 500 -200 {lab=inn}
C {lab_pin.sym} 500 -200 0 0 {name=l16 sig_type=std_logic lab=inn}
N 570 -200 600 -200 {lab=st}
C {lab_pin.sym} 600 -200 0 1 {name=l17 sig_type=std_logic lab=st}
N 570 -170 570 -140 {lab=db}
N 570 -140 570 -100 {lab=db}
N 570 -140 480 -140 {lab=db}
C {lab_pin.sym} 480 -140 0 0 {name=l18 sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -70 0 0 {name=MLB w=2u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 530 -70 500 -70 {lab=oa}
C {lab_pin.sym} 500 -70 0 0 {name=l19 sig_type=std_logic lab=oa}
N 570 -70 600 -70 {lab=vdd}
C {lab_pin.sym} 600 -70 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 570 -40 570 -10 {lab=ob}
N 570 -10 570 30 {lab=ob}
N 570 -10 660 -10 {lab=ob}
C {lab_pin.sym} 660 -10 0 1 {name=l21 sig_type=std_logic lab=ob}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 60 0 0 {name=MNB w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 530 60 500 60 {lab=oa}
C {lab_pin.sym} 500 60 0 0 {name=l22 sig_type=std_logic lab=oa}
N 570 60 600 60 {lab=vss}
C {lab_pin.sym} 600 60 0 1 {name=l23 sig_type=std_logic lab=vss}
N 570 90 570 130 {lab=vss}
C {lab_pin.sym} 570 130 0 1 {name=l24 sig_type=std_logic lab=vss}
N 870 -270 870 -230 {lab=oa}
C {lab_pin.sym} 870 -270 0 1 {name=l25 sig_type=std_logic lab=oa}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -200 0 0 {name=MCA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 830 -200 800 -200 {lab=ck}
C {lab_pin.sym} 800 -200 0 0 {name=l26 sig_type=std_logic lab=ck}
N 870 -200 900 -200 {lab=vss}
C {lab_pin.sym} 900 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
N 870 -170 870 -130 {lab=vss}
C {lab_pin.sym} 870 -130 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1020 -270 1020 -230 {lab=ob}
C {lab_pin.sym} 1020 -270 0 1 {name=l29 sig_type=std_logic lab=ob}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MCB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -200 950 -200 {lab=ck}
C {lab_pin.sym} 950 -200 0 0 {name=l30 sig_type=std_logic lab=ck}
N 1020 -200 1050 -200 {lab=vss}
C {lab_pin.sym} 1050 -200 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1020 -170 1020 -130 {lab=vss}
C {lab_pin.sym} 1020 -130 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1170 -270 1170 -230 {lab=da}
C {lab_pin.sym} 1170 -270 0 1 {name=l33 sig_type=std_logic lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -200 0 0 {name=MCC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1130 -200 1100 -200 {lab=ck}
C {lab_pin.sym} 1100 -200 0 0 {name=l34 sig_type=std_logic lab=ck}
N 1170 -200 1200 -200 {lab=vss}
C {lab_pin.sym} 1200 -200 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1170 -170 1170 -130 {lab=vss}
C {lab_pin.sym} 1170 -130 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1320 -270 1320 -230 {lab=db}
C {lab_pin.sym} 1320 -270 0 1 {name=l37 sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MCD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -200 1250 -200 {lab=ck}
C {lab_pin.sym} 1250 -200 0 0 {name=l38 sig_type=std_logic lab=ck}
N 1320 -200 1350 -200 {lab=vss}
C {lab_pin.sym} 1350 -200 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1320 -170 1320 -130 {lab=vss}
C {lab_pin.sym} 1320 -130 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1570 -270 1570 -230 {lab=vdd}
C {lab_pin.sym} 1570 -270 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -200 0 0 {name=MBAP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1530 -200 1500 -200 {lab=oa}
C {lab_pin.sym} 1500 -200 0 0 {name=l42 sig_type=std_logic lab=oa}
N 1570 -200 1600 -200 {lab=vdd}
C {lab_pin.sym} 1600 -200 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1570 -170 1570 -140 {lab=oab}
N 1570 -140 1570 -100 {lab=oab}
N 1570 -140 1660 -140 {lab=oab}
C {lab_pin.sym} 1660 -140 0 1 {name=l44 sig_type=std_logic lab=oab}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -70 0 0 {name=MBAN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1530 -70 1500 -70 {lab=oa}
C {lab_pin.sym} 1500 -70 0 0 {name=l45 sig_type=std_logic lab=oa}
N 1570 -70 1600 -70 {lab=vss}
C {lab_pin.sym} 1600 -70 0 1 {name=l46 sig_type=std_logic lab=vss}
N 1570 -40 1570 0 {lab=vss}
C {lab_pin.sym} 1570 0 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1770 -270 1770 -230 {lab=vdd}
C {lab_pin.sym} 1770 -270 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -200 0 0 {name=MBBP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1730 -200 1700 -200 {lab=ob}
C {lab_pin.sym} 1700 -200 0 0 {name=l49 sig_type=std_logic lab=ob}
N 1770 -200 1800 -200 {lab=vdd}
C {lab_pin.sym} 1800 -200 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 1770 -170 1770 -140 {lab=obb}
N 1770 -140 1770 -100 {lab=obb}
N 1770 -140 1860 -140 {lab=obb}
C {lab_pin.sym} 1860 -140 0 1 {name=l51 sig_type=std_logic lab=obb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -70 0 0 {name=MBBN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1730 -70 1700 -70 {lab=ob}
C {lab_pin.sym} 1700 -70 0 0 {name=l52 sig_type=std_logic lab=ob}
N 1770 -70 1800 -70 {lab=vss}
C {lab_pin.sym} 1800 -70 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1770 -40 1770 0 {lab=vss}
C {lab_pin.sym} 1770 0 0 1 {name=l54 sig_type=std_logic lab=vss}
N 2020 -270 2020 -230 {lab=vdd}
C {lab_pin.sym} 2020 -270 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MQPA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 -200 1950 -200 {lab=oab}
C {lab_pin.sym} 1950 -200 0 0 {name=l56 sig_type=std_logic lab=oab}
N 2020 -200 2050 -200 {lab=vdd}
C {lab_pin.sym} 2050 -200 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 2020 -170 2020 -140 {lab=q}
N 2020 -140 2020 -100 {lab=q}
N 2020 -140 2110 -140 {lab=q}
C {lab_pin.sym} 2110 -140 0 1 {name=l58 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -70 0 0 {name=MQNA w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 -70 1950 -70 {lab=oab}
C {lab_pin.sym} 1950 -70 0 0 {name=l59 sig_type=std_logic lab=oab}
N 2020 -70 2050 -70 {lab=vss}
C {lab_pin.sym} 2050 -70 0 1 {name=l60 sig_type=std_logic lab=vss}
N 2020 -40 2020 -10 {lab=q1}
N 2020 -10 2020 30 {lab=q1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=MQNB w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 60 1950 60 {lab=qb}
C {lab_pin.sym} 1950 60 0 0 {name=l61 sig_type=std_logic lab=qb}
N 2020 60 2050 60 {lab=vss}
C {lab_pin.sym} 2050 60 0 1 {name=l62 sig_type=std_logic lab=vss}
N 2020 90 2020 120 {lab=q2}
N 2020 120 2020 160 {lab=q2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 190 0 0 {name=MQNC w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 190 1950 190 {lab=vdd}
C {lab_pin.sym} 1950 190 0 0 {name=l63 sig_type=std_logic lab=vdd}
N 2020 190 2050 190 {lab=vss}
C {lab_pin.sym} 2050 190 0 1 {name=l64 sig_type=std_logic lab=vss}
N 2020 220 2020 260 {lab=vss}
C {lab_pin.sym} 2020 260 0 1 {name=l65 sig_type=std_logic lab=vss}
N 2220 -270 2220 -230 {lab=vdd}
C {lab_pin.sym} 2220 -270 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MQPB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 -200 2150 -200 {lab=qb}
C {lab_pin.sym} 2150 -200 0 0 {name=l67 sig_type=std_logic lab=qb}
N 2220 -200 2250 -200 {lab=vdd}
C {lab_pin.sym} 2250 -200 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 2220 -170 2220 -130 {lab=q}
C {lab_pin.sym} 2220 -130 0 1 {name=l69 sig_type=std_logic lab=q}
N 2370 -270 2370 -230 {lab=vdd}
C {lab_pin.sym} 2370 -270 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -200 0 0 {name=MQPC w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2330 -200 2300 -200 {lab=vdd}
C {lab_pin.sym} 2300 -200 0 0 {name=l71 sig_type=std_logic lab=vdd}
N 2370 -200 2400 -200 {lab=vdd}
C {lab_pin.sym} 2400 -200 0 1 {name=l72 sig_type=std_logic lab=vdd}
N 2370 -170 2370 -130 {lab=q}
C {lab_pin.sym} 2370 -130 0 1 {name=l73 sig_type=std_logic lab=q}
N 2570 -270 2570 -230 {lab=vdd}
C {lab_pin.sym} 2570 -270 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -200 0 0 {name=MRPA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2530 -200 2500 -200 {lab=obb}
C {lab_pin.sym} 2500 -200 0 0 {name=l75 sig_type=std_logic lab=obb}
N 2570 -200 2600 -200 {lab=vdd}
C {lab_pin.sym} 2600 -200 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 2570 -170 2570 -140 {lab=qb}
N 2570 -140 2570 -100 {lab=qb}
N 2570 -140 2660 -140 {lab=qb}
C {lab_pin.sym} 2660 -140 0 1 {name=l77 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -70 0 0 {name=MRNA w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2530 -70 2500 -70 {lab=obb}
C {lab_pin.sym} 2500 -70 0 0 {name=l78 sig_type=std_logic lab=obb}
N 2570 -70 2600 -70 {lab=vss}
C {lab_pin.sym} 2600 -70 0 1 {name=l79 sig_type=std_logic lab=vss}
N 2570 -40 2570 -10 {lab=r1}
N 2570 -10 2570 30 {lab=r1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 60 0 0 {name=MRNB w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2530 60 2500 60 {lab=q}
C {lab_pin.sym} 2500 60 0 0 {name=l80 sig_type=std_logic lab=q}
N 2570 60 2600 60 {lab=vss}
C {lab_pin.sym} 2600 60 0 1 {name=l81 sig_type=std_logic lab=vss}
N 2570 90 2570 120 {lab=r2}
N 2570 120 2570 160 {lab=r2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 190 0 0 {name=MRNC w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2530 190 2500 190 {lab=en}
C {lab_pin.sym} 2500 190 0 0 {name=l82 sig_type=std_logic lab=en}
N 2570 190 2600 190 {lab=vss}
C {lab_pin.sym} 2600 190 0 1 {name=l83 sig_type=std_logic lab=vss}
N 2570 220 2570 260 {lab=vss}
C {lab_pin.sym} 2570 260 0 1 {name=l84 sig_type=std_logic lab=vss}
N 2770 -270 2770 -230 {lab=vdd}
C {lab_pin.sym} 2770 -270 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -200 0 0 {name=MRPB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2730 -200 2700 -200 {lab=q}
C {lab_pin.sym} 2700 -200 0 0 {name=l86 sig_type=std_logic lab=q}
N 2770 -200 2800 -200 {lab=vdd}
C {lab_pin.sym} 2800 -200 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 2770 -170 2770 -130 {lab=qb}
C {lab_pin.sym} 2770 -130 0 1 {name=l88 sig_type=std_logic lab=qb}
N 2920 -270 2920 -230 {lab=vdd}
C {lab_pin.sym} 2920 -270 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=MRPC w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2880 -200 2850 -200 {lab=en}
C {lab_pin.sym} 2850 -200 0 0 {name=l90 sig_type=std_logic lab=en}
N 2920 -200 2950 -200 {lab=vdd}
C {lab_pin.sym} 2950 -200 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 2920 -170 2920 -130 {lab=qb}
C {lab_pin.sym} 2920 -130 0 1 {name=l92 sig_type=std_logic lab=qb}
N 3170 -270 3170 -230 {lab=vdd}
C {lab_pin.sym} 3170 -270 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -200 0 0 {name=MOP w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3130 -200 3100 -200 {lab=qb}
C {lab_pin.sym} 3100 -200 0 0 {name=l94 sig_type=std_logic lab=qb}
N 3170 -200 3200 -200 {lab=vdd}
C {lab_pin.sym} 3200 -200 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 3170 -170 3170 -140 {lab=decision}
N 3170 -140 3170 -100 {lab=decision}
N 3170 -140 3260 -140 {lab=decision}
C {lab_pin.sym} 3260 -140 0 1 {name=l96 sig_type=std_logic lab=decision}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -70 0 0 {name=MON w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3130 -70 3100 -70 {lab=qb}
C {lab_pin.sym} 3100 -70 0 0 {name=l97 sig_type=std_logic lab=qb}
N 3170 -70 3200 -70 {lab=vss}
C {lab_pin.sym} 3200 -70 0 1 {name=l98 sig_type=std_logic lab=vss}
N 3170 -40 3170 0 {lab=vss}
C {lab_pin.sym} 3170 0 0 1 {name=l99 sig_type=std_logic lab=vss}
N 3370 -270 3370 -230 {lab=vdd}
C {lab_pin.sym} 3370 -270 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 -200 0 0 {name=MODP w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3330 -200 3300 -200 {lab=q}
C {lab_pin.sym} 3300 -200 0 0 {name=l101 sig_type=std_logic lab=q}
N 3370 -200 3400 -200 {lab=vdd}
C {lab_pin.sym} 3400 -200 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 3370 -170 3370 -140 {lab=qd}
N 3370 -140 3370 -100 {lab=qd}
N 3370 -140 3460 -140 {lab=qd}
C {lab_pin.sym} 3460 -140 0 1 {name=l103 sig_type=std_logic lab=qd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 -70 0 0 {name=MODN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3330 -70 3300 -70 {lab=q}
C {lab_pin.sym} 3300 -70 0 0 {name=l104 sig_type=std_logic lab=q}
N 3370 -70 3400 -70 {lab=vss}
C {lab_pin.sym} 3400 -70 0 1 {name=l105 sig_type=std_logic lab=vss}
N 3370 -40 3370 0 {lab=vss}
C {lab_pin.sym} 3370 0 0 1 {name=l106 sig_type=std_logic lab=vss}
T {StrongARM, PMOS inputs near 0.4 V; it evaluates while ck is low
and sits precharged while the samples are taken} 0 -340 0 0 0.2 0.2 {}
T {set-reset latch: holds the decision until the next one;
with en low qb is held high, so decision reads 0} 2000 -340 0 0 0.2 0.2 {}
T {the always-on and always-off devices on q and qd
match the loads of qb and decision} 2000 -290 0 0 0.2 0.2 {}
