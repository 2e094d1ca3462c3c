v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell: switched-unit transconductor with DDA common-mode feedback} -240 -560 0 0 0.4 0.4 {}
T {not used in this cell} -180 652 0 0 0.2 0.2 {}
T {U0, always on, 5.6 um2 in two fingers
W/L 2.47 gives Ispec 1.95 uA
IC 2.3 at 4.5 uA (narrow), 14 at 27.6 uA (wide)
L 1.5 um against velocity saturation} -40 -205 0 1 0.2 0.2 {}
T {switched, as U0} 270 -60 0 1 0.2 0.2 {}
T {switched, as U0} 530 -60 0 0 0.2 0.2 {}
T {switched, as U0} 750 -60 0 1 0.2 0.2 {}
T {switched, as U0} 1010 -60 0 0 0.2 0.2 {}
T {U0, side n} 1320 -190 0 0 0.2 0.2 {}
T {load, side n} 460 -345 0 1 0.2 0.2 {}
T {load, IC 2.6 narrow, 5.4 wide
L 1 um keeps the gate pole high} 820 -345 0 0 0.2 0.2 {}
T {pass switch, W/L 23
3.1 kohm at slow_cold with
the input 60 mV under VCM} 100 95 0 1 0.2 0.2 {}
T {holds gsp at vss
in wide mode} 140 225 0 1 0.2 0.2 {}
T {pass switch, side n} 1140 95 0 0 0.2 0.2 {}
T {pull-down, side n} 1140 225 0 0 0.2 0.2 {}
T {tail sink, W/L 24 for VDSsat under 0.1 V
at slow_hot; 1536 um2 of gate, because the
cutoff follows this mirror's matching} 560 320 0 1 0.2 0.2 {}
T {tail diode, 1:2 of MT (8 um fingers);
1:2 rather than 1:4 halves its share
of the cutoff's mismatch variance} 900 330 0 0 0.2 0.2 {}
T {DDA pair, IC 11 at 7 uA
the larger VGS leaves the pair VDS
between VCM - VGS and the diode} 1720 -70 0 0 0.2 0.2 {}
T {reference side into the diode,
so the feedback is negative} 2000 -185 0 0 0.2 0.2 {}
T {reference side, side n} 2290 -185 0 0 0.2 0.2 {}
T {DDA pair, side n} 2540 -65 0 1 0.2 0.2 {}
T {CMFB diode, K = 2 to each load} 2190 -365 0 0 0.2 0.2 {}
T {sense-side diode, so both DDA
halves see one VDS (DIBL would
make 20 mV of CM offset)} 1760 -365 0 0 0.2 0.2 {}
T {CMFB tail, Itail/4 per pair, so K = 2
loads carry Itail/2. Mirrored from MTD
(8 um fingers) so the CMFB current follows
the tail through a mode change} 1750 95 0 1 0.2 0.2 {}
T {CMFB tail} 2500 95 0 0 0.2 0.2 {}
N -240 -420 2560 -420 {lab=vdd}
N -240 460 2560 460 {lab=vss}
N 520 -350 520 -320 {lab=vdd}
N 520 -420 520 -350 {lab=vdd}
N 760 -350 760 -320 {lab=vdd}
N 760 -420 760 -350 {lab=vdd}
N 560 -320 720 -320 {lab=pgate}
N 640 -320 640 -260 {lab=pgate}
N -160 -230 520 -230 {lab=outn}
N 520 -290 520 -230 {lab=outn}
N 760 -230 1440 -230 {lab=outp}
N 760 -290 760 -230 {lab=outp}
N 20 -230 20 -150 {lab=outn}
N 20 -90 20 0 {lab=tail}
N 20 -120 90 -120 {lab=vss}
N 280 -230 280 -150 {lab=outn}
N 280 -90 280 0 {lab=tail}
N 210 -120 280 -120 {lab=vss}
N 520 -230 520 -150 {lab=outn}
N 520 -90 520 0 {lab=tail}
N 520 -120 590 -120 {lab=vss}
N 1260 -230 1260 -150 {lab=outp}
N 1260 -90 1260 0 {lab=tail}
N 1190 -120 1260 -120 {lab=vss}
N 1000 -230 1000 -150 {lab=outp}
N 1000 -90 1000 0 {lab=tail}
N 1000 -120 1070 -120 {lab=vss}
N 760 -230 760 -150 {lab=outp}
N 760 -90 760 0 {lab=tail}
N 690 -120 760 -120 {lab=vss}
N 20 0 1260 0 {lab=tail}
N -200 -120 -20 -120 {lab=inp}
N 1300 -120 1480 -120 {lab=inn}
N 320 -120 480 -120 {lab=gsp}
N 800 -120 960 -120 {lab=gsn}
N 400 -120 400 180 {lab=gsp}
N 220 180 400 180 {lab=gsp}
N 880 -120 880 180 {lab=gsn}
N 880 180 1060 180 {lab=gsn}
N -80 -120 -80 40 {lab=inp}
N -80 40 220 40 {lab=inp}
N 220 40 220 90 {lab=inp}
N 1360 -120 1360 40 {lab=inn}
N 1060 40 1360 40 {lab=inn}
N 1060 40 1060 90 {lab=inn}
N 220 150 220 180 {lab=gsp}
N 220 180 220 210 {lab=gsp}
N 160 120 180 120 {lab=mode}
N 160 120 160 180 {lab=mode}
N 160 180 160 240 {lab=mode}
N 160 240 180 240 {lab=mode}
N 120 180 160 180 {lab=mode}
N 220 120 290 120 {lab=vdd}
N 220 240 220 270 {lab=vss}
N 220 270 220 460 {lab=vss}
N 1060 150 1060 180 {lab=gsn}
N 1060 180 1060 210 {lab=gsn}
N 1100 120 1120 120 {lab=mode}
N 1120 120 1120 180 {lab=mode}
N 1120 180 1120 240 {lab=mode}
N 1100 240 1120 240 {lab=mode}
N 1120 180 1160 180 {lab=mode}
N 990 120 1060 120 {lab=vdd}
N 1060 240 1060 270 {lab=vss}
N 1060 270 1060 460 {lab=vss}
N 640 0 640 330 {lab=tail}
N 680 360 800 360 {lab=itail}
N 840 300 840 330 {lab=itail}
N 840 260 840 300 {lab=itail}
N 750 300 840 300 {lab=itail}
N 750 300 750 360 {lab=itail}
N 640 360 640 390 {lab=vss}
N 640 390 640 460 {lab=vss}
N 840 360 840 390 {lab=vss}
N 840 390 840 460 {lab=vss}
N 2000 -120 2260 -120 {lab=vcm}
N 2130 -120 2130 -60 {lab=vcm}
N 1700 -120 1770 -120 {lab=vss}
N 1890 -120 1960 -120 {lab=vss}
N 2490 -120 2560 -120 {lab=vss}
N 2300 -120 2370 -120 {lab=vss}
N 1700 -90 1700 0 {lab=csa}
N 1700 0 1960 0 {lab=csa}
N 1960 -90 1960 0 {lab=csa}
N 2300 -90 2300 0 {lab=csb}
N 2300 0 2560 0 {lab=csb}
N 2560 -90 2560 0 {lab=csb}
N 1960 -200 1960 -150 {lab=cmfb}
N 1960 -200 2300 -200 {lab=cmfb}
N 2300 -200 2300 -150 {lab=cmfb}
N 1700 -250 1700 -150 {lab=cmfbs}
N 1700 -250 2560 -250 {lab=cmfbs}
N 2560 -250 2560 -150 {lab=cmfbs}
N 1700 -370 1700 -340 {lab=vdd}
N 1700 -420 1700 -370 {lab=vdd}
N 1700 -310 1700 -280 {lab=cmfbs}
N 1640 -280 1700 -280 {lab=cmfbs}
N 1640 -340 1640 -280 {lab=cmfbs}
N 1640 -340 1660 -340 {lab=cmfbs}
N 2130 -370 2130 -340 {lab=vdd}
N 2130 -420 2130 -370 {lab=vdd}
N 2130 -310 2130 -280 {lab=cmfb}
N 2070 -280 2130 -280 {lab=cmfb}
N 2070 -340 2070 -280 {lab=cmfb}
N 2070 -340 2090 -340 {lab=cmfb}
N 1700 -280 1700 -250 {lab=cmfbs}
N 2130 -280 2130 -200 {lab=cmfb}
N 2130 -280 2210 -280 {lab=cmfb}
N 1830 0 1830 90 {lab=csa}
N 2430 0 2430 90 {lab=csb}
N 1870 120 2390 120 {lab=itail}
N 2130 120 2130 180 {lab=itail}
N 1830 120 1830 150 {lab=vss}
N 1830 150 1830 460 {lab=vss}
N 2430 120 2430 150 {lab=vss}
N 2430 150 2430 460 {lab=vss}
C {iopin.sym} -240 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 460 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} 1480 -120 0 1 {name=p4 lab=inn}
C {opin.sym} 1440 -230 0 0 {name=p5 lab=outp}
C {opin.sym} -160 -230 0 1 {name=p6 lab=outn}
C {ipin.sym} 2130 -60 3 0 {name=p7 lab=vcm}
C {ipin.sym} 840 260 1 0 {name=p8 lab=itail}
C {ipin.sym} -200 620 0 0 {name=p10 lab=mode}
C {ipin.sym} -200 660 0 0 {name=p11 lab=moden}
C {opin.sym} 2210 -280 0 0 {name=p12 lab=cmfb}
C {ipin.sym} 640 -260 3 0 {name=p13 lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MU0P l=1.5u w=3.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 1 {name=MU1P l=1.5u w=3.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=MU2P l=1.5u w=3.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -120 0 1 {name=MU0N l=1.5u w=3.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -120 0 0 {name=MU1N l=1.5u w=3.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -120 0 1 {name=MU2N l=1.5u w=3.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MSPP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MSNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 120 0 1 {name=MSPN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 240 0 1 {name=MSNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 360 0 0 {name=MTD l=8u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 360 0 1 {name=MT l=8u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -320 0 0 {name=MLP l=1u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -320 0 1 {name=MLN l=1u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2110 -340 0 0 {name=MCP l=1u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -340 0 0 {name=MCPS l=1u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -120 0 0 {name=MCA1 l=2u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -120 0 1 {name=MCA2 l=2u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -120 0 1 {name=MCB1 l=2u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -120 0 0 {name=MCB2 l=2u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 120 0 1 {name=MCTA l=8u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2410 120 0 0 {name=MCTB l=8u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 90 -120 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 590 -120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 -120 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 -120 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 -120 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 150 0 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_wire.sym} 400 100 1 0 {name=l8 sig_type=std_logic lab=gsp}
C {lab_wire.sym} 880 100 1 0 {name=l9 sig_type=std_logic lab=gsn}
C {lab_pin.sym} 120 180 0 0 {name=l10 sig_type=std_logic lab=mode}
C {lab_pin.sym} 290 120 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 180 0 1 {name=l12 sig_type=std_logic lab=mode}
C {lab_pin.sym} 990 120 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -120 0 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2600 -120 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1770 -120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1890 -120 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2490 -120 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 -120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2130 180 3 0 {name=l23 sig_type=std_logic lab=itail}
C {lab_wire.sym} 1760 0 0 0 {name=l20 sig_type=std_logic lab=csa}
C {lab_wire.sym} 2500 0 0 0 {name=l21 sig_type=std_logic lab=csb}
C {lab_wire.sym} 1760 -250 0 0 {name=l22 sig_type=std_logic lab=cmfbs}
