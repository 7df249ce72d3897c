v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -400 -770 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -400 -740 0 0 {name=p3 lab=z}
C {devices/ipin.sym} -400 -710 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -400 -680 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} -400 -650 0 0 {name=p6 lab=inn}
C {devices/ipin.sym} -400 -620 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -400 -590 0 0 {name=p8 lab=rst}
C {devices/opin.sym} -400 -560 0 0 {name=p9 lab=rst_hv}
C {devices/opin.sym} -400 -530 0 0 {name=p10 lab=direct}
C {devices/opin.sym} -400 -500 0 0 {name=p11 lab=direct_b}
C {devices/opin.sym} -400 -470 0 0 {name=p12 lab=edge}
C {devices/iopin.sym} -400 -440 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -410 0 0 {name=p14 lab=vdig}
C {devices/iopin.sym} -400 -380 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -800 0 0 {name=M1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l_M1_D sig_type=std_logic lab=rst_b_lv}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l_M1_G sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l_M1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
T {vdig inverter, small load} 150 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -660 0 0 {name=M2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l_M2_D sig_type=std_logic lab=rst_b_lv}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l_M2_G sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 -690 0 1 {name=l_M2_S sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l_M2_B sig_type=std_logic lab=vdig}
T {twice the nmos for a balanced vdig inverter} 150 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -520 0 0 {name=M3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l_M3_D sig_type=std_logic lab=shift_b}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l_M3_G sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l_M3_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l_M3_B sig_type=std_logic lab=vss}
T {overpowers the weak pmos at vdig = 1.08 V} 150 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=M4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l_M4_D sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l_M4_G sig_type=std_logic lab=rst_b_lv}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l_M4_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l_M4_B sig_type=std_logic lab=vss}
T {as M3} 150 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=M5 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l_M5_D sig_type=std_logic lab=shift_b}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l_M5_G sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l_M5_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l_M5_B sig_type=std_logic lab=vdd}
T {long and narrow, so the nmos wins} 150 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M6 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l_M6_D sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_M6_G sig_type=std_logic lab=shift_b}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l_M6_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l_M6_B sig_type=std_logic lab=vdd}
T {as M5} 150 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=M7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l_M7_D sig_type=std_logic lab=rst_hv}
C {devices/lab_pin.sym} -20 40 0 0 {name=l_M7_G sig_type=std_logic lab=shift_b}
C {devices/lab_pin.sym} 20 70 0 1 {name=l_M7_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l_M7_B sig_type=std_logic lab=vss}
T {drives pd_reset and the latch clear} 150 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l_M8_D sig_type=std_logic lab=rst_hv}
C {devices/lab_pin.sym} -20 180 0 0 {name=l_M8_G sig_type=std_logic lab=shift_b}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_M8_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 180 0 1 {name=l_M8_B sig_type=std_logic lab=vdd}
T {twice the nmos} 150 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -800 0 0 {name=M9 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l_M9_D sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l_M9_G sig_type=std_logic lab=rst_hv}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l_M9_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l_M9_B sig_type=std_logic lab=vdd}
T {latch nor, series pmos doubled} 850 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -660 0 0 {name=M10 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l_M10_D sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 680 -660 0 0 {name=l_M10_G sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 720 -690 0 1 {name=l_M10_S sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 720 -660 0 1 {name=l_M10_B sig_type=std_logic lab=vdd}
T {latch nor, series pmos doubled} 850 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -520 0 0 {name=M11 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l_M11_D sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 680 -520 0 0 {name=l_M11_G sig_type=std_logic lab=rst_hv}
C {devices/lab_pin.sym} 720 -490 0 1 {name=l_M11_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -520 0 1 {name=l_M11_B sig_type=std_logic lab=vss}
T {clear wins over a set still high} 850 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -380 0 0 {name=M12 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l_M12_D sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l_M12_G sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l_M12_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l_M12_B sig_type=std_logic lab=vss}
T {minimum} 850 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -240 0 0 {name=M13 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l_M13_D sig_type=std_logic lab=qb_p}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l_M13_G sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l_M13_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l_M13_B sig_type=std_logic lab=vdd}
T {q gates the pmos stack off once set, so out at a mid level draws no current} 850 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M14 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l_M14_D sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l_M14_G sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l_M14_S sig_type=std_logic lab=qb_p}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l_M14_B sig_type=std_logic lab=vdd}
T {set input, minimum load on out} 850 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 40 0 0 {name=M15 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 10 0 1 {name=l_M15_D sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 40 0 0 {name=l_M15_G sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 70 0 1 {name=l_M15_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 40 0 1 {name=l_M15_B sig_type=std_logic lab=vss}
T {set input, minimum load on out} 850 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 180 0 0 {name=M16 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l_M16_D sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 180 0 0 {name=l_M16_G sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 210 0 1 {name=l_M16_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 180 0 1 {name=l_M16_B sig_type=std_logic lab=vss}
T {minimum} 850 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -800 0 0 {name=M17 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l_M17_D sig_type=std_logic lab=direct_b}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l_M17_G sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l_M17_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l_M17_B sig_type=std_logic lab=vss}
T {drives the switch gates} 1550 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -660 0 0 {name=M18 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l_M18_D sig_type=std_logic lab=direct_b}
C {devices/lab_pin.sym} 1380 -660 0 0 {name=l_M18_G sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 -690 0 1 {name=l_M18_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -660 0 1 {name=l_M18_B sig_type=std_logic lab=vdd}
T {twice the nmos} 1550 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -520 0 0 {name=M19 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l_M19_D sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 1380 -520 0 0 {name=l_M19_G sig_type=std_logic lab=direct_b}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=l_M19_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=l_M19_B sig_type=std_logic lab=vss}
T {drives the switch gates and the miller switch} 1550 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -380 0 0 {name=M20 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l_M20_D sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l_M20_G sig_type=std_logic lab=direct_b}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l_M20_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l_M20_B sig_type=std_logic lab=vdd}
T {twice the nmos} 1550 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -240 0 0 {name=M21 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l_M21_D sig_type=std_logic lab=edge_b}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l_M21_G sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l_M21_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l_M21_B sig_type=std_logic lab=vss}
T {level down: vdig inverter takes the vdd level on its gates} 1550 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M22 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l_M22_D sig_type=std_logic lab=edge_b}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l_M22_G sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l_M22_S sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l_M22_B sig_type=std_logic lab=vdig}
T {off with its gate above vdig, own well at vdig} 1550 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 40 0 0 {name=M23 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l_M23_D sig_type=std_logic lab=edge}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l_M23_G sig_type=std_logic lab=edge_b}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l_M23_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l_M23_B sig_type=std_logic lab=vss}
T {vdig buffer to the logic} 1550 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 180 0 0 {name=M24 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l_M24_D sig_type=std_logic lab=edge}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l_M24_G sig_type=std_logic lab=edge_b}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l_M24_S sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l_M24_B sig_type=std_logic lab=vdig}
T {twice the nmos} 1550 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -800 0 0 {name=M25 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l_M25_D sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l_M25_G sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 2120 -770 0 1 {name=l_M25_S sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=l_M25_B sig_type=std_logic lab=vss}
T {s1: pd to x, nmos half} 2250 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -660 0 0 {name=M26 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l_M26_D sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2080 -660 0 0 {name=l_M26_G sig_type=std_logic lab=direct_b}
C {devices/lab_pin.sym} 2120 -690 0 1 {name=l_M26_S sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2120 -660 0 1 {name=l_M26_B sig_type=std_logic lab=vdd}
T {s1: carries up to 10 uA near vdd with little drop} 2250 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -520 0 0 {name=M27 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=l_M27_D sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2080 -520 0 0 {name=l_M27_G sig_type=std_logic lab=direct_b}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=l_M27_S sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=l_M27_B sig_type=std_logic lab=vss}
T {s2 to pd: minimum, it loads pd} 2250 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -380 0 0 {name=M28 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l_M28_D sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l_M28_G sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 2120 -410 0 1 {name=l_M28_S sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l_M28_B sig_type=std_logic lab=vdd}
T {s2 to pd: minimum, it loads pd} 2250 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -240 0 0 {name=M29 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l_M29_D sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l_M29_G sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l_M29_S sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2120 -240 0 1 {name=l_M29_B sig_type=std_logic lab=vss}
T {s2 to z: gate load only} 2250 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -100 0 0 {name=M30 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l_M30_D sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l_M30_G sig_type=std_logic lab=direct_b}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l_M30_S sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l_M30_B sig_type=std_logic lab=vdd}
T {s2 to z: near vdd the pmos conducts} 2250 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 40 0 0 {name=M31 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 10 0 1 {name=l_M31_D sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l_M31_G sig_type=std_logic lab=direct_b}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l_M31_S sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2120 40 0 1 {name=l_M31_B sig_type=std_logic lab=vss}
T {s3 to vref: gate load only} 2250 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 180 0 0 {name=M32 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l_M32_D sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l_M32_G sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l_M32_S sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l_M32_B sig_type=std_logic lab=vdd}
T {s3 to vref: gate load only} 2250 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -800 0 0 {name=M33 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -830 0 1 {name=l_M33_D sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l_M33_G sig_type=std_logic lab=direct}
C {devices/lab_pin.sym} 2820 -770 0 1 {name=l_M33_S sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2820 -800 0 1 {name=l_M33_B sig_type=std_logic lab=vss}
T {s3 to x: gate load only} 2950 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -660 0 0 {name=M34 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l_M34_D sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2780 -660 0 0 {name=l_M34_G sig_type=std_logic lab=direct_b}
C {devices/lab_pin.sym} 2820 -690 0 1 {name=l_M34_S sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2820 -660 0 1 {name=l_M34_B sig_type=std_logic lab=vdd}
T {s3 to x: near vdd the pmos conducts} 2950 -670 0 0 0.25 0.25 {}
