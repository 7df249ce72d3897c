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
L 4 -60 520 60 520 {}
L 4 -60 -20 -60 520 {}
L 4 60 -20 60 520 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pd dir=inout}
L 7 -80 0 -60 0 {}
T {pd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=x dir=inout}
L 7 -80 20 -60 20 {}
T {x} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=z dir=inout}
L 7 -80 40 -60 40 {}
T {z} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vref dir=in}
L 7 -80 60 -60 60 {}
T {vref} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vrst dir=inout}
L 7 -80 80 -60 80 {}
T {vrst} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=pd_well dir=inout}
L 7 -80 100 -60 100 {}
T {pd_well} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=inp dir=inout}
L 7 -80 120 -60 120 {}
T {inp} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=inn dir=inout}
L 7 -80 140 -60 140 {}
T {inn} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=out dir=in}
L 7 -80 160 -60 160 {}
T {out} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=rst dir=in}
L 7 -80 180 -60 180 {}
T {rst} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=az dir=in}
L 7 -80 200 -60 200 {}
T {az} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=rst_sw dir=out}
L 7 -80 220 -60 220 {}
T {rst_sw} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=reg dir=out}
L 7 -80 240 -60 240 {}
T {reg} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=reg_b dir=out}
L 7 -80 260 -60 260 {}
T {reg_b} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=sample dir=out}
L 7 -80 280 -60 280 {}
T {sample} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=sample_b dir=out}
L 7 -80 300 -60 300 {}
T {sample_b} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=charge dir=out}
L 7 -80 320 -60 320 {}
T {charge} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=connect dir=out}
L 7 -80 340 -60 340 {}
T {connect} -55 334 0 0 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=connect_b dir=out}
L 7 -80 360 -60 360 {}
T {connect_b} -55 354 0 0 0.2 0.2 {}
B 5 -82.5 377.5 -77.5 382.5 {name=edge dir=out}
L 7 -80 380 -60 380 {}
T {edge} -55 374 0 0 0.2 0.2 {}
B 5 -82.5 397.5 -77.5 402.5 {name=cas_gate dir=out}
L 7 -80 400 -60 400 {}
T {cas_gate} -55 394 0 0 0.2 0.2 {}
B 5 -82.5 417.5 -77.5 422.5 {name=nbias dir=inout}
L 7 -80 420 -60 420 {}
T {nbias} -55 414 0 0 0.2 0.2 {}
B 5 -82.5 437.5 -77.5 442.5 {name=ncas dir=inout}
L 7 -80 440 -60 440 {}
T {ncas} -55 434 0 0 0.2 0.2 {}
B 5 -82.5 457.5 -77.5 462.5 {name=vdd dir=inout}
L 7 -80 460 -60 460 {}
T {vdd} -55 454 0 0 0.2 0.2 {}
B 5 -82.5 477.5 -77.5 482.5 {name=vdig dir=inout}
L 7 -80 480 -60 480 {}
T {vdig} -55 474 0 0 0.2 0.2 {}
B 5 -82.5 497.5 -77.5 502.5 {name=vss dir=inout}
L 7 -80 500 -60 500 {}
T {vss} -55 494 0 0 0.2 0.2 {}
T {@symname} -55 525 0 0 0.3 0.3 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
