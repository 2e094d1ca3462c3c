v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det_bias: the detector's bias, reference levels and enable} -200 -380 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=isam}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=calen}
C {opin.sym} -200 -180 0 1 {name=p5 lab=en}
C {opin.sym} -200 -150 0 1 {name=p6 lab=enb}
C {opin.sym} -200 -120 0 1 {name=p7 lab=pb}
C {opin.sym} -200 -90 0 1 {name=p8 lab=vr}
C {opin.sym} -200 -60 0 1 {name=p9 lab=vry}
N 20 -270 20 -230 {lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MIEP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -200 -50 -200 {lab=calen}
C {lab_pin.sym} -50 -200 0 0 {name=l2 sig_type=std_logic lab=calen}
N 20 -200 50 -200 {lab=vdd}
C {lab_pin.sym} 50 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -170 20 -140 {lab=enb}
N 20 -140 20 -100 {lab=enb}
N 20 -140 110 -140 {lab=enb}
C {lab_pin.sym} 110 -140 0 1 {name=l4 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 0 0 {name=MIEN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -70 -50 -70 {lab=calen}
C {lab_pin.sym} -50 -70 0 0 {name=l5 sig_type=std_logic lab=calen}
N 20 -70 50 -70 {lab=vss}
C {lab_pin.sym} 50 -70 0 1 {name=l6 sig_type=std_logic lab=vss}
N 20 -40 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vss}
N 220 -270 220 -230 {lab=vdd}
C {lab_pin.sym} 220 -270 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MIE2P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -200 150 -200 {lab=enb}
C {lab_pin.sym} 150 -200 0 0 {name=l9 sig_type=std_logic lab=enb}
N 220 -200 250 -200 {lab=vdd}
C {lab_pin.sym} 250 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 220 -170 220 -140 {lab=en}
N 220 -140 220 -100 {lab=en}
N 220 -140 310 -140 {lab=en}
C {lab_pin.sym} 310 -140 0 1 {name=l11 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -70 0 0 {name=MIE2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -70 150 -70 {lab=enb}
C {lab_pin.sym} 150 -70 0 0 {name=l12 sig_type=std_logic lab=enb}
N 220 -70 250 -70 {lab=vss}
C {lab_pin.sym} 250 -70 0 1 {name=l13 sig_type=std_logic lab=vss}
N 220 -40 220 0 {lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l14 sig_type=std_logic lab=vss}
N 470 -270 470 -230 {lab=isam}
C {lab_pin.sym} 470 -270 0 1 {name=l15 sig_type=std_logic lab=isam}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -200 0 0 {name=MNS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 430 -200 400 -200 {lab=en}
C {lab_pin.sym} 400 -200 0 0 {name=l16 sig_type=std_logic lab=en}
N 470 -200 500 -200 {lab=vss}
C {lab_pin.sym} 500 -200 0 1 {name=l17 sig_type=std_logic lab=vss}
N 470 -170 470 -140 {lab=nb}
N 470 -140 470 -100 {lab=nb}
N 470 -140 560 -140 {lab=nb}
C {lab_pin.sym} 560 -140 0 1 {name=l18 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -70 0 0 {name=MNB w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 430 -70 400 -70 {lab=nb}
C {lab_pin.sym} 400 -70 0 0 {name=l19 sig_type=std_logic lab=nb}
N 470 -70 500 -70 {lab=vss}
C {lab_pin.sym} 500 -70 0 1 {name=l20 sig_type=std_logic lab=vss}
N 470 -40 470 0 {lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l21 sig_type=std_logic lab=vss}
N 670 -270 670 -230 {lab=nb}
C {lab_pin.sym} 670 -270 0 1 {name=l22 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -200 0 0 {name=MNBD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 630 -200 600 -200 {lab=enb}
C {lab_pin.sym} 600 -200 0 0 {name=l23 sig_type=std_logic lab=enb}
N 670 -200 700 -200 {lab=vss}
C {lab_pin.sym} 700 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
N 670 -170 670 -130 {lab=vss}
C {lab_pin.sym} 670 -130 0 1 {name=l25 sig_type=std_logic lab=vss}
N 920 -270 920 -230 {lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPB w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -200 850 -200 {lab=pb}
C {lab_pin.sym} 850 -200 0 0 {name=l27 sig_type=std_logic lab=pb}
N 920 -200 950 -200 {lab=vdd}
C {lab_pin.sym} 950 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 920 -170 920 -140 {lab=pb}
N 920 -140 920 -100 {lab=pb}
N 920 -140 1010 -140 {lab=pb}
C {lab_pin.sym} 1010 -140 0 1 {name=l29 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -70 0 0 {name=MNMS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -70 850 -70 {lab=en}
C {lab_pin.sym} 850 -70 0 0 {name=l30 sig_type=std_logic lab=en}
N 920 -70 950 -70 {lab=vss}
C {lab_pin.sym} 950 -70 0 1 {name=l31 sig_type=std_logic lab=vss}
N 920 -40 920 -10 {lab=nm}
N 920 -10 920 30 {lab=nm}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MNM w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 60 850 60 {lab=nb}
C {lab_pin.sym} 850 60 0 0 {name=l32 sig_type=std_logic lab=nb}
N 920 60 950 60 {lab=vss}
C {lab_pin.sym} 950 60 0 1 {name=l33 sig_type=std_logic lab=vss}
N 920 90 920 130 {lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1120 -270 1120 -230 {lab=vdd}
C {lab_pin.sym} 1120 -270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPBU w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1080 -200 1050 -200 {lab=en}
C {lab_pin.sym} 1050 -200 0 0 {name=l36 sig_type=std_logic lab=en}
N 1120 -200 1150 -200 {lab=vdd}
C {lab_pin.sym} 1150 -200 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1120 -170 1120 -130 {lab=pb}
C {lab_pin.sym} 1120 -130 0 1 {name=l38 sig_type=std_logic lab=pb}
N 1370 -270 1370 -230 {lab=vdd}
C {lab_pin.sym} 1370 -270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -200 0 0 {name=MPTR w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1330 -200 1300 -200 {lab=pb}
C {lab_pin.sym} 1300 -200 0 0 {name=l40 sig_type=std_logic lab=pb}
N 1370 -200 1400 -200 {lab=vdd}
C {lab_pin.sym} 1400 -200 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1370 -170 1370 -140 {lab=vry}
N 1370 -140 1370 -100 {lab=vry}
N 1370 -140 1460 -140 {lab=vry}
C {lab_pin.sym} 1460 -140 0 1 {name=l42 sig_type=std_logic lab=vry}
C {sg13g2_pr/rppd.sym} 1370 -70 0 0 {name=RVY w=0.5e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1370 -40 1370 -10 {lab=vr}
N 1370 -10 1370 30 {lab=vr}
N 1370 -10 1460 -10 {lab=vr}
C {lab_pin.sym} 1460 -10 0 1 {name=l43 sig_type=std_logic lab=vr}
C {sg13g2_pr/rppd.sym} 1370 60 0 0 {name=RV w=0.5e-6 l=94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1370 90 1370 130 {lab=vss}
C {lab_pin.sym} 1370 130 0 1 {name=l44 sig_type=std_logic lab=vss}
N 1620 -270 1620 -230 {lab=vry}
C {lab_pin.sym} 1620 -270 0 1 {name=l45 sig_type=std_logic lab=vry}
C {sg13g2_pr/cap_cmim.sym} 1620 -200 0 0 {name=CVRY model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 1620 -170 1620 -130 {lab=vss}
C {lab_pin.sym} 1620 -130 0 1 {name=l46 sig_type=std_logic lab=vss}
N 1770 -270 1770 -230 {lab=vr}
C {lab_pin.sym} 1770 -270 0 1 {name=l47 sig_type=std_logic lab=vr}
C {sg13g2_pr/cap_cmim.sym} 1770 -200 0 0 {name=CVR model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 1770 -170 1770 -130 {lab=vss}
C {lab_pin.sym} 1770 -130 0 1 {name=l48 sig_type=std_logic lab=vss}
N 1920 -270 1920 -230 {lab=vry}
C {lab_pin.sym} 1920 -270 0 1 {name=l49 sig_type=std_logic lab=vry}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=MNRDY w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 -200 1850 -200 {lab=enb}
C {lab_pin.sym} 1850 -200 0 0 {name=l50 sig_type=std_logic lab=enb}
N 1920 -200 1950 -200 {lab=vss}
C {lab_pin.sym} 1950 -200 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1920 -170 1920 -130 {lab=vss}
C {lab_pin.sym} 1920 -130 0 1 {name=l52 sig_type=std_logic lab=vss}
N 2120 -270 2120 -230 {lab=vr}
C {lab_pin.sym} 2120 -270 0 1 {name=l53 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=MNRD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 -200 2050 -200 {lab=enb}
C {lab_pin.sym} 2050 -200 0 0 {name=l54 sig_type=std_logic lab=enb}
N 2120 -200 2150 -200 {lab=vss}
C {lab_pin.sym} 2150 -200 0 1 {name=l55 sig_type=std_logic lab=vss}
N 2120 -170 2120 -130 {lab=vss}
C {lab_pin.sym} 2120 -130 0 1 {name=l56 sig_type=std_logic lab=vss}
T {calen inverters} 0 -320 0 0 0.2 0.2 {}
T {isam: 8 bank fingers, 5 uA at tt; the diode at IC 1.6 holds
the pin at 0.22 to 0.36 V, at least 0.78 V under vdd for the bank} 450 -340 0 0 0.2 0.2 {}
T {series switches open isam and the mirror while off,
pull-ups and pull-downs hold every gate at a rail} 900 -340 0 0 0.2 0.2 {}
T {vr 0.30 V under the sampling nodes, 0.45 V of overdrive
on their switches; vry 0.47 V for the later stages} 1350 -340 0 0 0.2 0.2 {}
