v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det_sample: track and swap switches, correlated double sampling capacitors and their resets} -200 -380 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vss}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=inn}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=gs}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=gc}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=gsb}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=gcb}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=rac}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=rad}
C {ipin.sym} -200 -30 0 0 {name=p10 lab=rbc}
C {ipin.sym} -200 0 0 0 {name=p11 lab=rbd}
C {ipin.sym} -200 30 0 0 {name=p12 lab=vr}
C {opin.sym} -200 60 0 1 {name=p13 lab=xap}
C {opin.sym} -200 90 0 1 {name=p14 lab=xan}
C {opin.sym} -200 120 0 1 {name=p15 lab=xbp}
C {opin.sym} -200 150 0 1 {name=p16 lab=xbn}
N 20 -270 20 -230 {lab=xap}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=xap}
C {sg13g2_pr/cap_cmim.sym} 20 -200 0 0 {name=CAP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 20 -170 20 -140 {lab=tp}
N 20 -140 20 -100 {lab=tp}
N 20 -140 110 -140 {lab=tp}
C {lab_pin.sym} 110 -140 0 1 {name=l2 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 0 0 {name=MSW1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -70 -50 -70 {lab=gs}
C {lab_pin.sym} -50 -70 0 0 {name=l3 sig_type=std_logic lab=gs}
N 20 -70 50 -70 {lab=vss}
C {lab_pin.sym} 50 -70 0 1 {name=l4 sig_type=std_logic lab=vss}
N 20 -40 20 0 {lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l5 sig_type=std_logic lab=inp}
N 270 -270 270 -230 {lab=xbp}
C {lab_pin.sym} 270 -270 0 1 {name=l6 sig_type=std_logic lab=xbp}
C {sg13g2_pr/cap_cmim.sym} 270 -200 0 0 {name=CBP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 270 -170 270 -130 {lab=tp}
C {lab_pin.sym} 270 -130 0 1 {name=l7 sig_type=std_logic lab=tp}
N 420 -270 420 -230 {lab=tp}
C {lab_pin.sym} 420 -270 0 1 {name=l8 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MSW4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -200 350 -200 {lab=gc}
C {lab_pin.sym} 350 -200 0 0 {name=l9 sig_type=std_logic lab=gc}
N 420 -200 450 -200 {lab=vss}
C {lab_pin.sym} 450 -200 0 1 {name=l10 sig_type=std_logic lab=vss}
N 420 -170 420 -130 {lab=inn}
C {lab_pin.sym} 420 -130 0 1 {name=l11 sig_type=std_logic lab=inn}
N 670 -270 670 -230 {lab=xan}
C {lab_pin.sym} 670 -270 0 1 {name=l12 sig_type=std_logic lab=xan}
C {sg13g2_pr/cap_cmim.sym} 670 -200 0 0 {name=CAN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 670 -170 670 -140 {lab=tn}
N 670 -140 670 -100 {lab=tn}
N 670 -140 760 -140 {lab=tn}
C {lab_pin.sym} 760 -140 0 1 {name=l13 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -70 0 0 {name=MSW2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 630 -70 600 -70 {lab=gs}
C {lab_pin.sym} 600 -70 0 0 {name=l14 sig_type=std_logic lab=gs}
N 670 -70 700 -70 {lab=vss}
C {lab_pin.sym} 700 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
N 670 -40 670 0 {lab=inn}
C {lab_pin.sym} 670 0 0 1 {name=l16 sig_type=std_logic lab=inn}
N 920 -270 920 -230 {lab=xbn}
C {lab_pin.sym} 920 -270 0 1 {name=l17 sig_type=std_logic lab=xbn}
C {sg13g2_pr/cap_cmim.sym} 920 -200 0 0 {name=CBN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 920 -170 920 -130 {lab=tn}
C {lab_pin.sym} 920 -130 0 1 {name=l18 sig_type=std_logic lab=tn}
N 1070 -270 1070 -230 {lab=tn}
C {lab_pin.sym} 1070 -270 0 1 {name=l19 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -200 0 0 {name=MSW3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1030 -200 1000 -200 {lab=gc}
C {lab_pin.sym} 1000 -200 0 0 {name=l20 sig_type=std_logic lab=gc}
N 1070 -200 1100 -200 {lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1070 -170 1070 -130 {lab=inp}
C {lab_pin.sym} 1070 -130 0 1 {name=l22 sig_type=std_logic lab=inp}
N 1320 -270 1320 -230 {lab=tp}
C {lab_pin.sym} 1320 -270 0 1 {name=l23 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MDM1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -200 1250 -200 {lab=gsb}
C {lab_pin.sym} 1250 -200 0 0 {name=l24 sig_type=std_logic lab=gsb}
N 1320 -200 1350 -200 {lab=vss}
C {lab_pin.sym} 1350 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1320 -170 1320 -130 {lab=tp}
C {lab_pin.sym} 1320 -130 0 1 {name=l26 sig_type=std_logic lab=tp}
N 1470 -270 1470 -230 {lab=tp}
C {lab_pin.sym} 1470 -270 0 1 {name=l27 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -200 0 0 {name=MDM4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1430 -200 1400 -200 {lab=gcb}
C {lab_pin.sym} 1400 -200 0 0 {name=l28 sig_type=std_logic lab=gcb}
N 1470 -200 1500 -200 {lab=vss}
C {lab_pin.sym} 1500 -200 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1470 -170 1470 -130 {lab=tp}
C {lab_pin.sym} 1470 -130 0 1 {name=l30 sig_type=std_logic lab=tp}
N 1620 -270 1620 -230 {lab=tn}
C {lab_pin.sym} 1620 -270 0 1 {name=l31 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MDM2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -200 1550 -200 {lab=gsb}
C {lab_pin.sym} 1550 -200 0 0 {name=l32 sig_type=std_logic lab=gsb}
N 1620 -200 1650 -200 {lab=vss}
C {lab_pin.sym} 1650 -200 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1620 -170 1620 -130 {lab=tn}
C {lab_pin.sym} 1620 -130 0 1 {name=l34 sig_type=std_logic lab=tn}
N 1770 -270 1770 -230 {lab=tn}
C {lab_pin.sym} 1770 -270 0 1 {name=l35 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -200 0 0 {name=MDM3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1730 -200 1700 -200 {lab=gcb}
C {lab_pin.sym} 1700 -200 0 0 {name=l36 sig_type=std_logic lab=gcb}
N 1770 -200 1800 -200 {lab=vss}
C {lab_pin.sym} 1800 -200 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1770 -170 1770 -130 {lab=tn}
C {lab_pin.sym} 1770 -130 0 1 {name=l38 sig_type=std_logic lab=tn}
N 2020 -270 2020 -230 {lab=xap}
C {lab_pin.sym} 2020 -270 0 1 {name=l39 sig_type=std_logic lab=xap}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MRAC1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 -200 1950 -200 {lab=rac}
C {lab_pin.sym} 1950 -200 0 0 {name=l40 sig_type=std_logic lab=rac}
N 2020 -200 2050 -200 {lab=vss}
C {lab_pin.sym} 2050 -200 0 1 {name=l41 sig_type=std_logic lab=vss}
N 2020 -170 2020 -130 {lab=vr}
C {lab_pin.sym} 2020 -130 0 1 {name=l42 sig_type=std_logic lab=vr}
N 2170 -270 2170 -230 {lab=xan}
C {lab_pin.sym} 2170 -270 0 1 {name=l43 sig_type=std_logic lab=xan}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -200 0 0 {name=MRAC2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2130 -200 2100 -200 {lab=rac}
C {lab_pin.sym} 2100 -200 0 0 {name=l44 sig_type=std_logic lab=rac}
N 2170 -200 2200 -200 {lab=vss}
C {lab_pin.sym} 2200 -200 0 1 {name=l45 sig_type=std_logic lab=vss}
N 2170 -170 2170 -130 {lab=vr}
C {lab_pin.sym} 2170 -130 0 1 {name=l46 sig_type=std_logic lab=vr}
N 2320 -270 2320 -230 {lab=xap}
C {lab_pin.sym} 2320 -270 0 1 {name=l47 sig_type=std_logic lab=xap}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=MRAD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2280 -200 2250 -200 {lab=rad}
C {lab_pin.sym} 2250 -200 0 0 {name=l48 sig_type=std_logic lab=rad}
N 2320 -200 2350 -200 {lab=vss}
C {lab_pin.sym} 2350 -200 0 1 {name=l49 sig_type=std_logic lab=vss}
N 2320 -170 2320 -130 {lab=xan}
C {lab_pin.sym} 2320 -130 0 1 {name=l50 sig_type=std_logic lab=xan}
N 2520 -270 2520 -230 {lab=xbp}
C {lab_pin.sym} 2520 -270 0 1 {name=l51 sig_type=std_logic lab=xbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=MRBC1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 -200 2450 -200 {lab=rbc}
C {lab_pin.sym} 2450 -200 0 0 {name=l52 sig_type=std_logic lab=rbc}
N 2520 -200 2550 -200 {lab=vss}
C {lab_pin.sym} 2550 -200 0 1 {name=l53 sig_type=std_logic lab=vss}
N 2520 -170 2520 -130 {lab=vr}
C {lab_pin.sym} 2520 -130 0 1 {name=l54 sig_type=std_logic lab=vr}
N 2670 -270 2670 -230 {lab=xbn}
C {lab_pin.sym} 2670 -270 0 1 {name=l55 sig_type=std_logic lab=xbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 -200 0 0 {name=MRBC2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2630 -200 2600 -200 {lab=rbc}
C {lab_pin.sym} 2600 -200 0 0 {name=l56 sig_type=std_logic lab=rbc}
N 2670 -200 2700 -200 {lab=vss}
C {lab_pin.sym} 2700 -200 0 1 {name=l57 sig_type=std_logic lab=vss}
N 2670 -170 2670 -130 {lab=vr}
C {lab_pin.sym} 2670 -130 0 1 {name=l58 sig_type=std_logic lab=vr}
N 2820 -270 2820 -230 {lab=xbp}
C {lab_pin.sym} 2820 -270 0 1 {name=l59 sig_type=std_logic lab=xbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=MRBD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 -200 2750 -200 {lab=rbd}
C {lab_pin.sym} 2750 -200 0 0 {name=l60 sig_type=std_logic lab=rbd}
N 2820 -200 2850 -200 {lab=vss}
C {lab_pin.sym} 2850 -200 0 1 {name=l61 sig_type=std_logic lab=vss}
N 2820 -170 2820 -130 {lab=xbn}
C {lab_pin.sym} 2820 -130 0 1 {name=l62 sig_type=std_logic lab=xbn}
T {first sample on xa as rac and rad open, second on xb as rbc and rbd open;} 0 -340 0 0 0.2 0.2 {}
T {both pairs track the same bottom plates tp and tn, so what the track switches} 0 -320 0 0 0.2 0.2 {}
T {leave there after the second sample moves both alike} 0 -300 0 0 0.2 0.2 {}
T {C 100 fF: kT/C and the preamp's noise per vote near 0.18 % of the lock} 0 -280 0 0 0.2 0.2 {}
T {common-mode switches open first and the short 0.26 ns later,} 0 -260 0 0 0.2 0.2 {}
T {so the switch charge splits evenly between the sides;} 0 -240 0 0 0.2 0.2 {}
T {half-width dummies take back the track switches' charge} 0 -220 0 0 0.2 0.2 {}
