v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sf_buf: source-follower output buffer} -160 -340 0 0 0.4 0.4 {}
T {follower, output near VCM - 0.42 V
gain 0.8 from body effect} 70 -180 0 0 0.2 0.2 {}
T {follower, side n} 490 -180 0 1 0.2 0.2 {}
T {sink diode, 10 uA} 345 35 0 0 0.2 0.2 {}
T {sink, 3:1 for 30 uA
pole near 70 MHz into 1 pF} -120 45 0 1 0.2 0.2 {}
T {sink, side n} 660 50 0 0 0.2 0.2 {}
N -160 -240 580 -240 {lab=vdd}
N -160 180 580 180 {lab=vss}
N -20 -240 -20 -150 {lab=vdd}
N -140 -120 -60 -120 {lab=inp}
N -20 -90 -20 -30 {lab=outp}
N -140 -30 -20 -30 {lab=outp}
N -20 -120 50 -120 {lab=vss}
N 580 -240 580 -150 {lab=vdd}
N 620 -120 740 -120 {lab=inn}
N 580 -90 580 -30 {lab=outn}
N 580 -30 720 -30 {lab=outn}
N 510 -120 580 -120 {lab=vss}
N -20 60 -20 90 {lab=vss}
N -20 90 -20 180 {lab=vss}
N 280 60 280 90 {lab=vss}
N 280 90 280 180 {lab=vss}
N 580 60 580 90 {lab=vss}
N 580 90 580 180 {lab=vss}
N -20 -30 -20 30 {lab=outp}
N 580 -30 580 30 {lab=outn}
N 20 0 20 60 {lab=isf}
N 240 0 240 60 {lab=isf}
N 540 0 540 60 {lab=isf}
N 20 0 540 0 {lab=isf}
N 280 0 280 30 {lab=isf}
N 280 -60 280 0 {lab=isf}
C {iopin.sym} -160 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 180 0 1 {name=p2 lab=vss}
C {ipin.sym} -140 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} 740 -120 0 1 {name=p4 lab=inn}
C {opin.sym} -140 -30 0 1 {name=p5 lab=outp}
C {opin.sym} 720 -30 0 0 {name=p6 lab=outn}
C {ipin.sym} 280 -60 1 0 {name=p7 lab=isf}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -120 0 0 {name=MFP l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 1 {name=MFN l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=MSD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 1 {name=MSP l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=MSN l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 50 -120 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 510 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
