v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -100 -240 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -100 -210 0 0 {name=p4 lab=NG}
C {devices/opin.sym} -100 -180 0 0 {name=p5 lab=ARM}
T {KICK ON SUPPLY RISE} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=ARM}
T {0.5 pF lifts ARM with VDD} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MSINK l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l3 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 480 30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {quarter unit: ARM holds through the kick} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MINJ l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {weak kick, limits the overshoot} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=MLEAK l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l11 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {off: leakage sets ARM high with no loop current} 920 45 0 0 0.2 0.2 {}
