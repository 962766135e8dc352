v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 -240 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -100 -210 0 0 {name=p4 lab=NG}
C {devices/opin.sym} -100 -180 0 0 {name=p5 lab=VREFC}
T {DIODE M4, 2 IP} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP4a1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=MP4AS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {loop unit} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MP4b1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 30 0 1 {name=l5 sig_type=std_logic lab=MP4BS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M4 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {narrow: moderate inversion lifts VREF} 660 45 0 0 0.2 0.2 {}
T {PAIR M3 M6, TAIL 3 IP} 200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l13 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 180 160 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 190 0 1 {name=l15 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 220 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {K3 = 10 K4, IP} 140 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 160 0 0 {name=MC3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 160 0 0 {name=l18 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 480 190 0 1 {name=l19 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 480 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cascode from B: M3 drain off VDD} 400 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 160 0 0 {name=MP6a1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 1 {name=l21 sig_type=std_logic lab=MP6AS}
C {devices/lab_pin.sym} 700 160 0 0 {name=l22 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 740 130 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 160 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 160 0 0 {name=MP6b1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l25 sig_type=std_logic lab=MP6BS}
C {devices/lab_pin.sym} 960 160 0 0 {name=l26 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 160 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 160 0 0 {name=M6 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l30 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l31 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {2 IP} 1180 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 160 0 0 {name=MT1a l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l33 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l34 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M1 unit} 1440 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MT1b l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l37 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 180 320 0 0 {name=l38 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 320 0 0 {name=MT1c l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 290 0 1 {name=l41 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 440 320 0 0 {name=l42 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 480 350 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {PAIR M5 M7, TAIL 3 IP} 200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=M5a l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l45 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 180 480 0 0 {name=l46 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 510 0 1 {name=l47 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 220 480 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {K5 = 20 K4 in two} 140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 480 0 0 {name=M5b l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 1 {name=l49 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 440 480 0 0 {name=l50 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 480 510 0 1 {name=l51 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 480 480 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MC5 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 480 0 0 {name=l54 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 740 510 0 1 {name=l55 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 740 480 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {cascode from VREFC, two fingers} 660 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 480 0 0 {name=MP7a1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l57 sig_type=std_logic lab=MP7AS}
C {devices/lab_pin.sym} 960 480 0 0 {name=l58 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 480 0 0 {name=MP7b1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l61 sig_type=std_logic lab=MP7BS}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l62 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 480 0 0 {name=M7 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l65 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l66 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l67 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {2 IP} 1440 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=MT2a l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l69 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 180 640 0 0 {name=l70 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 670 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 640 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 640 0 0 {name=MT2b l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 610 0 1 {name=l73 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 440 640 0 0 {name=l74 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 480 670 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 640 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 640 0 0 {name=MT2c l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 1 {name=l77 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 700 640 0 0 {name=l78 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 740 670 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 640 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {LOWER HALVES OF THE PMOS STRINGS} 200 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1100 0 0 {name=MP4a2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 1 {name=ls1d sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 1100 0 0 {name=ls1g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 1070 0 1 {name=ls1s sig_type=std_logic lab=MP4AS}
C {devices/lab_pin.sym} 220 1100 0 1 {name=ls1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1100 0 0 {name=MP4b2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1130 0 1 {name=ls2d sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 440 1100 0 0 {name=ls2g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 480 1070 0 1 {name=ls2s sig_type=std_logic lab=MP4BS}
C {devices/lab_pin.sym} 480 1100 0 1 {name=ls2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1100 0 0 {name=MP6a2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1130 0 1 {name=ls3d sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 700 1100 0 0 {name=ls3g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 740 1070 0 1 {name=ls3s sig_type=std_logic lab=MP6AS}
C {devices/lab_pin.sym} 740 1100 0 1 {name=ls3b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1100 0 0 {name=MP6b2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1130 0 1 {name=ls4d sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 960 1100 0 0 {name=ls4g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=ls4s sig_type=std_logic lab=MP6BS}
C {devices/lab_pin.sym} 1000 1100 0 1 {name=ls4b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1100 0 0 {name=MP7a2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=ls5d sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=ls5g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=ls5s sig_type=std_logic lab=MP7AS}
C {devices/lab_pin.sym} 1260 1100 0 1 {name=ls5b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1100 0 0 {name=MP7b2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=ls6d sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=ls6g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=ls6s sig_type=std_logic lab=MP7BS}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=ls6b sig_type=std_logic lab=VDD}
