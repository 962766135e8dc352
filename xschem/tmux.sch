v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 -240 0 0 {name=p3 lab=NG}
C {devices/ipin.sym} -100 -210 0 0 {name=p4 lab=BUF}
C {devices/iopin.sym} -100 -180 0 0 {name=p5 lab=TEST}
C {devices/ipin.sym} -100 -150 0 0 {name=p6 lab=SEL_V}
C {devices/ipin.sym} -100 -120 0 0 {name=p7 lab=SEL_VB}
C {devices/ipin.sym} -100 -90 0 0 {name=p8 lab=EN_IMIR}
C {devices/ipin.sym} -100 -60 0 0 {name=p9 lab=EN_IMIRB}
C {devices/ipin.sym} -100 -30 0 0 {name=p10 lab=SEL_I}
C {devices/ipin.sym} -100 0 0 0 {name=p11 lab=SEL_IB}
T {LOOP-CURRENT COPY, TEN M1 UNITS (10 IP)} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MC1 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M1 unit} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MC2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M1 unit} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MC3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {M1 unit} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MC4 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l13 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M1 unit} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MC5 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l17 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {M1 unit} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MC6 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {M1 unit} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=MC7 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l25 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l26 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M1 unit} 1700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=MC8 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l29 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l30 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M1 unit} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 0 0 0 {name=MC9 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l33 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l34 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M1 unit} 2220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 0 0 0 {name=MC10 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 -30 0 1 {name=l37 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l38 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2560 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {M1 unit} 2480 45 0 0 0.2 0.2 {}
T {DRAIN CLAMP} 200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 160 0 0 {name=MCD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l57 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l58 sig_type=std_logic lab=EN_IMIRB}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {holds IC at VSS, minimum} 1180 205 0 0 0.2 0.2 {}
T {GATES ONTO TEST} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MI1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l61 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 180 320 0 0 {name=l62 sig_type=std_logic lab=SEL_I}
C {devices/lab_pin.sym} 220 350 0 1 {name=l63 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 220 320 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {current gate, 0.3 uA at most} 140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 320 0 0 {name=MI2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 290 0 1 {name=l65 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 440 320 0 0 {name=l66 sig_type=std_logic lab=SEL_IB}
C {devices/lab_pin.sym} 480 350 0 1 {name=l67 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 480 320 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {as MI1} 400 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 320 0 0 {name=MV1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 1 {name=l69 sig_type=std_logic lab=BUF}
C {devices/lab_pin.sym} 700 320 0 0 {name=l70 sig_type=std_logic lab=SEL_V}
C {devices/lab_pin.sym} 740 350 0 1 {name=l71 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 740 320 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {voltage gate, under 1 kohm} 660 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 320 0 0 {name=MV2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l73 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 960 320 0 0 {name=l74 sig_type=std_logic lab=SEL_VB}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l75 sig_type=std_logic lab=BUF}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {twice MV1 for hole mobility} 920 365 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 480 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 450 0 1 {name=l77 sig_type=std_logic lab=IC}
C {devices/lab_pin.sym} 200 510 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {estimated wire load} 140 525 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 480 0 0 {name=CW2 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 450 0 1 {name=l79 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 460 510 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {estimated wire load} 400 525 0 0 0.2 0.2 {}
