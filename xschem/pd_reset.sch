v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -600 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} 60 -570 0 0 {name=p2 lab=vrst}
C {devices/ipin.sym} 60 -540 0 0 {name=p3 lab=rst_hv}
C {devices/iopin.sym} 60 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 -480 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=vrst}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 lab=rst_b}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l8 lab=pd}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l9 lab=vdd}
T {minimum size to keep pd capacitance and leakage low} 360 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -330 0 0 {name=M2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l11 lab=rst_hv}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l12 lab=rst_b}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l13 lab=vdd}
T {small driver, gate off at vdd above any pd level} 760 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=M3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l14 lab=rst_b}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l15 lab=rst_hv}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l17 lab=vss}
T {small driver, one tiny gate to drive} 760 -215 0 0 0.2 0.2 {}
