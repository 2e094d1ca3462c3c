v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param side=73.8u unit_scale=1}
E {}
T {cap_bank: binary-weighted MIM bank on one integrating node side} -100 -1100 0 0 0.4 0.4 {}
T {fixed MIM: side is the single MIM that the bank
replaces; the units at code 29 with the off units'
residue add 3.214 pF (2143 um2 of MIM) per unit_scale
at tt, so at code 29 the bank equals that MIM. With
the node's own load it is 0.65 C_nom at code 0} 120 -860 0 0 0.2 0.2 {}
T {unit k: side 8.45 um sqrt(2^k unit_scale)
step 0.105 pF x 2^k x unit_scale} 790 -840 0 0 0.2 0.2 {}
T {switch, 4.5 um x 2^k x unit_scale at L 0.13;
with MFN in series 2 x 910 ohm um / W at slow_hot:
Ron C 0.044 ns in every unit} 840 -400 0 0 0.2 0.2 {}
T {keeper: the plate follows the foot to a VGS
under it on junction leakage alone (0.70 to
0.98 V), a conductance of pS; fed from the
foot, so it draws nothing when the unit is on} 950 -750 0 0 0.2 0.2 {}
T {MFN: second half of the switch. MFU lifts
the foot a VGS under vdd when off, so MS
sees VGS = -V(plate) and leaks fA where
one switch to vss leaks nA at fast_hot} 610 -400 0 0 0.2 0.2 {}
T {drives 2 x 4.5 um x 2^k x unit_scale
of NMOS gate} 420 -400 0 0 0.2 0.2 {}
T {the block's own
input inverter} 250 -400 0 0 0.2 0.2 {}
N -100 -1000 -40 -1000 {lab=vdd}
N -100 -420 4760 -420 {lab=vss}
N -100 -900 4560 -900 {lab=top}
N 100 -870 100 -900 {lab=top}
N 100 -810 100 -420 {lab=vss}
N 760 -870 760 -900 {lab=top}
N 760 -810 760 -760 {lab=plate0}
N 760 -730 790 -730 {lab=vss}
N 760 -760 880 -760 {lab=plate0}
N 920 -730 920 -700 {lab=foot0}
N 920 -700 880 -700 {lab=foot0}
N 880 -730 850 -730 {lab=vss}
N 760 -700 760 -600 {lab=foot0}
N 880 -700 880 -600 {lab=foot0}
N 880 -600 760 -600 {lab=foot0}
N 640 -650 620 -650 {lab=vss}
N 640 -550 670 -550 {lab=vss}
N 640 -620 640 -600 {lab=foot0}
N 640 -600 640 -580 {lab=foot0}
N 640 -600 760 -600 {lab=foot0}
N 640 -520 640 -420 {lab=vss}
N 600 -600 600 -550 {lab=drive0}
N 600 -600 600 -730 {lab=drive0}
N 600 -730 720 -730 {lab=drive0}
N 480 -650 510 -650 {lab=vdd}
N 480 -550 510 -550 {lab=vss}
N 480 -620 480 -600 {lab=drive0}
N 480 -600 480 -580 {lab=drive0}
N 440 -650 440 -600 {lab=codeb0}
N 440 -600 440 -550 {lab=codeb0}
N 480 -600 600 -600 {lab=drive0}
N 480 -520 480 -420 {lab=vss}
N 340 -650 370 -650 {lab=vdd}
N 340 -550 370 -550 {lab=vss}
N 340 -620 340 -600 {lab=codeb0}
N 340 -600 340 -580 {lab=codeb0}
N 300 -650 300 -600 {lab=code0}
N 300 -600 300 -550 {lab=code0}
N 340 -600 440 -600 {lab=codeb0}
N 340 -520 340 -420 {lab=vss}
N 240 -600 300 -600 {lab=code0}
N 1520 -870 1520 -900 {lab=top}
N 1520 -810 1520 -760 {lab=plate1}
N 1520 -730 1550 -730 {lab=vss}
N 1520 -760 1640 -760 {lab=plate1}
N 1680 -730 1680 -700 {lab=foot1}
N 1680 -700 1640 -700 {lab=foot1}
N 1640 -730 1610 -730 {lab=vss}
N 1520 -700 1520 -600 {lab=foot1}
N 1640 -700 1640 -600 {lab=foot1}
N 1640 -600 1520 -600 {lab=foot1}
N 1400 -650 1380 -650 {lab=vss}
N 1400 -550 1430 -550 {lab=vss}
N 1400 -620 1400 -600 {lab=foot1}
N 1400 -600 1400 -580 {lab=foot1}
N 1400 -600 1520 -600 {lab=foot1}
N 1400 -520 1400 -420 {lab=vss}
N 1360 -600 1360 -550 {lab=drive1}
N 1360 -600 1360 -730 {lab=drive1}
N 1360 -730 1480 -730 {lab=drive1}
N 1240 -650 1270 -650 {lab=vdd}
N 1240 -550 1270 -550 {lab=vss}
N 1240 -620 1240 -600 {lab=drive1}
N 1240 -600 1240 -580 {lab=drive1}
N 1200 -650 1200 -600 {lab=codeb1}
N 1200 -600 1200 -550 {lab=codeb1}
N 1240 -600 1360 -600 {lab=drive1}
N 1240 -520 1240 -420 {lab=vss}
N 1100 -650 1130 -650 {lab=vdd}
N 1100 -550 1130 -550 {lab=vss}
N 1100 -620 1100 -600 {lab=codeb1}
N 1100 -600 1100 -580 {lab=codeb1}
N 1060 -650 1060 -600 {lab=code1}
N 1060 -600 1060 -550 {lab=code1}
N 1100 -600 1200 -600 {lab=codeb1}
N 1100 -520 1100 -420 {lab=vss}
N 1000 -600 1060 -600 {lab=code1}
N 2280 -870 2280 -900 {lab=top}
N 2280 -810 2280 -760 {lab=plate2}
N 2280 -730 2310 -730 {lab=vss}
N 2280 -760 2400 -760 {lab=plate2}
N 2440 -730 2440 -700 {lab=foot2}
N 2440 -700 2400 -700 {lab=foot2}
N 2400 -730 2370 -730 {lab=vss}
N 2280 -700 2280 -600 {lab=foot2}
N 2400 -700 2400 -600 {lab=foot2}
N 2400 -600 2280 -600 {lab=foot2}
N 2160 -650 2140 -650 {lab=vss}
N 2160 -550 2190 -550 {lab=vss}
N 2160 -620 2160 -600 {lab=foot2}
N 2160 -600 2160 -580 {lab=foot2}
N 2160 -600 2280 -600 {lab=foot2}
N 2160 -520 2160 -420 {lab=vss}
N 2120 -600 2120 -550 {lab=drive2}
N 2120 -600 2120 -730 {lab=drive2}
N 2120 -730 2240 -730 {lab=drive2}
N 2000 -650 2030 -650 {lab=vdd}
N 2000 -550 2030 -550 {lab=vss}
N 2000 -620 2000 -600 {lab=drive2}
N 2000 -600 2000 -580 {lab=drive2}
N 1960 -650 1960 -600 {lab=codeb2}
N 1960 -600 1960 -550 {lab=codeb2}
N 2000 -600 2120 -600 {lab=drive2}
N 2000 -520 2000 -420 {lab=vss}
N 1860 -650 1890 -650 {lab=vdd}
N 1860 -550 1890 -550 {lab=vss}
N 1860 -620 1860 -600 {lab=codeb2}
N 1860 -600 1860 -580 {lab=codeb2}
N 1820 -650 1820 -600 {lab=code2}
N 1820 -600 1820 -550 {lab=code2}
N 1860 -600 1960 -600 {lab=codeb2}
N 1860 -520 1860 -420 {lab=vss}
N 1760 -600 1820 -600 {lab=code2}
N 3040 -870 3040 -900 {lab=top}
N 3040 -810 3040 -760 {lab=plate3}
N 3040 -730 3070 -730 {lab=vss}
N 3040 -760 3160 -760 {lab=plate3}
N 3200 -730 3200 -700 {lab=foot3}
N 3200 -700 3160 -700 {lab=foot3}
N 3160 -730 3130 -730 {lab=vss}
N 3040 -700 3040 -600 {lab=foot3}
N 3160 -700 3160 -600 {lab=foot3}
N 3160 -600 3040 -600 {lab=foot3}
N 2920 -650 2900 -650 {lab=vss}
N 2920 -550 2950 -550 {lab=vss}
N 2920 -620 2920 -600 {lab=foot3}
N 2920 -600 2920 -580 {lab=foot3}
N 2920 -600 3040 -600 {lab=foot3}
N 2920 -520 2920 -420 {lab=vss}
N 2880 -600 2880 -550 {lab=drive3}
N 2880 -600 2880 -730 {lab=drive3}
N 2880 -730 3000 -730 {lab=drive3}
N 2760 -650 2790 -650 {lab=vdd}
N 2760 -550 2790 -550 {lab=vss}
N 2760 -620 2760 -600 {lab=drive3}
N 2760 -600 2760 -580 {lab=drive3}
N 2720 -650 2720 -600 {lab=codeb3}
N 2720 -600 2720 -550 {lab=codeb3}
N 2760 -600 2880 -600 {lab=drive3}
N 2760 -520 2760 -420 {lab=vss}
N 2620 -650 2650 -650 {lab=vdd}
N 2620 -550 2650 -550 {lab=vss}
N 2620 -620 2620 -600 {lab=codeb3}
N 2620 -600 2620 -580 {lab=codeb3}
N 2580 -650 2580 -600 {lab=code3}
N 2580 -600 2580 -550 {lab=code3}
N 2620 -600 2720 -600 {lab=codeb3}
N 2620 -520 2620 -420 {lab=vss}
N 2520 -600 2580 -600 {lab=code3}
N 3800 -870 3800 -900 {lab=top}
N 3800 -810 3800 -760 {lab=plate4}
N 3800 -730 3830 -730 {lab=vss}
N 3800 -760 3920 -760 {lab=plate4}
N 3960 -730 3960 -700 {lab=foot4}
N 3960 -700 3920 -700 {lab=foot4}
N 3920 -730 3890 -730 {lab=vss}
N 3800 -700 3800 -600 {lab=foot4}
N 3920 -700 3920 -600 {lab=foot4}
N 3920 -600 3800 -600 {lab=foot4}
N 3680 -650 3660 -650 {lab=vss}
N 3680 -550 3710 -550 {lab=vss}
N 3680 -620 3680 -600 {lab=foot4}
N 3680 -600 3680 -580 {lab=foot4}
N 3680 -600 3800 -600 {lab=foot4}
N 3680 -520 3680 -420 {lab=vss}
N 3640 -600 3640 -550 {lab=drive4}
N 3640 -600 3640 -730 {lab=drive4}
N 3640 -730 3760 -730 {lab=drive4}
N 3520 -650 3550 -650 {lab=vdd}
N 3520 -550 3550 -550 {lab=vss}
N 3520 -620 3520 -600 {lab=drive4}
N 3520 -600 3520 -580 {lab=drive4}
N 3480 -650 3480 -600 {lab=codeb4}
N 3480 -600 3480 -550 {lab=codeb4}
N 3520 -600 3640 -600 {lab=drive4}
N 3520 -520 3520 -420 {lab=vss}
N 3380 -650 3410 -650 {lab=vdd}
N 3380 -550 3410 -550 {lab=vss}
N 3380 -620 3380 -600 {lab=codeb4}
N 3380 -600 3380 -580 {lab=codeb4}
N 3340 -650 3340 -600 {lab=code4}
N 3340 -600 3340 -550 {lab=code4}
N 3380 -600 3480 -600 {lab=codeb4}
N 3380 -520 3380 -420 {lab=vss}
N 3280 -600 3340 -600 {lab=code4}
N 4560 -870 4560 -900 {lab=top}
N 4560 -810 4560 -760 {lab=plate5}
N 4560 -730 4590 -730 {lab=vss}
N 4560 -760 4680 -760 {lab=plate5}
N 4720 -730 4720 -700 {lab=foot5}
N 4720 -700 4680 -700 {lab=foot5}
N 4680 -730 4650 -730 {lab=vss}
N 4560 -700 4560 -600 {lab=foot5}
N 4680 -700 4680 -600 {lab=foot5}
N 4680 -600 4560 -600 {lab=foot5}
N 4440 -650 4420 -650 {lab=vss}
N 4440 -550 4470 -550 {lab=vss}
N 4440 -620 4440 -600 {lab=foot5}
N 4440 -600 4440 -580 {lab=foot5}
N 4440 -600 4560 -600 {lab=foot5}
N 4440 -520 4440 -420 {lab=vss}
N 4400 -600 4400 -550 {lab=drive5}
N 4400 -600 4400 -730 {lab=drive5}
N 4400 -730 4520 -730 {lab=drive5}
N 4280 -650 4310 -650 {lab=vdd}
N 4280 -550 4310 -550 {lab=vss}
N 4280 -620 4280 -600 {lab=drive5}
N 4280 -600 4280 -580 {lab=drive5}
N 4240 -650 4240 -600 {lab=codeb5}
N 4240 -600 4240 -550 {lab=codeb5}
N 4280 -600 4400 -600 {lab=drive5}
N 4280 -520 4280 -420 {lab=vss}
N 4140 -650 4170 -650 {lab=vdd}
N 4140 -550 4170 -550 {lab=vss}
N 4140 -620 4140 -600 {lab=codeb5}
N 4140 -600 4140 -580 {lab=codeb5}
N 4100 -650 4100 -600 {lab=code5}
N 4100 -600 4100 -550 {lab=code5}
N 4140 -600 4240 -600 {lab=codeb5}
N 4140 -520 4140 -420 {lab=vss}
N 4040 -600 4100 -600 {lab=code5}
C {iopin.sym} -100 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 -420 0 1 {name=p2 lab=vss}
C {iopin.sym} -100 -900 0 1 {name=p3 lab=top}
C {ipin.sym} 240 -600 0 0 {name=p4 lab=code0}
C {ipin.sym} 1000 -600 0 0 {name=p5 lab=code1}
C {ipin.sym} 1760 -600 0 0 {name=p6 lab=code2}
C {ipin.sym} 2520 -600 0 0 {name=p7 lab=code3}
C {ipin.sym} 3280 -600 0 0 {name=p8 lab=code4}
C {ipin.sym} 4040 -600 0 0 {name=p9 lab=code5}
C {lab_pin.sym} -40 -1000 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 100 -840 0 0 {name=CF model=cap_cmim w=\{sqrt(side*side-unit_scale*2143p)\} l=\{sqrt(side*side-unit_scale*2143p)\} m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -840 0 0 {name=CU0 model=cap_cmim w=\{8.45u*sqrt(1*unit_scale)\} l=\{8.45u*sqrt(1*unit_scale)\} m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -730 0 0 {name=MS0 l=0.13u w=\{4.5u*1*unit_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 790 -730 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -730 2 0 {name=MK0 l=0.13u w=\{0.5u*1*unit_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 820 -760 0 0 {name=w0a sig_type=std_logic lab=plate0}
C {lab_pin.sym} 850 -730 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -650 0 1 {name=MFU0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -550 0 0 {name=MFN0 l=0.13u w=\{4.5u*1*unit_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -680 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -650 0 1 {name=l5 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 620 -650 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -550 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 -600 0 0 {name=w0b sig_type=std_logic lab=foot0}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -650 0 0 {name=MD0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -550 0 0 {name=MD0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -680 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 -650 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 -550 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 540 -600 0 0 {name=w0c sig_type=std_logic lab=drive0}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -650 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -550 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -680 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 -650 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 -550 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 -600 0 0 {name=w0d sig_type=std_logic lab=codeb0}
C {sg13g2_pr/cap_cmim.sym} 1520 -840 0 0 {name=CU1 model=cap_cmim w=\{8.45u*sqrt(2*unit_scale)\} l=\{8.45u*sqrt(2*unit_scale)\} m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -730 0 0 {name=MS1 l=0.13u w=\{4.5u*2*unit_scale\} ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 -730 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -730 2 0 {name=MK1 l=0.13u w=\{0.5u*2*unit_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1580 -760 0 0 {name=w1a sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1610 -730 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -650 0 1 {name=MFU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -550 0 0 {name=MFN1 l=0.13u w=\{4.5u*2*unit_scale\} ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -680 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -650 0 1 {name=l17 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1380 -650 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1430 -550 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1460 -600 0 0 {name=w1b sig_type=std_logic lab=foot1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -650 0 0 {name=MD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -550 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -680 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -650 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -550 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 -600 0 0 {name=w1c sig_type=std_logic lab=drive1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -650 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -550 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -680 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 -650 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 -550 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1150 -600 0 0 {name=w1d sig_type=std_logic lab=codeb1}
C {sg13g2_pr/cap_cmim.sym} 2280 -840 0 0 {name=CU2 model=cap_cmim w=\{8.45u*sqrt(4*unit_scale)\} l=\{8.45u*sqrt(4*unit_scale)\} m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -730 0 0 {name=MS2 l=0.13u w=\{4.5u*4*unit_scale\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2310 -730 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -730 2 0 {name=MK2 l=0.13u w=\{0.5u*4*unit_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2340 -760 0 0 {name=w2a sig_type=std_logic lab=plate2}
C {lab_pin.sym} 2370 -730 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -650 0 1 {name=MFU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -550 0 0 {name=MFN2 l=0.13u w=\{4.5u*4*unit_scale\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -680 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 -650 0 1 {name=l29 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 2140 -650 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2190 -550 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2220 -600 0 0 {name=w2b sig_type=std_logic lab=foot2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -650 0 0 {name=MD2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -550 0 0 {name=MD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -680 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2030 -650 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2030 -550 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2060 -600 0 0 {name=w2c sig_type=std_logic lab=drive2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -650 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -550 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -680 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1890 -650 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1890 -550 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1910 -600 0 0 {name=w2d sig_type=std_logic lab=codeb2}
C {sg13g2_pr/cap_cmim.sym} 3040 -840 0 0 {name=CU3 model=cap_cmim w=\{8.45u*sqrt(8*unit_scale)\} l=\{8.45u*sqrt(8*unit_scale)\} m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -730 0 0 {name=MS3 l=0.13u w=\{4.5u*8*unit_scale\} ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3070 -730 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -730 2 0 {name=MK3 l=0.13u w=\{0.5u*8*unit_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3100 -760 0 0 {name=w3a sig_type=std_logic lab=plate3}
C {lab_pin.sym} 3130 -730 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -650 0 1 {name=MFU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -550 0 0 {name=MFN3 l=0.13u w=\{4.5u*8*unit_scale\} ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -680 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 -650 0 1 {name=l41 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 2900 -650 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2950 -550 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2980 -600 0 0 {name=w3b sig_type=std_logic lab=foot3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -650 0 0 {name=MD3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -550 0 0 {name=MD3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -680 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2790 -650 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2790 -550 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2820 -600 0 0 {name=w3c sig_type=std_logic lab=drive3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -650 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -550 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -680 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2650 -650 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2650 -550 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2670 -600 0 0 {name=w3d sig_type=std_logic lab=codeb3}
C {sg13g2_pr/cap_cmim.sym} 3800 -840 0 0 {name=CU4 model=cap_cmim w=\{8.45u*sqrt(16*unit_scale)\} l=\{8.45u*sqrt(16*unit_scale)\} m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 -730 0 0 {name=MS4 l=0.13u w=\{4.5u*16*unit_scale\} ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3830 -730 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 -730 2 0 {name=MK4 l=0.13u w=\{0.5u*16*unit_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3860 -760 0 0 {name=w4a sig_type=std_logic lab=plate4}
C {lab_pin.sym} 3890 -730 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -650 0 1 {name=MFU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 -550 0 0 {name=MFN4 l=0.13u w=\{4.5u*16*unit_scale\} ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -680 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 -650 0 1 {name=l53 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 3660 -650 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3710 -550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3740 -600 0 0 {name=w4b sig_type=std_logic lab=foot4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -650 0 0 {name=MD4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -550 0 0 {name=MD4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -680 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3550 -650 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3550 -550 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3580 -600 0 0 {name=w4c sig_type=std_logic lab=drive4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -650 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -550 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -680 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3410 -650 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3410 -550 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3430 -600 0 0 {name=w4d sig_type=std_logic lab=codeb4}
C {sg13g2_pr/cap_cmim.sym} 4560 -840 0 0 {name=CU5 model=cap_cmim w=\{8.45u*sqrt(32*unit_scale)\} l=\{8.45u*sqrt(32*unit_scale)\} m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 -730 0 0 {name=MS5 l=0.13u w=\{4.5u*32*unit_scale\} ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4590 -730 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -730 2 0 {name=MK5 l=0.13u w=\{0.5u*32*unit_scale\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4620 -760 0 0 {name=w5a sig_type=std_logic lab=plate5}
C {lab_pin.sym} 4650 -730 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 -650 0 1 {name=MFU5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 -550 0 0 {name=MFN5 l=0.13u w=\{4.5u*32*unit_scale\} ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 -680 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 -650 0 1 {name=l65 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 4420 -650 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4470 -550 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4500 -600 0 0 {name=w5b sig_type=std_logic lab=foot5}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 -650 0 0 {name=MD5P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 -550 0 0 {name=MD5N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 -680 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4310 -650 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4310 -550 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4340 -600 0 0 {name=w5c sig_type=std_logic lab=drive5}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 -650 0 0 {name=MI5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -550 0 0 {name=MI5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 -680 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4170 -650 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4170 -550 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4190 -600 0 0 {name=w5d sig_type=std_logic lab=codeb5}
