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
L 4 -60 280 60 280 {}
L 4 -60 -20 -60 280 {}
L 4 60 -20 60 280 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=x dir=inout}
L 7 -80 0 -60 0 {}
T {x} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=y dir=in}
L 7 -80 20 -60 20 {}
T {y} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=z dir=inout}
L 7 -80 40 -60 40 {}
T {z} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=reg dir=in}
L 7 -80 60 -60 60 {}
T {reg} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=col dir=out}
L 7 -80 80 -60 80 {}
T {col} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=nbias dir=in}
L 7 -80 100 -60 100 {}
T {nbias} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ncas dir=in}
L 7 -80 120 -60 120 {}
T {ncas} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=sample dir=in}
L 7 -80 140 -60 140 {}
T {sample} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=sample_b dir=in}
L 7 -80 160 -60 160 {}
T {sample_b} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=charge dir=in}
L 7 -80 180 -60 180 {}
T {charge} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=connect dir=in}
L 7 -80 200 -60 200 {}
T {connect} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=connect_b dir=in}
L 7 -80 220 -60 220 {}
T {connect_b} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vdd dir=inout}
L 7 -80 240 -60 240 {}
T {vdd} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=vss dir=inout}
L 7 -80 260 -60 260 {}
T {vss} -55 254 0 0 0.2 0.2 {}
T {@symname} -55 285 0 0 0.3 0.3 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
