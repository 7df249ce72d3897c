v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pd dir=inout}
L 7 -80 0 -60 0 {}
T {pd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vrst dir=in}
L 7 -80 20 -60 20 {}
T {vrst} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pd_well dir=in}
L 7 -80 40 -60 40 {}
T {pd_well} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rst_hv dir=in}
L 7 -80 60 -60 60 {}
T {rst_hv} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
L 7 -80 80 -60 80 {}
T {vdd} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
L 7 -80 100 -60 100 {}
T {vss} -55 94 0 0 0.2 0.2 {}
T {@symname} -55 125 0 0 0.3 0.3 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
