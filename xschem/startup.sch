v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -100 -240 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -100 -210 0 0 {name=p4 lab=VREFC}
C {devices/opin.sym} -100 -180 0 0 {name=p5 lab=ARM}
T {LOOP-OFF SENSE} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=ARM}
T {0.15 pF lifts ARM on a supply step} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MLEAK l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 30 0 1 {name=l5 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 480 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {off: leakage holds ARM high with no loop} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MKEEPa l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 740 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {IP/13 keeps ARM up until VREFC rises} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=MKEEPb l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l11 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l13 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 0 {name=MKEEPc l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l15 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l17 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MKEEPd l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l19 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MSINKa l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l23 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 180 160 0 0 {name=l24 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 220 190 0 1 {name=l25 sig_type=std_logic lab=SK1}
C {devices/lab_pin.sym} 220 160 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {trips only near the final VREFC} 140 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 160 0 0 {name=MSINKb l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 1 {name=l27 sig_type=std_logic lab=SK1}
C {devices/lab_pin.sym} 440 160 0 0 {name=l28 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 480 190 0 1 {name=l29 sig_type=std_logic lab=SK2}
C {devices/lab_pin.sym} 480 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 160 0 0 {name=MSINKc l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 1 {name=l31 sig_type=std_logic lab=SK2}
C {devices/lab_pin.sym} 700 160 0 0 {name=l32 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 740 190 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 160 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {LIMITED KICK} 200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=MKR l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 520 0 0 {name=l36 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 220 550 0 1 {name=l37 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 220 520 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {sets the kick while ARM is high} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 520 0 0 {name=MKN l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 490 0 1 {name=l39 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 440 520 0 0 {name=l40 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 480 550 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 520 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 0 {name=MINJ l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 1 {name=l43 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 700 520 0 0 {name=l44 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 740 550 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 520 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {a fifth of MKN into PG} 660 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 520 0 0 {name=CPGa model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 490 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 550 0 1 {name=l48 sig_type=std_logic lab=PG}
T {2 x 1 pF: PG follows a fast supply step} 920 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 520 0 0 {name=CPGb model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 490 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l50 sig_type=std_logic lab=PG}
