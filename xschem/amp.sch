v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 60 -570 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 60 -540 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 60 -510 0 0 {name=p4 lab=direct}
C {devices/ipin.sym} 60 -480 0 0 {name=p5 lab=direct_b}
C {devices/ipin.sym} 60 -450 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} 60 -420 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 60 -390 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l9 lab=diode}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l12 lab=vss}
T {inn on the diode side, small gate on pd} 360 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l13 lab=first}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l16 lab=vss}
T {matched to inn device} 760 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M3 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l18 lab=diode}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l19 lab=diode}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l20 lab=vdd}
T {short load, low vsg for high input range} 360 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=M4 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l22 lab=diode}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l23 lab=first}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l24 lab=vdd}
T {matched to load diode} 760 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M5 l=2u w=5.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 520 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l28 lab=vss}
T {tail 2.9 uA at tt for comparator speed, 3.0 uA while regulating} 560 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=M6 l=0.5u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l30 lab=first}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l32 lab=vdd}
T {2.5 times the load, small gate on first stage} 1160 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M7 l=2u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l36 lab=vss}
T {sink 3.6 uA at tt while regulating, about 5 pA in the dark with out at vss} 1160 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l37 lab=miller}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l38 lab=direct_b}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l39 lab=first}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l40 lab=vdd}
T {series switch, on-resistance nulls the zero} 1560 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l41 lab=miller}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l42 lab=direct_b}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l44 lab=vss}
T {shorts the capacitor in comparator mode} 1560 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l45 lab=miller}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l46 lab=direct}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l48 lab=vdd}
T {complement of the short, full swing on out} 1560 85 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -250 0 0 {name=C1 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -280 0 1 {name=l49 lab=miller}
C {devices/lab_pin.sym} 1900 -220 0 1 {name=l50 lab=out}
T {1.7 pF sets the loop near 1.8 MHz, bottom plate on out} 1940 -265 0 0 0.2 0.2 {}
