v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=x}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=z}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=reg}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=col}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=nbias}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=ncas}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M2 l=3.2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {154 um2 at W/L 15 for matching and headroom} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M3 l=3.2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l6 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l7 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {same as M2, common centroid} 770 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -40 0 0 {name=M4 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l9 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l10 sig_type=std_logic lab=reg}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l11 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {wide, saturated at 10 uA with 0.23 V} 770 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -40 0 0 {name=MCS l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l13 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l14 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l15 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {same as the fvf sink cascode} 1470 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 120 0 0 {name=MBS l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l17 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l19 sig_type=std_logic lab=mbs_s4}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matched to the fvf sink} 1470 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 280 0 0 {name=MBS2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l21 sig_type=std_logic lab=mbs_s4}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l23 sig_type=std_logic lab=mbs_s3}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {stack of five 10u, same as one 4u/50u within the model's range} 1470 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 440 0 0 {name=MBS3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l25 sig_type=std_logic lab=mbs_s3}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l27 sig_type=std_logic lab=mbs_s2}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {part of the MBS stack} 1470 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MBS4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l29 sig_type=std_logic lab=mbs_s2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l31 sig_type=std_logic lab=mbs_s1}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {part of the MBS stack} 1470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 760 0 0 {name=MBS5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l33 sig_type=std_logic lab=mbs_s1}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l36 sig_type=std_logic lab=vss}
T {part of the MBS stack} 1470 750 0 0 0.2 0.2 {}
