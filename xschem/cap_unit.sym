v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname weight=@weight unit_scale=@unit_scale"
template="name=XU0 weight=1 unit_scale=1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=top dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=clear dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code dir=in}
L 4 -80 0 -60 0 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {w @weight} 65 15 0 0 0.2 0.2 {}
T {top} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 40 0 0 0.15 0.15 {}
T {vdd} -55 -5 0 0 0.15 0.15 {}
T {code} -55 -25 0 0 0.15 0.15 {}
T {clear} -55 15 0 0 0.15 0.15 {}
