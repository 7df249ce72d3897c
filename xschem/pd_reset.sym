v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=pd dir=inout}
L 4 -120 -40 -100 -40 {}
T {pd} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vrst dir=in}
L 4 -120 0 -100 0 {}
T {vrst} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=rst_hv dir=in}
L 4 -120 40 -100 40 {}
T {rst_hv} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=vdd dir=inout}
L 4 100 -40 120 -40 {}
T {vdd} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vss dir=inout}
L 4 100 0 120 0 {}
T {vss} 95 -6 0 1 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.3 0.3 {}
T {@name} 80 -105 0 0 0.2 0.2 {}
