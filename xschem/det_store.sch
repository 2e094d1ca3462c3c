v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param side=5u}
E {}
T {det_store: series capacitors that store the stage ahead's offset, with their resets} -200 -380 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vss}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=inn}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=rac}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=rad}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=vry}
C {opin.sym} -200 -120 0 1 {name=p7 lab=outp}
C {opin.sym} -200 -90 0 1 {name=p8 lab=outn}
N 20 -270 20 -230 {lab=outp}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 20 -200 0 0 {name=CP model=cap_cmim w=\{side\} l=\{side\} m=1 spiceprefix=X}
N 20 -170 20 -130 {lab=inp}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=inp}
N 170 -270 170 -230 {lab=outn}
C {lab_pin.sym} 170 -270 0 1 {name=l3 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 170 -200 0 0 {name=CN model=cap_cmim w=\{side\} l=\{side\} m=1 spiceprefix=X}
N 170 -170 170 -130 {lab=inn}
C {lab_pin.sym} 170 -130 0 1 {name=l4 sig_type=std_logic lab=inn}
N 420 -270 420 -230 {lab=outp}
C {lab_pin.sym} 420 -270 0 1 {name=l5 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MRP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -200 350 -200 {lab=rac}
C {lab_pin.sym} 350 -200 0 0 {name=l6 sig_type=std_logic lab=rac}
N 420 -200 450 -200 {lab=vss}
C {lab_pin.sym} 450 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
N 420 -170 420 -130 {lab=vry}
C {lab_pin.sym} 420 -130 0 1 {name=l8 sig_type=std_logic lab=vry}
N 570 -270 570 -230 {lab=outn}
C {lab_pin.sym} 570 -270 0 1 {name=l9 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -200 0 0 {name=MRN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 530 -200 500 -200 {lab=rac}
C {lab_pin.sym} 500 -200 0 0 {name=l10 sig_type=std_logic lab=rac}
N 570 -200 600 -200 {lab=vss}
C {lab_pin.sym} 600 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
N 570 -170 570 -130 {lab=vry}
C {lab_pin.sym} 570 -130 0 1 {name=l12 sig_type=std_logic lab=vry}
N 720 -270 720 -230 {lab=outp}
C {lab_pin.sym} 720 -270 0 1 {name=l13 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MRS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -200 650 -200 {lab=rad}
C {lab_pin.sym} 650 -200 0 0 {name=l14 sig_type=std_logic lab=rad}
N 720 -200 750 -200 {lab=vss}
C {lab_pin.sym} 750 -200 0 1 {name=l15 sig_type=std_logic lab=vss}
N 720 -170 720 -130 {lab=outn}
C {lab_pin.sym} 720 -130 0 1 {name=l16 sig_type=std_logic lab=outn}
T {the short opens 0.26 ns after the common-mode switches,
so the switch charge splits evenly between the sides} 0 -340 0 0 0.2 0.2 {}
