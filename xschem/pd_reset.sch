v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -400 -770 0 0 {name=p2 lab=vrst}
C {devices/ipin.sym} -400 -740 0 0 {name=p3 lab=pd_well}
C {devices/ipin.sym} -400 -710 0 0 {name=p4 lab=rst_hv}
C {devices/iopin.sym} -400 -680 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -650 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=pd_well}
T {minimum size to keep pd capacitance and leakage low, in the switched well} 70 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -640 0 0 {name=M2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l6 sig_type=std_logic lab=rst_hv}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l7 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {small driver, gate off at vdd above any pd level} 70 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -480 0 0 {name=M3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l9 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l10 sig_type=std_logic lab=rst_hv}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l12 sig_type=std_logic lab=vss}
T {small driver, one tiny gate to drive} 70 -490 0 0 0.2 0.2 {}
