v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=x}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=y}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=ncas}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MCD l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=diode_mid}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {same as the sink cascodes} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MBD l=50u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=diode_mid}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {fixed 4u/50u, strong inversion} 70 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R1 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 90 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 150 0 1 {name=l10 sig_type=std_logic lab=nbias}
T {about 50 k, no dc current, keeps the diode loop local} 70 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=MBG l=50u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l11 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l14 sig_type=std_logic lab=vss}
T {same as the diode, copies 100 nA} 770 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=MPB l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l16 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l17 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {long, strong inversion sets vdd - x} 770 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MPC l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l20 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l21 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {same as MPB, 100 nA into ncas} 1470 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -40 0 0 {name=MX l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l23 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l24 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l26 sig_type=std_logic lab=vss}
T {low W/L puts 0.28 V on the sink bottoms} 1470 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 0 {name=M1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l28 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l29 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {wide, weak inversion at 100 nA} 2170 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -40 0 0 {name=MTF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l31 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2080 -40 0 0 {name=l32 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 2120 -10 0 1 {name=l33 sig_type=std_logic lab=sink_top}
C {devices/lab_pin.sym} 2120 -40 0 1 {name=l34 sig_type=std_logic lab=vss}
T {splits vds of MCF against impact ionization} 2170 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 120 0 0 {name=MCF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l35 sig_type=std_logic lab=sink_top}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l36 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l37 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l38 sig_type=std_logic lab=vss}
T {weak inversion for a low saturation voltage} 2170 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 280 0 0 {name=MBF l=50u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l39 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l40 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l42 sig_type=std_logic lab=vss}
T {matched to the column sink in mirror} 2170 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -200 0 0 {name=CF model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -230 0 1 {name=l43 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2800 -170 0 1 {name=l44 sig_type=std_logic lab=x}
T {75 fF for 69 deg or more at 10 uA} 2870 -210 0 0 0.2 0.2 {}
