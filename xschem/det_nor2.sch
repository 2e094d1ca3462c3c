v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param wn=0.3u wp=1.2u}
E {}
T {det_nor2: two-input NOR} -200 -380 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=a}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=b}
C {opin.sym} -200 -180 0 1 {name=p5 lab=y}
N 20 -270 20 -230 {lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA w=\{wp\} l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -200 -50 -200 {lab=a}
C {lab_pin.sym} -50 -200 0 0 {name=l2 sig_type=std_logic lab=a}
N 20 -200 50 -200 {lab=vdd}
C {lab_pin.sym} 50 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -170 20 -140 {lab=m}
N 20 -140 20 -100 {lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -70 0 0 {name=MPB w=\{wp\} l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -70 -50 -70 {lab=b}
C {lab_pin.sym} -50 -70 0 0 {name=l4 sig_type=std_logic lab=b}
N 20 -70 50 -70 {lab=vdd}
C {lab_pin.sym} 50 -70 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 20 -40 20 -10 {lab=y}
N 20 -10 20 30 {lab=y}
N 20 -10 110 -10 {lab=y}
C {lab_pin.sym} 110 -10 0 1 {name=l6 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA w=\{wn\} l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 60 -50 60 {lab=a}
C {lab_pin.sym} -50 60 0 0 {name=l7 sig_type=std_logic lab=a}
N 20 60 50 60 {lab=vss}
C {lab_pin.sym} 50 60 0 1 {name=l8 sig_type=std_logic lab=vss}
N 20 90 20 130 {lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=vss}
N 320 -270 320 -230 {lab=y}
C {lab_pin.sym} 320 -270 0 1 {name=l10 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MNB w=\{wn\} l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 -200 250 -200 {lab=b}
C {lab_pin.sym} 250 -200 0 0 {name=l11 sig_type=std_logic lab=b}
N 320 -200 350 -200 {lab=vss}
C {lab_pin.sym} 350 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
N 320 -170 320 -130 {lab=vss}
C {lab_pin.sym} 320 -130 0 1 {name=l13 sig_type=std_logic lab=vss}
