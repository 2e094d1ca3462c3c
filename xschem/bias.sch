v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascoded reference, PMOS current bank, VCM divider and mode buffers} -900 -700 0 0 0.4 0.4 {}
T {cascode bias, leaves the bank
about 0.4 V of VSD at every corner} -760 -480 0 1 0.2 0.2 {}
T {1.7 uA for the cascode bias, at MN0's L} -760 -125 0 1 0.2 0.2 {}
T {cascode diode, so MN1
sees MN0's VDS} -310 -215 0 1 0.2 0.2 {}
T {IREF diode, 10 uA; 578 um2, since
its copy sets every cell's tail; W/L 2
keeps its VGS over VDSsat at fast_hot} -270 -95 0 1 0.2 0.2 {}
T {cascode, as MN0C} 310 -215 0 0 0.2 0.2 {}
T {copies IREF into the PMOS bank, as MN0} 260 -75 0 0 0.2 0.2 {}
T {bank diode, 0.625 uA per 1.96/5.6 um finger (IC 9);
fingers at 8 times the first area for the cutoff's
matching; the outputs sit near 0.4 V of VSD} 120 -490 0 1 0.2 0.2 {}
T {tail share, 12.5 uA,
x2 in the cell's sink} 660 -480 0 0 0.2 0.2 {}
T {cascode, the mirror's fingers
at L 2.8 um (W/L as before)} 730 -280 0 0 0.2 0.2 {}
T {extra tail share, 15 uA in wide mode;
the cell's CMFB tails follow it} 960 -480 0 0 0.2 0.2 {}
T {cascode, the mirror's fingers
at L 2.8 um (W/L as before)} 1030 -280 0 0 0.2 0.2 {}
T {steers the share to
the cell in wide mode} 930 -95 0 0 0.2 0.2 {}
T {dumps it in narrow mode,
so the bank never switches} 1220 -150 0 0 0.2 0.2 {}
T {follower reference, 10 uA} 1460 -480 0 0 0.2 0.2 {}
T {cascode} 1530 -280 0 0 0.2 0.2 {}
T {cell 2, same shares as cell 1} 380 210 0 0 0.3 0.3 {}
T {cell 3, same shares as cell 1} 380 770 0 0 0.3 0.3 {}
T {cell 4, same shares as cell 1} 380 1330 0 0 0.3 0.3 {}
T {35 kohm, upper leg
of 0.708 VDD} -540 440 0 1 0.2 0.2 {}
T {85 kohm, 10 uA in the divider} -490 640 0 0 0.2 0.2 {}
T {2 pF decoupling, 24.5 kohm
from VCM puts the corner
near 2.3 MHz} -690 560 0 1 0.2 0.2 {}
T {MODE moves only at a mode change,
at CAL and at DONE, so minimum devices
(the 1 kohm pin resistor sees their gates)} -530 890 0 1 0.2 0.2 {}
T {NAND: held narrow while calen is high;
series NMOS at twice the width} -530 780 0 1 0.2 0.2 {}
T {drives 16 unit-switch gates
and 4 steering gates} -60 900 0 0 0.2 0.2 {}
T {as MI1P} -60 780 0 0 0.2 0.2 {}
N -900 -600 2000 -600 {lab=vdd}
N -900 80 1160 80 {lab=vss}
N -280 -260 -200 -260 {lab=iref}
N -200 -260 -200 -230 {lab=iref}
N -160 -200 160 -200 {lab=iref}
N -100 -260 -100 -200 {lab=iref}
N -200 -260 -100 -260 {lab=iref}
N -200 -170 -200 -130 {lab=nb}
N -200 -130 -200 -110 {lab=nb}
N -200 -110 -200 -90 {lab=nb}
N -160 -60 160 -60 {lab=nb}
N -100 -130 -100 -60 {lab=nb}
N -200 -130 -100 -130 {lab=nb}
N -660 -110 -200 -110 {lab=nb}
N 200 -170 200 -90 {lab=n1}
N -270 -200 -200 -200 {lab=vss}
N 200 -200 270 -200 {lab=vss}
N -200 -60 -200 -30 {lab=vss}
N -200 -30 -200 80 {lab=vss}
N 200 -60 200 -30 {lab=vss}
N 200 -30 200 80 {lab=vss}
N -700 -110 -700 -80 {lab=vss}
N -700 -80 -700 80 {lab=vss}
N 200 -430 200 -230 {lab=pref}
N 200 -600 200 -490 {lab=vdd}
N 200 -490 200 -460 {lab=vdd}
N 200 -410 260 -410 {lab=pref}
N 260 -460 260 -410 {lab=pref}
N 240 -460 260 -460 {lab=pref}
N 260 -540 260 -460 {lab=pref}
N -700 -600 -700 -490 {lab=vdd}
N -700 -490 -700 -460 {lab=vdd}
N -700 -430 -700 -380 {lab=pcas}
N -700 -380 -700 -140 {lab=pcas}
N -660 -460 -640 -460 {lab=pcas}
N -640 -460 -640 -380 {lab=pcas}
N 600 -490 600 -460 {lab=vdd}
N 600 -430 600 -290 {lab=pmTB1}
N 600 -260 670 -260 {lab=vdd}
N 600 -600 600 -490 {lab=vdd}
N 560 -540 560 -460 {lab=pref}
N 560 -380 560 -260 {lab=pcas}
N 600 -230 600 -60 {lab=itail1}
N 900 -490 900 -460 {lab=vdd}
N 900 -430 900 -290 {lab=pmTX1}
N 900 -260 970 -260 {lab=vdd}
N 900 -600 900 -490 {lab=vdd}
N 860 -540 860 -460 {lab=pref}
N 860 -380 860 -260 {lab=pcas}
N 900 -230 900 -190 {lab=psTX1}
N 900 -190 900 -160 {lab=psTX1}
N 900 -190 1160 -190 {lab=psTX1}
N 1160 -190 1160 -160 {lab=psTX1}
N 900 -130 970 -130 {lab=vss}
N 1160 -130 1160 -100 {lab=vss}
N 1160 -100 1160 80 {lab=vss}
N 900 -100 900 -60 {lab=itail1}
N 600 -60 900 -60 {lab=itail1}
N 750 -60 750 -20 {lab=itail1}
N 600 270 600 300 {lab=vdd}
N 600 330 600 470 {lab=pmTB2}
N 600 500 670 500 {lab=vdd}
N 600 530 600 700 {lab=itail2}
N 900 270 900 300 {lab=vdd}
N 900 330 900 470 {lab=pmTX2}
N 900 500 970 500 {lab=vdd}
N 900 530 900 570 {lab=psTX2}
N 900 570 900 600 {lab=psTX2}
N 900 570 1160 570 {lab=psTX2}
N 1160 570 1160 600 {lab=psTX2}
N 900 630 970 630 {lab=vss}
N 1160 630 1160 660 {lab=vss}
N 900 660 900 700 {lab=itail2}
N 600 700 900 700 {lab=itail2}
N 750 700 750 740 {lab=itail2}
N 600 830 600 860 {lab=vdd}
N 600 890 600 1030 {lab=pmTB3}
N 600 1060 670 1060 {lab=vdd}
N 600 1090 600 1260 {lab=itail3}
N 900 830 900 860 {lab=vdd}
N 900 890 900 1030 {lab=pmTX3}
N 900 1060 970 1060 {lab=vdd}
N 900 1090 900 1130 {lab=psTX3}
N 900 1130 900 1160 {lab=psTX3}
N 900 1130 1160 1130 {lab=psTX3}
N 1160 1130 1160 1160 {lab=psTX3}
N 900 1190 970 1190 {lab=vss}
N 1160 1190 1160 1220 {lab=vss}
N 900 1220 900 1260 {lab=itail3}
N 600 1260 900 1260 {lab=itail3}
N 750 1260 750 1300 {lab=itail3}
N 600 1390 600 1420 {lab=vdd}
N 600 1450 600 1590 {lab=pmTB4}
N 600 1620 670 1620 {lab=vdd}
N 600 1650 600 1820 {lab=itail4}
N 900 1390 900 1420 {lab=vdd}
N 900 1450 900 1590 {lab=pmTX4}
N 900 1620 970 1620 {lab=vdd}
N 900 1650 900 1690 {lab=psTX4}
N 900 1690 900 1720 {lab=psTX4}
N 900 1690 1160 1690 {lab=psTX4}
N 1160 1690 1160 1720 {lab=psTX4}
N 900 1750 970 1750 {lab=vss}
N 1160 1750 1160 1780 {lab=vss}
N 900 1780 900 1820 {lab=itail4}
N 600 1820 900 1820 {lab=itail4}
N 750 1820 750 1860 {lab=itail4}
N 1400 -490 1400 -460 {lab=vdd}
N 1400 -600 1400 -490 {lab=vdd}
N 1360 -540 1360 -460 {lab=pref}
N 1360 -380 1360 -260 {lab=pcas}
N 260 -540 1960 -540 {lab=pref}
N -700 -380 1960 -380 {lab=pcas}
N 1400 -430 1400 -290 {lab=pmsf}
N 1400 -260 1470 -260 {lab=vdd}
N 1400 -230 1400 -100 {lab=isf}
N -500 490 -500 520 {lab=vcm}
N -500 520 -500 550 {lab=vcm}
N -640 520 -500 520 {lab=vcm}
N -640 520 -640 550 {lab=vcm}
N -500 520 -400 520 {lab=vcm}
N -500 800 -480 800 {lab=mode_in}
N -500 800 -500 920 {lab=mode_in}
N -500 920 -480 920 {lab=mode_in}
N -440 830 -440 860 {lab=moden}
N -440 860 -440 890 {lab=moden}
N -440 770 -440 800 {lab=vdd}
N -180 800 -160 800 {lab=moden}
N -180 800 -180 920 {lab=moden}
N -180 920 -160 920 {lab=moden}
N -120 830 -120 860 {lab=mode}
N -120 860 -120 890 {lab=mode}
N -120 770 -120 800 {lab=vdd}
N -120 920 -120 950 {lab=vss}
N -600 860 -500 860 {lab=mode_in}
N -440 860 -320 860 {lab=moden}
N -320 860 -180 860 {lab=moden}
N -240 860 -240 940 {lab=moden}
N -120 860 0 860 {lab=mode}
C {iopin.sym} -900 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 80 0 1 {name=p2 lab=vss}
C {ipin.sym} -280 -260 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 860 0 0 {name=p4 lab=mode_in}
C {opin.sym} 0 860 0 0 {name=p5 lab=mode}
C {opin.sym} -240 940 1 0 {name=p6 lab=moden}
C {opin.sym} -400 520 0 0 {name=p7 lab=vcm}
C {opin.sym} 750 -20 1 0 {name=p8 lab=itail1}
C {opin.sym} 750 740 1 0 {name=p9 lab=itail2}
C {opin.sym} 750 1300 1 0 {name=p10 lab=itail3}
C {opin.sym} 750 1860 1 0 {name=p11 lab=itail4}
C {opin.sym} 1400 -100 1 0 {name=p16 lab=isf}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -200 0 1 {name=MN0C l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -60 0 1 {name=MN0 l=17u w=34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -200 0 0 {name=MN1C l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -60 0 0 {name=MN1 l=17u w=34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 -110 0 1 {name=MN2 l=17u w=8.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 -460 0 1 {name=MPB l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -460 0 1 {name=MP0 l=5.6u w=31.36u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -460 0 0 {name=MPTB1 l=5.6u w=39.2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -260 0 0 {name=MPCTB1 l=2.8u w=39.2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -460 0 0 {name=MPTX1 l=5.6u w=47.04u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -260 0 0 {name=MPCTX1 l=2.8u w=47.04u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -130 0 0 {name=MSTX1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -130 0 0 {name=MDTX1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 300 0 0 {name=MPTB2 l=5.6u w=39.2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 500 0 0 {name=MPCTB2 l=2.8u w=39.2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=MPTX2 l=5.6u w=47.04u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 500 0 0 {name=MPCTX2 l=2.8u w=47.04u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 630 0 0 {name=MSTX2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 630 0 0 {name=MDTX2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 860 0 0 {name=MPTB3 l=5.6u w=39.2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1060 0 0 {name=MPCTB3 l=2.8u w=39.2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 860 0 0 {name=MPTX3 l=5.6u w=47.04u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1060 0 0 {name=MPCTX3 l=2.8u w=47.04u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1190 0 0 {name=MSTX3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1190 0 0 {name=MDTX3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1420 0 0 {name=MPTB4 l=5.6u w=39.2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1620 0 0 {name=MPCTB4 l=2.8u w=39.2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1420 0 0 {name=MPTX4 l=5.6u w=47.04u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1620 0 0 {name=MPCTX4 l=2.8u w=47.04u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1750 0 0 {name=MSTX4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1750 0 0 {name=MDTX4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -460 0 0 {name=MPSF l=5.6u w=31.36u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -260 0 0 {name=MPCSF l=2.8u w=31.36u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -500 460 0 0 {name=RT w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -500 580 0 0 {name=RB w=0.5e-6 l=165e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -640 580 0 0 {name=CV model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 920 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 800 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 920 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 800 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} -200 -150 1 1 {name=l1 sig_type=std_logic lab=nb}
C {lab_wire.sym} 200 -130 1 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} -270 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 -540 0 0 {name=l5 sig_type=std_logic lab=pref}
C {lab_wire.sym} -560 -380 0 0 {name=l6 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 600 -295 1 0 {name=l7 sig_type=std_logic lab=pmTB1}
C {lab_pin.sym} 670 -260 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 900 -295 1 0 {name=l9 sig_type=std_logic lab=pmTX1}
C {lab_pin.sym} 970 -260 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1030 -190 0 0 {name=l11 sig_type=std_logic lab=psTX1}
C {lab_pin.sym} 860 -130 0 0 {name=l12 sig_type=std_logic lab=mode}
C {lab_pin.sym} 1120 -130 0 0 {name=l13 sig_type=std_logic lab=moden}
C {lab_pin.sym} 970 -130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 465 1 0 {name=l23 sig_type=std_logic lab=pmTB2}
C {lab_pin.sym} 670 500 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 270 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 300 0 0 {name=l26 sig_type=std_logic lab=pref}
C {lab_pin.sym} 560 500 0 0 {name=l27 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 900 465 1 0 {name=l28 sig_type=std_logic lab=pmTX2}
C {lab_pin.sym} 970 500 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 270 1 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 300 0 0 {name=l31 sig_type=std_logic lab=pref}
C {lab_pin.sym} 860 500 0 0 {name=l32 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 1030 570 0 0 {name=l33 sig_type=std_logic lab=psTX2}
C {lab_pin.sym} 860 630 0 0 {name=l34 sig_type=std_logic lab=mode}
C {lab_pin.sym} 1120 630 0 0 {name=l35 sig_type=std_logic lab=moden}
C {lab_pin.sym} 970 630 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 660 3 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 1025 1 0 {name=l53 sig_type=std_logic lab=pmTB3}
C {lab_pin.sym} 670 1060 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 830 1 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 860 0 0 {name=l56 sig_type=std_logic lab=pref}
C {lab_pin.sym} 560 1060 0 0 {name=l57 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 900 1025 1 0 {name=l58 sig_type=std_logic lab=pmTX3}
C {lab_pin.sym} 970 1060 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 830 1 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 860 0 0 {name=l61 sig_type=std_logic lab=pref}
C {lab_pin.sym} 860 1060 0 0 {name=l62 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 1030 1130 0 0 {name=l63 sig_type=std_logic lab=psTX3}
C {lab_pin.sym} 860 1190 0 0 {name=l64 sig_type=std_logic lab=mode}
C {lab_pin.sym} 1120 1190 0 0 {name=l65 sig_type=std_logic lab=moden}
C {lab_pin.sym} 970 1190 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1220 3 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 1585 1 0 {name=l83 sig_type=std_logic lab=pmTB4}
C {lab_pin.sym} 670 1620 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1390 1 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1420 0 0 {name=l86 sig_type=std_logic lab=pref}
C {lab_pin.sym} 560 1620 0 0 {name=l87 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 900 1585 1 0 {name=l88 sig_type=std_logic lab=pmTX4}
C {lab_pin.sym} 970 1620 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1390 1 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1420 0 0 {name=l91 sig_type=std_logic lab=pref}
C {lab_pin.sym} 860 1620 0 0 {name=l92 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 1030 1690 0 0 {name=l93 sig_type=std_logic lab=psTX4}
C {lab_pin.sym} 860 1750 0 0 {name=l94 sig_type=std_logic lab=mode}
C {lab_pin.sym} 1120 1750 0 0 {name=l95 sig_type=std_logic lab=moden}
C {lab_pin.sym} 970 1750 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1780 3 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1400 -295 1 0 {name=l113 sig_type=std_logic lab=pmsf}
C {lab_pin.sym} 1470 -260 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 430 1 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 610 3 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} -640 610 3 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 770 1 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 770 1 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 950 3 0 {name=l121 sig_type=std_logic lab=vss}
N -320 770 -320 800 {lab=vdd}
N -320 830 -320 860 {lab=moden}
N -440 920 -400 920 {lab=vss}
N -440 950 -440 980 {lab=nandm}
N -440 1010 -440 1040 {lab=vss}
N -520 1010 -480 1010 {lab=caln}
N -520 1010 -520 1160 {lab=caln}
N -680 1160 -520 1160 {lab=caln}
N -400 800 -360 800 {lab=caln}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 800 0 0 {name=MI1Q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 1010 0 0 {name=MI1M l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 770 1 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 920 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 1040 3 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 800 0 0 {name=l125 sig_type=std_logic lab=caln}
N -800 1160 -720 1160 {lab=calen}
N -720 1100 -720 1220 {lab=calen}
N -680 1130 -680 1190 {lab=caln}
N -680 1070 -680 1100 {lab=vdd}
N -680 1220 -680 1250 {lab=vss}
C {ipin.sym} -800 1160 0 0 {name=p17 lab=calen}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1100 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1220 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 1070 1 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 1250 3 0 {name=l127 sig_type=std_logic lab=vss}
T {calen enters through its own inverter} -660 1260 0 0 0.2 0.2 {}
N 1700 -600 1700 -490 {lab=vdd}
N 1700 -490 1700 -460 {lab=vdd}
N 1660 -540 1660 -460 {lab=pref}
N 1660 -380 1660 -260 {lab=pcas}
N 1700 -430 1700 -290 {lab=pmICAL}
N 1700 -260 1770 -260 {lab=vdd}
N 1700 -230 1700 -100 {lab=ical}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -460 0 0 {name=MPICAL l=5.6u w=7.84u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -260 0 0 {name=MPCICAL l=2.8u w=7.84u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -260 0 1 {name=l1700v sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1700 -295 1 0 {name=l1700m sig_type=std_logic lab=pmICAL}
C {opin.sym} 1700 -100 1 0 {name=p18 lab=ical}
N 2000 -600 2000 -490 {lab=vdd}
N 2000 -490 2000 -460 {lab=vdd}
N 1960 -540 1960 -460 {lab=pref}
N 1960 -380 1960 -260 {lab=pcas}
N 2000 -430 2000 -290 {lab=pmISAM}
N 2000 -260 2070 -260 {lab=vdd}
N 2000 -230 2000 -100 {lab=isam}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -460 0 0 {name=MPISAM l=5.6u w=15.68u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -260 0 0 {name=MPCISAM l=2.8u w=15.68u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -260 0 1 {name=l2000v sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2000 -295 1 0 {name=l2000m sig_type=std_logic lab=pmISAM}
C {opin.sym} 2000 -100 1 0 {name=p19 lab=isam}
T {injector tail, 2.5 uA} 1760 -480 0 0 0.2 0.2 {}
T {sampler bias, 5 uA} 2060 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -900 1460 0 0 {name=CW0 model=cparasitic C=810f spiceprefix=X}
C {lab_pin.sym} -900 1430 1 0 {name=lw0a sig_type=std_logic lab=pref}
C {lab_pin.sym} -900 1490 3 0 {name=lw0b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -760 1460 0 0 {name=CW1 model=cparasitic C=810f spiceprefix=X}
C {lab_pin.sym} -760 1430 1 0 {name=lw1a sig_type=std_logic lab=pcas}
C {lab_pin.sym} -760 1490 3 0 {name=lw1b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -620 1460 0 0 {name=CW2 model=cparasitic C=110f spiceprefix=X}
C {lab_pin.sym} -620 1430 1 0 {name=lw2a sig_type=std_logic lab=nb}
C {lab_pin.sym} -620 1490 3 0 {name=lw2b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -480 1460 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} -480 1430 1 0 {name=lw3a sig_type=std_logic lab=n1}
C {lab_pin.sym} -480 1490 3 0 {name=lw3b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 1460 0 0 {name=CW4 model=cparasitic C=110f spiceprefix=X}
C {lab_pin.sym} -340 1430 1 0 {name=lw4a sig_type=std_logic lab=caln}
C {lab_pin.sym} -340 1490 3 0 {name=lw4b sig_type=std_logic lab=vss}
T {estimated route: 10 fF a net and 2 fF per um,
pref and pcas along the bank, 400 um} -920 1540 0 0 0.2 0.2 {}
C {lab_wire.sym} -600 1160 0 0 {name=l128 sig_type=std_logic lab=caln}
C {lab_wire.sym} -440 965 1 0 {name=l129 sig_type=std_logic lab=nandm}
