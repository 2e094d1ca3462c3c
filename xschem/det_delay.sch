v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det_delay: delay line of four slow inverters, taps after the third and the fourth} -200 -380 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=a}
C {opin.sym} -200 -210 0 1 {name=p4 lab=y3}
C {opin.sym} -200 -180 0 1 {name=p5 lab=y4}
N 20 -270 20 -230 {lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -200 -50 -200 {lab=a}
C {lab_pin.sym} -50 -200 0 0 {name=l2 sig_type=std_logic lab=a}
N 20 -200 50 -200 {lab=vdd}
C {lab_pin.sym} 50 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -170 20 -140 {lab=y1}
N 20 -140 20 -100 {lab=y1}
N 20 -140 110 -140 {lab=y1}
C {lab_pin.sym} 110 -140 0 1 {name=l4 sig_type=std_logic lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 0 0 {name=MN1 w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -70 -50 -70 {lab=a}
C {lab_pin.sym} -50 -70 0 0 {name=l5 sig_type=std_logic lab=a}
N 20 -70 50 -70 {lab=vss}
C {lab_pin.sym} 50 -70 0 1 {name=l6 sig_type=std_logic lab=vss}
N 20 -40 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vss}
N 320 -270 320 -230 {lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -200 250 -200 {lab=y1}
C {lab_pin.sym} 250 -200 0 0 {name=l9 sig_type=std_logic lab=y1}
N 320 -200 350 -200 {lab=vdd}
C {lab_pin.sym} 350 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 320 -170 320 -140 {lab=y2}
N 320 -140 320 -100 {lab=y2}
N 320 -140 410 -140 {lab=y2}
C {lab_pin.sym} 410 -140 0 1 {name=l11 sig_type=std_logic lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -70 0 0 {name=MN2 w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 -70 250 -70 {lab=y1}
C {lab_pin.sym} 250 -70 0 0 {name=l12 sig_type=std_logic lab=y1}
N 320 -70 350 -70 {lab=vss}
C {lab_pin.sym} 350 -70 0 1 {name=l13 sig_type=std_logic lab=vss}
N 320 -40 320 0 {lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l14 sig_type=std_logic lab=vss}
N 620 -270 620 -230 {lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP3 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -200 550 -200 {lab=y2}
C {lab_pin.sym} 550 -200 0 0 {name=l16 sig_type=std_logic lab=y2}
N 620 -200 650 -200 {lab=vdd}
C {lab_pin.sym} 650 -200 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 620 -170 620 -140 {lab=y3}
N 620 -140 620 -100 {lab=y3}
N 620 -140 710 -140 {lab=y3}
C {lab_pin.sym} 710 -140 0 1 {name=l18 sig_type=std_logic lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -70 0 0 {name=MN3 w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -70 550 -70 {lab=y2}
C {lab_pin.sym} 550 -70 0 0 {name=l19 sig_type=std_logic lab=y2}
N 620 -70 650 -70 {lab=vss}
C {lab_pin.sym} 650 -70 0 1 {name=l20 sig_type=std_logic lab=vss}
N 620 -40 620 0 {lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l21 sig_type=std_logic lab=vss}
N 920 -270 920 -230 {lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP4 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -200 850 -200 {lab=y3}
C {lab_pin.sym} 850 -200 0 0 {name=l23 sig_type=std_logic lab=y3}
N 920 -200 950 -200 {lab=vdd}
C {lab_pin.sym} 950 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 920 -170 920 -140 {lab=y4}
N 920 -140 920 -100 {lab=y4}
N 920 -140 1010 -140 {lab=y4}
C {lab_pin.sym} 1010 -140 0 1 {name=l25 sig_type=std_logic lab=y4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -70 0 0 {name=MN4 w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -70 850 -70 {lab=y3}
C {lab_pin.sym} 850 -70 0 0 {name=l26 sig_type=std_logic lab=y3}
N 920 -70 950 -70 {lab=vss}
C {lab_pin.sym} 950 -70 0 1 {name=l27 sig_type=std_logic lab=vss}
N 920 -40 920 0 {lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {about 4 ns a stage: the resets close again only after the latch has decided} 0 -340 0 0 0.2 0.2 {}
