v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cal_follower: replica of the output follower for the tuning loop's detector} -200 -380 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -180 0 1 {name=p5 lab=outp}
C {opin.sym} -200 -150 0 1 {name=p6 lab=outn}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=isf}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=calen}
N 20 -270 20 -230 {lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -200 -50 -200 {lab=calen}
C {lab_pin.sym} -50 -200 0 0 {name=l2 sig_type=std_logic lab=calen}
N 20 -200 50 -200 {lab=vdd}
C {lab_pin.sym} 50 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -170 20 -140 {lab=calenb}
N 20 -140 20 -100 {lab=calenb}
N 20 -140 110 -140 {lab=calenb}
C {lab_pin.sym} 110 -140 0 1 {name=l4 sig_type=std_logic lab=calenb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -70 -50 -70 {lab=calen}
C {lab_pin.sym} -50 -70 0 0 {name=l5 sig_type=std_logic lab=calen}
N 20 -70 50 -70 {lab=vss}
C {lab_pin.sym} 50 -70 0 1 {name=l6 sig_type=std_logic lab=vss}
N 20 -40 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vss}
N 270 -270 270 -230 {lab=isf}
C {lab_pin.sym} 270 -270 0 1 {name=l8 sig_type=std_logic lab=isf}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -200 0 0 {name=MG w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 230 -200 200 -200 {lab=calen}
C {lab_pin.sym} 200 -200 0 0 {name=l9 sig_type=std_logic lab=calen}
N 270 -200 300 -200 {lab=vss}
C {lab_pin.sym} 300 -200 0 1 {name=l10 sig_type=std_logic lab=vss}
N 270 -170 270 -130 {lab=gate}
C {lab_pin.sym} 270 -130 0 1 {name=l11 sig_type=std_logic lab=gate}
N 420 -270 420 -230 {lab=gate}
C {lab_pin.sym} 420 -270 0 1 {name=l12 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MGD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -200 350 -200 {lab=calenb}
C {lab_pin.sym} 350 -200 0 0 {name=l13 sig_type=std_logic lab=calenb}
N 420 -200 450 -200 {lab=vss}
C {lab_pin.sym} 450 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
N 420 -170 420 -130 {lab=vss}
C {lab_pin.sym} 420 -130 0 1 {name=l15 sig_type=std_logic lab=vss}
N 720 -270 720 -230 {lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MFP w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -200 650 -200 {lab=inp}
C {lab_pin.sym} 650 -200 0 0 {name=l17 sig_type=std_logic lab=inp}
N 720 -200 750 -200 {lab=vss}
C {lab_pin.sym} 750 -200 0 1 {name=l18 sig_type=std_logic lab=vss}
N 720 -170 720 -140 {lab=outp}
N 720 -140 720 -100 {lab=outp}
N 720 -140 630 -140 {lab=outp}
C {lab_pin.sym} 630 -140 0 0 {name=l19 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -70 0 0 {name=MSP w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -70 650 -70 {lab=gate}
C {lab_pin.sym} 650 -70 0 0 {name=l20 sig_type=std_logic lab=gate}
N 720 -70 750 -70 {lab=vss}
C {lab_pin.sym} 750 -70 0 1 {name=l21 sig_type=std_logic lab=vss}
N 720 -40 720 0 {lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1020 -270 1020 -230 {lab=vdd}
C {lab_pin.sym} 1020 -270 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MFN w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -200 950 -200 {lab=inn}
C {lab_pin.sym} 950 -200 0 0 {name=l24 sig_type=std_logic lab=inn}
N 1020 -200 1050 -200 {lab=vss}
C {lab_pin.sym} 1050 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1020 -170 1020 -140 {lab=outn}
N 1020 -140 1020 -100 {lab=outn}
N 1020 -140 1110 -140 {lab=outn}
C {lab_pin.sym} 1110 -140 0 1 {name=l26 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -70 0 0 {name=MSN w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -70 950 -70 {lab=gate}
C {lab_pin.sym} 950 -70 0 0 {name=l27 sig_type=std_logic lab=gate}
N 1020 -70 1050 -70 {lab=vss}
C {lab_pin.sym} 1050 -70 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1020 -40 1020 0 {lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1320 -270 1320 -230 {lab=outp}
C {lab_pin.sym} 1320 -270 0 1 {name=l30 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1320 -200 0 0 {name=CLP model=cap_cmim w=23.4e-6 l=23.4e-6 m=1 spiceprefix=X}
N 1320 -170 1320 -130 {lab=vss}
C {lab_pin.sym} 1320 -130 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1470 -270 1470 -230 {lab=outn}
C {lab_pin.sym} 1470 -270 0 1 {name=l32 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1470 -200 0 0 {name=CLN model=cap_cmim w=23.4e-6 l=23.4e-6 m=1 spiceprefix=X}
N 1470 -170 1470 -130 {lab=vss}
C {lab_pin.sym} 1470 -130 0 1 {name=l33 sig_type=std_logic lab=vss}
T {same devices, length and current as sf_buf: at a smaller share} 0 -340 0 0 0.2 0.2 {}
T {the replica's own noise alone would pass 0.25 % of the lock per vote} 0 -320 0 0 0.2 0.2 {}
T {MIM 23.4 um a side: with the detector's input and 110 fF of route it} 0 -300 0 0 0.2 0.2 {}
T {gives the follower's phase at 5 MHz into 1 pF and 110 fF of route} 0 -280 0 0 0.2 0.2 {}
T {calen low opens the gate from isf and pulls the sinks' gates to vss} 0 -260 0 0 0.2 0.2 {}
