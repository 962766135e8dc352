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
C {devices/ipin.sym} -100 -180 0 0 {name=p5 lab=ARM}
C {devices/ipin.sym} -100 -150 0 0 {name=p6 lab=VREFC}
C {devices/iopin.sym} -100 -120 0 0 {name=p7 lab=VREF}
T {RELEASE TIMER} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MTCa l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=MTCS1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {about IP/4 into CT, two 10u in series} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=CT model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l5 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 460 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {1 pF sets the release delay} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MTR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {cleared while the loop is off} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=MI1P l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l11 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {slow input, long to cut crowbar} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MI1N l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l15 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MI2P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l19 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MI2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l23 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 180 160 0 0 {name=l24 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 220 190 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 160 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 160 0 0 {name=MI3P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 190 0 1 {name=l27 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 440 160 0 0 {name=l28 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 480 130 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 160 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 160 0 0 {name=MI3N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 1 {name=l31 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 700 160 0 0 {name=l32 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 740 190 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 160 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {FOLLOWER, NMOS PAIR, 8 IP} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 0 {name=MPL1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 1 {name=l35 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 180 320 0 0 {name=l36 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 220 290 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 320 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {mirror load} 140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 320 0 0 {name=MPL2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 350 0 1 {name=l39 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 440 320 0 0 {name=l40 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 480 290 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 320 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 320 0 0 {name=MIN1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 1 {name=l43 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 700 320 0 0 {name=l44 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 740 350 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 740 320 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {100 um2 for offset} 660 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 320 0 0 {name=MIN2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l47 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 960 320 0 0 {name=l48 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l49 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 320 0 0 {name=MEN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l51 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l52 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l53 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 1260 320 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {tail switch} 1180 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 320 0 0 {name=MTLa l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l55 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l56 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {M1 unit} 1440 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MTLb l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l59 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 180 480 0 0 {name=l60 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 510 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 480 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 480 0 0 {name=MTLc l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 1 {name=l63 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 440 480 0 0 {name=l64 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 480 510 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 480 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MTLd l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 1 {name=l67 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 700 480 0 0 {name=l68 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 740 510 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 480 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 480 0 0 {name=MTLe l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l71 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 960 480 0 0 {name=l72 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 480 0 0 {name=MTLf l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l75 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l76 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 480 0 0 {name=MTLg l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l79 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l80 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=MTLh l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l83 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 180 640 0 0 {name=l84 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 670 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 640 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 640 0 0 {name=MOFF1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 1 {name=l87 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 440 640 0 0 {name=l88 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 480 610 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 640 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {off: D1 and FOUT to the rails} 400 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 640 0 0 {name=MOFF2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 1 {name=l91 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 700 640 0 0 {name=l92 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 610 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 640 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {TAIL up, not down: MIN1 would conduct} 660 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 640 0 0 {name=MOFF3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 610 0 1 {name=l95 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 960 640 0 0 {name=l96 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 640 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {T-SWITCH, MIDDLE HELD AT VREFC WHEN OPEN} 200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MS1N l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l99 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 180 800 0 0 {name=l100 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 830 0 1 {name=l101 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 220 800 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 800 0 0 {name=MS1P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 830 0 1 {name=l103 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 440 800 0 0 {name=l104 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 480 770 0 1 {name=l105 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 480 800 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MS2N l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l107 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 700 800 0 0 {name=l108 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 830 0 1 {name=l109 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 740 800 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {near zero VDS when open, wide for 1.8 V} 660 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 800 0 0 {name=MS2P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l111 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 960 800 0 0 {name=l112 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l113 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 800 0 0 {name=MS3N l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l115 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l116 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l117 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MS3P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l119 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l120 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l121 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {LOWER PARTS OF THE SERIES STRINGS} 200 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MTCb l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=lzMTC1t sig_type=std_logic lab=MTCS1}
C {devices/lab_pin.sym} 180 1200 0 0 {name=lzMTC1g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 1230 0 1 {name=lzMTC1b sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 220 1200 0 1 {name=lzMTC1k sig_type=std_logic lab=VDD}
