v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=x}
C {devices/ipin.sym} -400 -770 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -400 -740 0 0 {name=p3 lab=z}
C {devices/ipin.sym} -400 -710 0 0 {name=p4 lab=reg}
C {devices/opin.sym} -400 -680 0 0 {name=p5 lab=col}
C {devices/ipin.sym} -400 -650 0 0 {name=p6 lab=nbias}
C {devices/ipin.sym} -400 -620 0 0 {name=p7 lab=ncas}
C {devices/ipin.sym} -400 -590 0 0 {name=p8 lab=sample}
C {devices/ipin.sym} -400 -560 0 0 {name=p9 lab=sample_b}
C {devices/ipin.sym} -400 -530 0 0 {name=p10 lab=charge}
C {devices/ipin.sym} -400 -500 0 0 {name=p11 lab=connect}
C {devices/ipin.sym} -400 -470 0 0 {name=p12 lab=connect_b}
C {devices/iopin.sym} -400 -440 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -410 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=M2 l=2.8u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {157 um2 for matching, W/L 20 for 50 mV headroom at 10 uA and 3.0 V} 70 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -640 0 0 {name=M3 l=2.8u w=56u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l6 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l7 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {same as M2, common centroid} 70 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=M4 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l9 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l10 sig_type=std_logic lab=reg}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l11 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {wide, 50 mV clear of saturation at 10 uA, column at 2.5 V} 70 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -320 0 0 {name=MSN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l13 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l14 sig_type=std_logic lab=connect}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l15 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l16 sig_type=std_logic lab=vss}
T {column switch nmos, low end of the column range} 70 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MSP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l17 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l18 sig_type=std_logic lab=connect_b}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l19 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {column switch pmos, under 30 mV at 10 uA and vcol 2.5 V} 70 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCS l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 30 0 1 {name=l23 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {same as the fvf sink cascode} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MBF l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l25 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 190 0 1 {name=l27 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 20 160 0 1 {name=l28 sig_type=std_logic lab=vss}
T {fixed half, 2u/50u stack at 50 nA like the bias diode} 70 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MBF2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l29 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} -20 320 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 350 0 1 {name=l31 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 20 320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {part of the MBF stack} 70 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MBF3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 510 0 1 {name=l35 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vss}
T {part of the MBF stack} 70 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MBF4 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l37 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} -20 640 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 670 0 1 {name=l39 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 640 0 1 {name=l40 sig_type=std_logic lab=vss}
T {part of the MBF stack} 70 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MBF5 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l41 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 sig_type=std_logic lab=vss}
T {part of the MBF stack} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MBH l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l45 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} -20 960 0 0 {name=l46 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 990 0 1 {name=l47 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} 20 960 0 1 {name=l48 sig_type=std_logic lab=vss}
T {held half, equal to MBF, so its gm is about 0.5 uS} 70 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MBH2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l49 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l50 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l51 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l52 sig_type=std_logic lab=vss}
T {part of the MBH stack} 70 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MBH3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l53 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l54 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l55 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l56 sig_type=std_logic lab=vss}
T {part of the MBH stack} 70 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -800 0 0 {name=MBH4 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l57 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l58 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l59 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l60 sig_type=std_logic lab=vss}
T {part of the MBH stack} 770 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -640 0 0 {name=MBH5 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l61 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l62 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 720 -610 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -640 0 1 {name=l64 sig_type=std_logic lab=vss}
T {part of the MBH stack} 770 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -480 0 0 {name=MSW l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l65 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 680 -480 0 0 {name=l66 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l67 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum sample switch, least charge} 770 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -320 0 0 {name=MSD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l69 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l70 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l71 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l72 sig_type=std_logic lab=vss}
T {full-size dummy, the charge goes mostly to Ch} 770 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -160 0 0 {name=MPC l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l73 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l74 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l75 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l76 sig_type=std_logic lab=vss}
T {pre-charge from the bias diode, a replica of the sink gate} 770 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CH model=cap_cmim w=18.5u l=18.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l77 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 700 30 0 1 {name=l78 sig_type=std_logic lab=vss}
T {0.5 pF: 1 us settling at 0.5 uS, 0.3 mV of charge residue} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 160 0 0 {name=MK l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 160 0 0 {name=l80 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 190 0 1 {name=l81 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 720 160 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {turns on only when x falls 0.6 V below vdd} 770 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 320 0 0 {name=MKN l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l83 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 680 320 0 0 {name=l84 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 350 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 320 0 1 {name=l86 sig_type=std_logic lab=vss}
T {about 10 nA, holds the boost off} 770 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 480 0 0 {name=MB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l87 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 680 480 0 0 {name=l88 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 720 510 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l90 sig_type=std_logic lab=vss}
T {pulls y down at the 10 uA handover} 770 470 0 0 0.2 0.2 {}
