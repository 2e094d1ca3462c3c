v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param side=73.8u unit_scale=1}
E {}
T {cap_bank: fixed MIM and seven binary-weighted switched units on one integrating node side} 0 -1000 0 0 0.4 0.4 {}
T {fixed MIM: side is the single MIM that the bank
replaces; the closed units at code 58, the open
units' residue (plates at vss) and the edges stand
for 2084 um2 of it per unit_scale, so code 58 equals
that MIM within 0.15 LSB at the corners. With the
node's load the bank is 0.65 C_nom at code 0} 60 -470 0 0 0.2 0.2 {}
T {a closed unit's plate is at vss, and clear closes every unit
once after power-up, so every off plate starts and stays there} 400 -260 0 0 0.2 0.2 {}
N 0 -700 200 -700 {lab=top}
N 0 -300 200 -300 {lab=vss}
N 200 -700 500 -700 {lab=top}
N 200 -300 500 -300 {lab=vss}
N 500 -700 800 -700 {lab=top}
N 500 -300 800 -300 {lab=vss}
N 800 -700 1100 -700 {lab=top}
N 800 -300 1100 -300 {lab=vss}
N 1100 -700 1400 -700 {lab=top}
N 1100 -300 1400 -300 {lab=vss}
N 1400 -700 1700 -700 {lab=top}
N 1400 -300 1700 -300 {lab=vss}
N 1700 -700 2000 -700 {lab=top}
N 1700 -300 2000 -300 {lab=vss}
N 2000 -700 2300 -700 {lab=top}
N 2000 -300 2300 -300 {lab=vss}
N 0 -850 60 -850 {lab=vdd}
N 0 -800 60 -800 {lab=clear}
N 200 -700 200 -530 {lab=top}
N 200 -470 200 -300 {lab=vss}
N 500 -700 500 -580 {lab=top}
N 500 -420 500 -300 {lab=vss}
N 360 -520 420 -520 {lab=code0}
N 800 -700 800 -580 {lab=top}
N 800 -420 800 -300 {lab=vss}
N 660 -520 720 -520 {lab=code1}
N 1100 -700 1100 -580 {lab=top}
N 1100 -420 1100 -300 {lab=vss}
N 960 -520 1020 -520 {lab=code2}
N 1400 -700 1400 -580 {lab=top}
N 1400 -420 1400 -300 {lab=vss}
N 1260 -520 1320 -520 {lab=code3}
N 1700 -700 1700 -580 {lab=top}
N 1700 -420 1700 -300 {lab=vss}
N 1560 -520 1620 -520 {lab=code4}
N 2000 -700 2000 -580 {lab=top}
N 2000 -420 2000 -300 {lab=vss}
N 1860 -520 1920 -520 {lab=code5}
N 2300 -700 2300 -580 {lab=top}
N 2300 -420 2300 -300 {lab=vss}
N 2160 -520 2220 -520 {lab=code6}
C {iopin.sym} 0 -850 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -300 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -700 0 1 {name=p3 lab=top}
C {ipin.sym} 0 -800 0 0 {name=p4 lab=clear}
C {ipin.sym} 360 -520 0 0 {name=p5 lab=code0}
C {ipin.sym} 660 -520 0 0 {name=p6 lab=code1}
C {ipin.sym} 960 -520 0 0 {name=p7 lab=code2}
C {ipin.sym} 1260 -520 0 0 {name=p8 lab=code3}
C {ipin.sym} 1560 -520 0 0 {name=p9 lab=code4}
C {ipin.sym} 1860 -520 0 0 {name=p10 lab=code5}
C {ipin.sym} 2160 -520 0 0 {name=p11 lab=code6}
C {lab_pin.sym} 60 -850 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -800 0 1 {name=l2 sig_type=std_logic lab=clear}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=CF model=cap_cmim w=\{sqrt(side*side-unit_scale*2084p)\} l=\{sqrt(side*side-unit_scale*2084p)\} m=1 spiceprefix=X}
C {cap_unit.sym} 500 -500 0 0 {name=XU0 weight=1 unit_scale=\{unit_scale\}}
C {lab_pin.sym} 420 -500 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -480 0 0 {name=l4 sig_type=std_logic lab=clear}
C {cap_unit.sym} 800 -500 0 0 {name=XU1 weight=2 unit_scale=\{unit_scale\}}
C {lab_pin.sym} 720 -500 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -480 0 0 {name=l6 sig_type=std_logic lab=clear}
C {cap_unit.sym} 1100 -500 0 0 {name=XU2 weight=4 unit_scale=\{unit_scale\}}
C {lab_pin.sym} 1020 -500 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -480 0 0 {name=l8 sig_type=std_logic lab=clear}
C {cap_unit.sym} 1400 -500 0 0 {name=XU3 weight=8 unit_scale=\{unit_scale\}}
C {lab_pin.sym} 1320 -500 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -480 0 0 {name=l10 sig_type=std_logic lab=clear}
C {cap_unit.sym} 1700 -500 0 0 {name=XU4 weight=16 unit_scale=\{unit_scale\}}
C {lab_pin.sym} 1620 -500 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -480 0 0 {name=l12 sig_type=std_logic lab=clear}
C {cap_unit.sym} 2000 -500 0 0 {name=XU5 weight=32 unit_scale=\{unit_scale\}}
C {lab_pin.sym} 1920 -500 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -480 0 0 {name=l14 sig_type=std_logic lab=clear}
C {cap_unit.sym} 2300 -500 0 0 {name=XU6 weight=64 unit_scale=\{unit_scale\}}
C {lab_pin.sym} 2220 -500 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -480 0 0 {name=l16 sig_type=std_logic lab=clear}
