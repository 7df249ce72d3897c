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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MCD l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=diode_mid}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {same as the sink cascodes} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MBD l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=diode_mid}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l7 sig_type=std_logic lab=mbd_s4}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {fixed 4u/50u, strong inversion} 70 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MBD2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l45 sig_type=std_logic lab=mbd_s4}
C {devices/lab_pin.sym} -20 280 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 310 0 1 {name=l47 sig_type=std_logic lab=mbd_s3}
C {devices/lab_pin.sym} 20 280 0 1 {name=l48 sig_type=std_logic lab=vss}
T {stack of five 10u, same as one 4u/50u within the model's range} 70 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MBD3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=mbd_s3}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 sig_type=std_logic lab=mbd_s2}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=vss}
T {part of the MBD stack} 70 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MBD4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l53 sig_type=std_logic lab=mbd_s2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l55 sig_type=std_logic lab=mbd_s1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {part of the MBD stack} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MBD5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l57 sig_type=std_logic lab=mbd_s1}
C {devices/lab_pin.sym} -20 760 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 790 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 760 0 1 {name=l60 sig_type=std_logic lab=vss}
T {part of the MBD stack} 70 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R1 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 90 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 150 0 1 {name=l10 sig_type=std_logic lab=nbias}
T {about 50 k, no dc current, keeps the diode loop local} 70 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=MBG l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l11 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l13 sig_type=std_logic lab=mbg_s4}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l14 sig_type=std_logic lab=vss}
T {same as the diode, copies 100 nA} 770 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MBG2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 90 0 1 {name=l61 sig_type=std_logic lab=mbg_s4}
C {devices/lab_pin.sym} 680 120 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 150 0 1 {name=l63 sig_type=std_logic lab=mbg_s3}
C {devices/lab_pin.sym} 720 120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {stack of five 10u, same as one 4u/50u within the model's range} 770 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 280 0 0 {name=MBG3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 1 {name=l65 sig_type=std_logic lab=mbg_s3}
C {devices/lab_pin.sym} 680 280 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 310 0 1 {name=l67 sig_type=std_logic lab=mbg_s2}
C {devices/lab_pin.sym} 720 280 0 1 {name=l68 sig_type=std_logic lab=vss}
T {part of the MBG stack} 770 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 440 0 0 {name=MBG4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 1 {name=l69 sig_type=std_logic lab=mbg_s2}
C {devices/lab_pin.sym} 680 440 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 470 0 1 {name=l71 sig_type=std_logic lab=mbg_s1}
C {devices/lab_pin.sym} 720 440 0 1 {name=l72 sig_type=std_logic lab=vss}
T {part of the MBG stack} 770 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MBG5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l73 sig_type=std_logic lab=mbg_s1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {part of the MBG stack} 770 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=MPB l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l16 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l17 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {strong inversion, 6u puts x where M2 and M4 both keep 50 mV at 3.0 V} 770 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MPC l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l20 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l21 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {same as MPB, 100 nA into ncas} 1470 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -40 0 0 {name=MX l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l23 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l24 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l25 sig_type=std_logic lab=mx_s3}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l26 sig_type=std_logic lab=vss}
T {low W/L puts 0.28 V on the sink bottoms} 1470 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 120 0 0 {name=MX2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l77 sig_type=std_logic lab=mx_s3}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l78 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l79 sig_type=std_logic lab=mx_s2}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l80 sig_type=std_logic lab=vss}
T {stack of four 10u, same as one 1u/40u within the model's range} 1470 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 280 0 0 {name=MX3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l81 sig_type=std_logic lab=mx_s2}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l82 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l83 sig_type=std_logic lab=mx_s1}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l84 sig_type=std_logic lab=vss}
T {part of the MX stack} 1470 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 440 0 0 {name=MX4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l85 sig_type=std_logic lab=mx_s1}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l86 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l88 sig_type=std_logic lab=vss}
T {part of the MX stack} 1470 430 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 120 0 0 {name=MCF l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l35 sig_type=std_logic lab=sink_top}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l36 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l37 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l38 sig_type=std_logic lab=vss}
T {short, lifts the sink stack 50 mV clear of saturation} 2170 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 280 0 0 {name=MBF l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l39 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l40 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l41 sig_type=std_logic lab=mbf_s4}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l42 sig_type=std_logic lab=vss}
T {matched to the column sink in mirror} 2170 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 440 0 0 {name=MBF2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l89 sig_type=std_logic lab=mbf_s4}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l91 sig_type=std_logic lab=mbf_s3}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l92 sig_type=std_logic lab=vss}
T {stack of five 10u, same as one 4u/50u within the model's range} 2170 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MBF3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l93 sig_type=std_logic lab=mbf_s3}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l95 sig_type=std_logic lab=mbf_s2}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l96 sig_type=std_logic lab=vss}
T {part of the MBF stack} 2170 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 760 0 0 {name=MBF4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l97 sig_type=std_logic lab=mbf_s2}
C {devices/lab_pin.sym} 2080 760 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2120 790 0 1 {name=l99 sig_type=std_logic lab=mbf_s1}
C {devices/lab_pin.sym} 2120 760 0 1 {name=l100 sig_type=std_logic lab=vss}
T {part of the MBF stack} 2170 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 920 0 0 {name=MBF5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 890 0 1 {name=l101 sig_type=std_logic lab=mbf_s1}
C {devices/lab_pin.sym} 2080 920 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2120 950 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 920 0 1 {name=l104 sig_type=std_logic lab=vss}
T {part of the MBF stack} 2170 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -200 0 0 {name=CF model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -230 0 1 {name=l43 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2800 -170 0 1 {name=l44 sig_type=std_logic lab=x}
T {75 fF for 69 deg or more at 10 uA} 2870 -210 0 0 0.2 0.2 {}
