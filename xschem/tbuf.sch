v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 -240 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -100 -210 0 0 {name=p4 lab=INP}
C {devices/opin.sym} -100 -180 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -100 -150 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -100 -120 0 0 {name=p7 lab=ENB}
T {TAIL, 6 IP} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MT1 l=2u w=0.96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=TU}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {6 IP at tt, short L keeps PG still} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 0 0 0 {name=MTS l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l33 sig_type=std_logic lab=TU}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l34 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {tail switch, small drop} 2220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 0 0 0 {name=MTO l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 -30 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2560 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {holds the pair off, minimum} 2480 45 0 0 0.2 0.2 {}
T {INPUT PAIR AND MIRROR LOAD} 200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 160 0 0 {name=MI1 l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 160 0 0 {name=l42 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 190 0 1 {name=l43 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 220 160 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {200 um2 in two fingers, 0.45 mV sigma, well on VDD} 140 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 160 0 0 {name=MI2 l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 440 160 0 0 {name=l46 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 190 0 1 {name=l47 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 480 160 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {matches MI1, gate on OUT} 400 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 160 0 0 {name=ML1a l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 1 {name=l49 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 700 160 0 0 {name=l50 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 740 190 0 1 {name=l51 sig_type=std_logic lab=ML1S1}
C {devices/lab_pin.sym} 740 160 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {three 10u in series, 300 um2, load share 0.4 mV} 660 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 160 0 0 {name=ML2a l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l53 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 960 160 0 0 {name=l54 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l55 sig_type=std_logic lab=ML2S1}
C {devices/lab_pin.sym} 1000 160 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {matches ML1} 920 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 160 0 0 {name=MVO l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l57 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l58 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {holds MO1 off, minimum} 1180 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 160 0 0 {name=CC model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l61 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l62 sig_type=std_logic lab=OUT}
T {3.75 pF, PM 60 deg at 100 pF} 1440 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 160 0 0 {name=MDO l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 130 0 1 {name=l121 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1740 160 0 0 {name=l122 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1780 190 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {holds D2 low, minimum} 1700 205 0 0 0.2 0.2 {}
T {OUTPUT STAGE, 800 IP} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MO1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l63 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 320 0 0 {name=l64 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 220 350 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 320 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {W/L 20 in four fingers, gm at 100 pF} 140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 320 0 0 {name=MO2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 290 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 320 0 0 {name=l68 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 480 350 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 320 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {x20 of MBP, slews 100 pF} 400 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 320 0 0 {name=MOU l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 1 {name=l71 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 700 320 0 0 {name=l72 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 740 350 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 320 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {holds OUT low, minimum} 660 365 0 0 0.2 0.2 {}
T {OUTPUT BIAS, 4 IP x 10 x 20} 200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 480 0 0 {name=MB1 l=2u w=0.48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 480 0 0 {name=l76 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 510 0 1 {name=l77 sig_type=std_logic lab=BU}
C {devices/lab_pin.sym} 220 480 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {3.7 IP at tt, short L keeps PG still} 140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 480 0 0 {name=MBS l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l91 sig_type=std_logic lab=BU}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l92 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l93 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {bias switch, small drop} 1180 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 480 0 0 {name=MBN l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l95 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l96 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {diode at 4 IP} 1440 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 480 0 0 {name=MBM l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 450 0 1 {name=l99 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1740 480 0 0 {name=l100 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1780 510 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {x10 of MBN, two fingers} 1700 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 480 0 0 {name=MBP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 450 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 480 0 0 {name=l104 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2040 510 0 1 {name=l105 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2040 480 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {diode at 40 IP} 1960 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 480 0 0 {name=MBO l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l107 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2260 480 0 0 {name=l108 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2300 510 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 480 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {off, minimum} 2220 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 480 0 0 {name=MPO l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 450 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l112 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2560 510 0 1 {name=l113 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2560 480 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {off, minimum} 2480 525 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 640 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 610 0 1 {name=l115 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 200 670 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {estimated wire load} 140 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 640 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 610 0 1 {name=l117 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 460 670 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {estimated wire load} 400 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 640 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 610 0 1 {name=l119 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 670 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {estimated wire load} 660 685 0 0 0.2 0.2 {}
T {LOWER PARTS OF THE SERIES STRINGS} 200 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=ML1b l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=lzML11t sig_type=std_logic lab=ML1S1}
C {devices/lab_pin.sym} 180 1000 0 0 {name=lzML11g sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 220 1030 0 1 {name=lzML11b sig_type=std_logic lab=ML1S2}
C {devices/lab_pin.sym} 220 1000 0 1 {name=lzML11k sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1000 0 0 {name=ML1c l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 1 {name=lzML12t sig_type=std_logic lab=ML1S2}
C {devices/lab_pin.sym} 440 1000 0 0 {name=lzML12g sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 480 1030 0 1 {name=lzML12b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1000 0 1 {name=lzML12k sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=ML2b l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=lzML21t sig_type=std_logic lab=ML2S1}
C {devices/lab_pin.sym} 700 1000 0 0 {name=lzML21g sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 740 1030 0 1 {name=lzML21b sig_type=std_logic lab=ML2S2}
C {devices/lab_pin.sym} 740 1000 0 1 {name=lzML21k sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1000 0 0 {name=ML2c l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 1 {name=lzML22t sig_type=std_logic lab=ML2S2}
C {devices/lab_pin.sym} 960 1000 0 0 {name=lzML22g sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=lzML22b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=lzML22k sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 1240 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1210 0 0 {name=lzcw4a sig_type=std_logic lab=TU}
C {devices/lab_pin.sym} 200 1270 0 0 {name=lzcw4b sig_type=std_logic lab=VSS}
T {estimated wire load} 230 1230 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1240 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1210 0 0 {name=lzcw5a sig_type=std_logic lab=BU}
C {devices/lab_pin.sym} 460 1270 0 0 {name=lzcw5b sig_type=std_logic lab=VSS}
T {estimated wire load} 490 1230 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1240 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1210 0 0 {name=lzcw6a sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 720 1270 0 0 {name=lzcw6b sig_type=std_logic lab=VSS}
T {estimated wire load} 750 1230 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1240 0 0 {name=CW7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1210 0 0 {name=lzcw7a sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 980 1270 0 0 {name=lzcw7b sig_type=std_logic lab=VSS}
T {estimated wire load} 1010 1230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1240 0 0 {name=CW8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 1210 0 0 {name=lzcw8a sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1240 1270 0 0 {name=lzcw8b sig_type=std_logic lab=VSS}
T {estimated wire load} 1270 1230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1240 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1210 0 0 {name=lzcw9a sig_type=std_logic lab=ML1S1}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=lzcw9b sig_type=std_logic lab=VSS}
T {estimated wire load} 1530 1230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 1240 0 0 {name=CW10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1210 0 0 {name=lzcw10a sig_type=std_logic lab=ML1S2}
C {devices/lab_pin.sym} 1760 1270 0 0 {name=lzcw10b sig_type=std_logic lab=VSS}
T {estimated wire load} 1790 1230 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 1240 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 1210 0 0 {name=lzcw11a sig_type=std_logic lab=ML2S1}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=lzcw11b sig_type=std_logic lab=VSS}
T {estimated wire load} 2050 1230 0 0 0.2 0.2 {}
C {devices/capa.sym} 2280 1240 0 0 {name=CW12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2280 1210 0 0 {name=lzcw12a sig_type=std_logic lab=ML2S2}
C {devices/lab_pin.sym} 2280 1270 0 0 {name=lzcw12b sig_type=std_logic lab=VSS}
T {estimated wire load} 2310 1230 0 0 0.2 0.2 {}
