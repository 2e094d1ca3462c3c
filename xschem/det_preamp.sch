v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det_preamp: continuous-time preamp on the replica's outputs} -200 -380 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=pb}
C {opin.sym} -200 -150 0 1 {name=p6 lab=outp}
C {opin.sym} -200 -120 0 1 {name=p7 lab=outn}
N 20 -270 20 -230 {lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MT w=128u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -200 -50 -200 {lab=pb}
C {lab_pin.sym} -50 -200 0 0 {name=l2 sig_type=std_logic lab=pb}
N 20 -200 50 -200 {lab=vdd}
C {lab_pin.sym} 50 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -170 20 -130 {lab=tail}
C {lab_pin.sym} 20 -130 0 1 {name=l4 sig_type=std_logic lab=tail}
N 270 -270 270 -230 {lab=tail}
C {lab_pin.sym} 270 -270 0 1 {name=l5 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MA w=40u l=0.26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 230 -200 200 -200 {lab=inp}
C {lab_pin.sym} 200 -200 0 0 {name=l6 sig_type=std_logic lab=inp}
N 270 -200 300 -200 {lab=tail}
C {lab_pin.sym} 300 -200 0 1 {name=l7 sig_type=std_logic lab=tail}
N 270 -170 270 -140 {lab=outn}
N 270 -140 270 -100 {lab=outn}
N 270 -140 360 -140 {lab=outn}
C {lab_pin.sym} 360 -140 0 1 {name=l8 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 270 -70 0 0 {name=RA w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 270 -40 270 0 {lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l9 sig_type=std_logic lab=vss}
N 520 -270 520 -230 {lab=tail}
C {lab_pin.sym} 520 -270 0 1 {name=l10 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MB w=40u l=0.26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 -200 450 -200 {lab=inn}
C {lab_pin.sym} 450 -200 0 0 {name=l11 sig_type=std_logic lab=inn}
N 520 -200 550 -200 {lab=tail}
C {lab_pin.sym} 550 -200 0 1 {name=l12 sig_type=std_logic lab=tail}
N 520 -170 520 -140 {lab=outp}
N 520 -140 520 -100 {lab=outp}
N 520 -140 610 -140 {lab=outp}
C {lab_pin.sym} 610 -140 0 1 {name=l13 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 520 -70 0 0 {name=RB w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 520 -40 520 0 {lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {pair 40/0.26 um, 71 uA a side at tt, gm/Id 14; its width and the} 0 -340 0 0 0.2 0.2 {}
T {gain set the noise that the samples carry (doc/sizing.rst)} 0 -320 0 0 0.2 0.2 {}
T {loads 6.2 kohm rppd, gain 5.7, outputs near 0.44 V} 0 -300 0 0 0.2 0.2 {}
T {input about 90 fF a side with Miller, counted in the replica's load} 0 -280 0 0 0.2 0.2 {}
