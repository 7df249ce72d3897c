v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 130 -120 130 120 {}
L 4 130 120 -130 120 {}
L 4 -130 120 -130 -120 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=inp dir=in}
L 4 -150 -80 -130 -80 {}
T {inp} -125 -86 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=inn dir=in}
L 4 -150 -40 -130 -40 {}
T {inn} -125 -46 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=out dir=out}
L 4 130 -80 150 -80 {}
T {out} 125 -86 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=direct dir=in}
L 4 -150 0 -130 0 {}
T {direct} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=direct_b dir=in}
L 4 -150 40 -130 40 {}
T {direct_b} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=nbias dir=in}
L 4 -150 80 -130 80 {}
T {nbias} -125 74 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vdd dir=inout}
L 4 130 -40 150 -40 {}
T {vdd} 125 -46 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vss dir=inout}
L 4 130 0 150 0 {}
T {vss} 125 -6 0 1 0.2 0.2 {}
T {@symname} -40 -115 0 0 0.3 0.3 {}
T {@name} 110 -145 0 0 0.2 0.2 {}
