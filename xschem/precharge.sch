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
C {devices/opin.sym} -100 -90 0 0 {name=p8 lab=EFB}
T {RELEASE TIMER} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MTCa l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=MTCS1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {about IP/4 into CT, two 10u in series} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MTCb l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=MTCS1}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CT model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 720 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {1 pF sets the release delay} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MTR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l11 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {cleared while the loop is off} 920 45 0 0 0.2 0.2 {}
T {THRESHOLD CHAIN, EACH STAGE FED BY ITS OWN IP/2 HEADER} 200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 0 {name=MH1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 320 0 0 {name=l16 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 350 0 1 {name=l17 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 220 320 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {IP/2 at most in any stage} 140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 320 0 0 {name=MI1P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 290 0 1 {name=l19 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 440 320 0 0 {name=l20 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 480 350 0 1 {name=l21 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 480 320 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 320 0 0 {name=MI1N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 1 {name=l23 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 700 320 0 0 {name=l24 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 740 350 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 320 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {trips with TMR near 0.7 V at slow, 0 C: no feedback, no fold} 660 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 320 0 0 {name=MH2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 320 0 0 {name=l28 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l29 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 320 0 0 {name=MI2P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l31 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l32 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l33 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1260 320 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 320 0 0 {name=MI2N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l35 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l36 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 480 0 0 {name=MH3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 480 0 0 {name=l40 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 510 0 1 {name=l41 sig_type=std_logic lab=H3}
C {devices/lab_pin.sym} 220 480 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 480 0 0 {name=MI3P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 1 {name=l43 sig_type=std_logic lab=H3}
C {devices/lab_pin.sym} 440 480 0 0 {name=l44 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 480 510 0 1 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 480 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MI3N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 1 {name=l47 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 700 480 0 0 {name=l48 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 740 510 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 480 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {X high: precharge} 660 525 0 0 0.2 0.2 {}
T {ORDERED ENABLES, EACH GATE FED BY ITS OWN HEADER} 200 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MHA l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 800 0 0 {name=l52 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 830 0 1 {name=l53 sig_type=std_logic lab=HA}
C {devices/lab_pin.sym} 220 800 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 800 0 0 {name=MA1P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 1 {name=l55 sig_type=std_logic lab=HA}
C {devices/lab_pin.sym} 440 800 0 0 {name=l56 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 830 0 1 {name=l57 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 480 800 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=MA2P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l59 sig_type=std_logic lab=HA}
C {devices/lab_pin.sym} 700 800 0 0 {name=l60 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 740 830 0 1 {name=l61 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 740 800 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 800 0 0 {name=MA1N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l63 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 960 800 0 0 {name=l64 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l65 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {switch closes after the follower} 920 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 800 0 0 {name=MA2N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l67 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l68 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MHS l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l72 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l73 sig_type=std_logic lab=HS}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 960 0 0 {name=MS4P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l75 sig_type=std_logic lab=HS}
C {devices/lab_pin.sym} 180 960 0 0 {name=l76 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 220 990 0 1 {name=l77 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 220 960 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 960 0 0 {name=MS4N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 930 0 1 {name=l79 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 440 960 0 0 {name=l80 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 480 990 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 960 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 960 0 0 {name=MHO l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 930 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 960 0 0 {name=l84 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 740 990 0 1 {name=l85 sig_type=std_logic lab=HO}
C {devices/lab_pin.sym} 740 960 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 960 0 0 {name=MO1P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l87 sig_type=std_logic lab=HO}
C {devices/lab_pin.sym} 960 960 0 0 {name=l88 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1000 990 0 1 {name=l89 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 1000 960 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 960 0 0 {name=MO2P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l91 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l92 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 1260 990 0 1 {name=l93 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 1260 960 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 960 0 0 {name=MO1N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l95 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l96 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {follower stops after the switch opens} 1440 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1120 0 0 {name=MO2N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l99 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l100 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1120 0 0 {name=MHF l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1090 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 1120 0 0 {name=l104 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 480 1150 0 1 {name=l105 sig_type=std_logic lab=HF}
C {devices/lab_pin.sym} 480 1120 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1120 0 0 {name=MF4P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1090 0 1 {name=l107 sig_type=std_logic lab=HF}
C {devices/lab_pin.sym} 700 1120 0 0 {name=l108 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 740 1150 0 1 {name=l109 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 740 1120 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1120 0 0 {name=MF4N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1090 0 1 {name=l111 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 960 1120 0 0 {name=l112 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 1000 1150 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1120 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {FOLLOWER, NMOS PAIR, 2 IP, 8 IP WHILE EF IS HIGH} 200 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1440 0 0 {name=MPL1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1410 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l116 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l117 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 220 1440 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {mirror load} 140 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1440 0 0 {name=MPL2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1410 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 1440 0 0 {name=l120 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 480 1470 0 1 {name=l121 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 480 1440 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1440 0 0 {name=MIN1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1410 0 1 {name=l123 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 700 1440 0 0 {name=l124 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l125 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 740 1440 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {100 um2 for offset} 660 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1440 0 0 {name=MIN2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1410 0 1 {name=l127 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 960 1440 0 0 {name=l128 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l129 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1000 1440 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1440 0 0 {name=MEN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1410 0 1 {name=l131 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l132 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 1260 1470 0 1 {name=l133 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 1260 1440 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {tail switch} 1180 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1440 0 0 {name=MENK l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1410 0 1 {name=l135 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l136 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l137 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 1520 1440 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {six more units for slew} 1440 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1600 0 0 {name=MTLa l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l139 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l140 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {M1 unit} 140 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1600 0 0 {name=MTLb l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1570 0 1 {name=l143 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l144 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 480 1630 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1600 0 0 {name=MTLc l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l147 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l148 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1600 0 0 {name=MTLd l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1570 0 1 {name=l151 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l152 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1000 1630 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1600 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1600 0 0 {name=MTLe l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1570 0 1 {name=l155 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l156 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1260 1630 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1600 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1600 0 0 {name=MTLf l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l159 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l160 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1760 0 0 {name=MTLg l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l163 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l164 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 1790 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1760 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1760 0 0 {name=MTLh l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1730 0 1 {name=l167 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 440 1760 0 0 {name=l168 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 480 1790 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1760 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1760 0 0 {name=MOFF1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1730 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1760 0 0 {name=l172 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 740 1790 0 1 {name=l173 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 740 1760 0 1 {name=l174 sig_type=std_logic lab=VDD}
T {off: D1 and FOUT to the rails} 660 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1760 0 0 {name=MOFF2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1730 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 1760 0 0 {name=l176 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 1000 1790 0 1 {name=l177 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1000 1760 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {TAIL up, not down: MIN1 would conduct} 920 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1760 0 0 {name=MOFF3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1730 0 1 {name=l179 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 1220 1760 0 0 {name=l180 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 1260 1790 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1760 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {T-SWITCH, MIDDLE HELD AT VREFC WHEN OPEN} 200 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2080 0 0 {name=MS1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l183 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l184 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 220 2110 0 1 {name=l185 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 220 2080 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {1 um: little charge at the release} 140 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2080 0 0 {name=MS1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 2050 0 1 {name=l187 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l188 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 480 2110 0 1 {name=l189 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 480 2080 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2080 0 0 {name=MS2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2050 0 1 {name=l191 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l192 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 740 2110 0 1 {name=l193 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 740 2080 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 2080 0 0 {name=MS2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 2050 0 1 {name=l195 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 960 2080 0 0 {name=l196 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 1000 2110 0 1 {name=l197 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1000 2080 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 2080 0 0 {name=MS3N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 2050 0 1 {name=l199 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1220 2080 0 0 {name=l200 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 1260 2110 0 1 {name=l201 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1260 2080 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {near zero VDS when open} 1180 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2080 0 0 {name=MS3P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2050 0 1 {name=l203 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l204 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 1520 2110 0 1 {name=l205 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1520 2080 0 1 {name=l206 sig_type=std_logic lab=VDD}
