v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param weight=1 unit_scale=1}
E {}
T {cap_unit: one switched MIM unit of cap_bank} 100 -720 0 0 0.4 0.4 {}
T {MIM: 35.3 um2 x weight x unit_scale of capacitance,
with the kit's 40 aF/um edge taken out of the side,
so a unit is weight times the LSB unit (53 fF at tt)} 720 -560 0 0 0.2 0.2 {}
T {switch: 1.3 um x weight x unit_scale, a finger a weight:
Ron C 0.039 ns at slow_hot. Open, it leaves its plate
at vss with zero VDS, so nothing charges the plate and
no keeper or static current is needed. clear closes it
once after power-up, which returns a plate that the
supply ramp lifted through the MIM} 720 -330 0 0 0.2 0.2 {}
T {slow pull-down, 0.15/10 um a weight: the gate
falls in about 5 ns, so the channel takes its
charge to vss and an opened plate sits only
4 to 11 mV under vss} 560 -240 0 0 0.2 0.2 {}
T {NOR: clear closes the switch
whatever the code} 240 -660 0 0 0.2 0.2 {}
T {every gate device scales with weight,
so every unit's gate edge is alike} 100 -160 0 0 0.2 0.2 {}
N 100 -600 220 -600 {lab=vdd}
N 220 -600 520 -600 {lab=vdd}
N 100 -200 220 -200 {lab=vss}
N 220 -200 360 -200 {lab=vss}
N 360 -200 520 -200 {lab=vss}
N 520 -200 680 -200 {lab=vss}
N 220 -600 220 -550 {lab=vdd}
N 220 -490 220 -450 {lab=stack}
N 220 -390 220 -340 {lab=gateb}
N 220 -340 220 -320 {lab=gateb}
N 220 -340 360 -340 {lab=gateb}
N 360 -340 360 -320 {lab=gateb}
N 220 -260 220 -200 {lab=vss}
N 360 -260 360 -200 {lab=vss}
N 100 -520 180 -520 {lab=clear}
N 100 -350 140 -350 {lab=code}
N 140 -420 140 -350 {lab=code}
N 140 -350 140 -290 {lab=code}
N 140 -420 180 -420 {lab=code}
N 140 -290 180 -290 {lab=code}
N 360 -340 480 -340 {lab=gateb}
N 480 -420 480 -340 {lab=gateb}
N 480 -340 480 -290 {lab=gateb}
N 520 -600 520 -450 {lab=vdd}
N 520 -390 520 -340 {lab=gate}
N 520 -340 520 -320 {lab=gate}
N 520 -340 640 -340 {lab=gate}
N 520 -260 520 -200 {lab=vss}
N 680 -310 680 -200 {lab=vss}
N 680 -400 680 -370 {lab=plate}
N 680 -500 680 -460 {lab=top}
N 680 -500 800 -500 {lab=top}
N 220 -520 250 -520 {lab=vdd}
N 220 -420 250 -420 {lab=vdd}
N 520 -420 550 -420 {lab=vdd}
N 220 -290 250 -290 {lab=vss}
N 360 -290 390 -290 {lab=vss}
N 520 -290 550 -290 {lab=vss}
N 680 -340 710 -340 {lab=vss}
C {iopin.sym} 100 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 -200 0 1 {name=p2 lab=vss}
C {iopin.sym} 800 -500 0 0 {name=p3 lab=top}
C {ipin.sym} 100 -520 0 0 {name=p4 lab=clear}
C {ipin.sym} 100 -350 0 0 {name=p5 lab=code}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -520 0 0 {name=MPC l=0.13u w=\{0.6u*weight\} ng=\{weight\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=MPK l=0.13u w=\{0.6u*weight\} ng=\{weight\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -290 0 0 {name=MNK l=0.13u w=\{0.15u*weight\} ng=\{weight\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -290 0 0 {name=MNC l=0.13u w=\{0.15u*weight\} ng=\{weight\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 0 {name=l1 sig_type=std_logic lab=clear}
C {lab_pin.sym} 250 -520 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 -420 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 -290 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 390 -290 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 290 -340 0 0 {name=w1 sig_type=std_logic lab=gateb}
C {lab_wire.sym} 220 -470 0 1 {name=w4 sig_type=std_logic lab=stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=MDP l=0.13u w=\{0.4u*weight\} ng=\{weight\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -290 0 0 {name=MDN l=10u w=\{0.15u*weight\} ng=\{weight\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 -420 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 550 -290 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 590 -340 0 0 {name=w2 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -340 0 0 {name=MS l=0.13u w=\{1.3u*weight*unit_scale\} ng=\{weight\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 710 -340 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 680 -390 0 1 {name=w3 sig_type=std_logic lab=plate}
C {sg13g2_pr/cap_cmim.sym} 680 -430 0 0 {name=CU model=cap_cmim w=\{sqrt(2.844e-15+weight*unit_scale*35.3p)-53.33n\} l=\{sqrt(2.844e-15+weight*unit_scale*35.3p)-53.33n\} m=1 spiceprefix=X}
