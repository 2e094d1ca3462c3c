v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param wn=0.3u wp=0.6u}
E {}
T {det_inv: inverter} -200 -380 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=a}
C {opin.sym} -200 -210 0 1 {name=p4 lab=y}
N 20 -270 20 -230 {lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP w=\{wp\} l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -200 -50 -200 {lab=a}
C {lab_pin.sym} -50 -200 0 0 {name=l2 sig_type=std_logic lab=a}
N 20 -200 50 -200 {lab=vdd}
C {lab_pin.sym} 50 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -170 20 -140 {lab=y}
N 20 -140 20 -100 {lab=y}
N 20 -140 110 -140 {lab=y}
C {lab_pin.sym} 110 -140 0 1 {name=l4 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 0 0 {name=MN w=\{wn\} l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -70 -50 -70 {lab=a}
C {lab_pin.sym} -50 -70 0 0 {name=l5 sig_type=std_logic lab=a}
N 20 -70 50 -70 {lab=vss}
C {lab_pin.sym} 50 -70 0 1 {name=l6 sig_type=std_logic lab=vss}
N 20 -40 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vss}
