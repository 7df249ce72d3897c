v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 320 100 320 {}
L 4 -100 -20 -100 320 {}
L 4 100 -20 100 320 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd dir=inout}
T {pd} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=x dir=inout}
T {x} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=z dir=inout}
T {z} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vref dir=in}
T {vref} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=inp dir=inout}
T {inp} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=inn dir=inout}
T {inn} -95 94 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=out dir=in}
T {out} -95 114 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=rst dir=in}
T {rst} -95 134 0 0 0.2 0.2 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=rst_hv dir=out}
T {rst_hv} -95 154 0 0 0.2 0.2 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=direct dir=out}
T {direct} -95 174 0 0 0.2 0.2 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=direct_b dir=out}
T {direct_b} -95 194 0 0 0.2 0.2 {}
L 7 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=edge dir=out}
T {edge} -95 214 0 0 0.2 0.2 {}
L 7 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=vdd dir=inout}
T {vdd} -95 234 0 0 0.2 0.2 {}
L 7 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=vdig dir=inout}
T {vdig} -95 254 0 0 0.2 0.2 {}
L 7 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=vss dir=inout}
T {vss} -95 274 0 0 0.2 0.2 {}
T {@symname} -60 325 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.3 0.3 {}
