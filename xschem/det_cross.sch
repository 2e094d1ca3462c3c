v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det_cross: second stage, the first sample less the second} -200 -380 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=pb}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=xap}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=xan}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=xbp}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=xbn}
C {opin.sym} -200 -90 0 1 {name=p8 lab=outp}
C {opin.sym} -200 -60 0 1 {name=p9 lab=outn}
N 20 -270 20 -230 {lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MTA w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -200 -50 -200 {lab=pb}
C {lab_pin.sym} -50 -200 0 0 {name=l2 sig_type=std_logic lab=pb}
N 20 -200 50 -200 {lab=vdd}
C {lab_pin.sym} 50 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -170 20 -130 {lab=sa}
C {lab_pin.sym} 20 -130 0 1 {name=l4 sig_type=std_logic lab=sa}
N 220 -270 220 -230 {lab=vdd}
C {lab_pin.sym} 220 -270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MTB w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -200 150 -200 {lab=pb}
C {lab_pin.sym} 150 -200 0 0 {name=l6 sig_type=std_logic lab=pb}
N 220 -200 250 -200 {lab=vdd}
C {lab_pin.sym} 250 -200 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 220 -170 220 -130 {lab=sb}
C {lab_pin.sym} 220 -130 0 1 {name=l8 sig_type=std_logic lab=sb}
N 470 -270 470 -230 {lab=sa}
C {lab_pin.sym} 470 -270 0 1 {name=l9 sig_type=std_logic lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -200 0 0 {name=MA w=1u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 430 -200 400 -200 {lab=xap}
C {lab_pin.sym} 400 -200 0 0 {name=l10 sig_type=std_logic lab=xap}
N 470 -200 500 -200 {lab=sa}
C {lab_pin.sym} 500 -200 0 1 {name=l11 sig_type=std_logic lab=sa}
N 470 -170 470 -140 {lab=outn}
N 470 -140 470 -100 {lab=outn}
N 470 -140 560 -140 {lab=outn}
C {lab_pin.sym} 560 -140 0 1 {name=l12 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 470 -70 0 0 {name=RN w=0.5e-6 l=140e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 470 -40 470 0 {lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l13 sig_type=std_logic lab=vss}
N 720 -270 720 -230 {lab=sa}
C {lab_pin.sym} 720 -270 0 1 {name=l14 sig_type=std_logic lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MB w=1u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 -200 650 -200 {lab=xan}
C {lab_pin.sym} 650 -200 0 0 {name=l15 sig_type=std_logic lab=xan}
N 720 -200 750 -200 {lab=sa}
C {lab_pin.sym} 750 -200 0 1 {name=l16 sig_type=std_logic lab=sa}
N 720 -170 720 -140 {lab=outp}
N 720 -140 720 -100 {lab=outp}
N 720 -140 810 -140 {lab=outp}
C {lab_pin.sym} 810 -140 0 1 {name=l17 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 720 -70 0 0 {name=RP w=0.5e-6 l=140e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 720 -40 720 0 {lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l18 sig_type=std_logic lab=vss}
N 970 -270 970 -230 {lab=sb}
C {lab_pin.sym} 970 -270 0 1 {name=l19 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -200 0 0 {name=MC w=1u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 930 -200 900 -200 {lab=xbp}
C {lab_pin.sym} 900 -200 0 0 {name=l20 sig_type=std_logic lab=xbp}
N 970 -200 1000 -200 {lab=sb}
C {lab_pin.sym} 1000 -200 0 1 {name=l21 sig_type=std_logic lab=sb}
N 970 -170 970 -130 {lab=outp}
C {lab_pin.sym} 970 -130 0 1 {name=l22 sig_type=std_logic lab=outp}
N 1170 -270 1170 -230 {lab=sb}
C {lab_pin.sym} 1170 -270 0 1 {name=l23 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -200 0 0 {name=MD w=1u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1130 -200 1100 -200 {lab=xbn}
C {lab_pin.sym} 1100 -200 0 0 {name=l24 sig_type=std_logic lab=xbn}
N 1170 -200 1200 -200 {lab=sb}
C {lab_pin.sym} 1200 -200 0 1 {name=l25 sig_type=std_logic lab=sb}
N 1170 -170 1170 -130 {lab=outn}
C {lab_pin.sym} 1170 -130 0 1 {name=l26 sig_type=std_logic lab=outn}
T {pairs on xa and on xb, crossed into shared loads, so the stage amplifies
the first sample less the second; 2.5 uA a side into 73 kohm, gain 3} 0 -340 0 0 0.2 0.2 {}
T {1/0.26 um inputs keep the sampling nodes light} 0 -290 0 0 0.2 0.2 {}
