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
T {SCHMITT TRIGGER} 200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 360 0 0 {name=MT1P l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 360 0 0 {name=l16 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 220 390 0 1 {name=l17 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 220 360 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {long: low falling threshold, little crowbar} 140 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 360 0 0 {name=MT2P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 330 0 1 {name=l19 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 440 360 0 0 {name=l20 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 480 390 0 1 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 360 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 360 0 0 {name=MT3P l=2.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 360 0 0 {name=l24 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 740 390 0 1 {name=l25 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 740 360 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 360 0 0 {name=MT1N l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l27 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 960 360 0 0 {name=l28 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 1000 390 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 360 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {rising threshold near VDD/2} 920 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 360 0 0 {name=MT2N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l31 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l32 sig_type=std_logic lab=TMR}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l33 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1260 360 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 360 0 0 {name=MT3N l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l35 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l36 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {ORDERED ENABLES} 200 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 720 0 0 {name=MA1P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 720 0 0 {name=l40 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=l41 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 220 720 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {switch closes after the follower} 140 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 720 0 0 {name=MA2P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 690 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 720 0 0 {name=l44 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 480 750 0 1 {name=l45 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 480 720 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 720 0 0 {name=MA1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 1 {name=l47 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 700 720 0 0 {name=l48 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 740 750 0 1 {name=l49 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 740 720 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 720 0 0 {name=MA2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 690 0 1 {name=l51 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 960 720 0 0 {name=l52 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 720 0 0 {name=MS4P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l56 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l57 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 720 0 0 {name=MS4N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l59 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l60 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 880 0 0 {name=MO1P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 880 0 0 {name=l64 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 910 0 1 {name=l65 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 220 880 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {follower stops after the switch opens} 140 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 880 0 0 {name=MO2P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 850 0 1 {name=l67 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 440 880 0 0 {name=l68 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 480 910 0 1 {name=l69 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 480 880 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 880 0 0 {name=MO1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 850 0 1 {name=l71 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 700 880 0 0 {name=l72 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 740 910 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 880 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 880 0 0 {name=MO2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 850 0 1 {name=l75 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 960 880 0 0 {name=l76 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 1000 910 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 880 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 880 0 0 {name=MF4P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l80 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 1260 910 0 1 {name=l81 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 1260 880 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 880 0 0 {name=MF4N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l83 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l84 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 1520 910 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 880 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {FOLLOWER, NMOS PAIR, 2 IP, 8 IP DURING THE KICK} 200 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1240 0 0 {name=MPL1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l88 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l89 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {mirror load} 140 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1240 0 0 {name=MPL2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1210 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 1240 0 0 {name=l92 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 480 1270 0 1 {name=l93 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 480 1240 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1240 0 0 {name=MIN1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1210 0 1 {name=l95 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 700 1240 0 0 {name=l96 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l97 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 740 1240 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {100 um2 for offset} 660 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1240 0 0 {name=MIN2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1210 0 1 {name=l99 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 960 1240 0 0 {name=l100 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l101 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1000 1240 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1240 0 0 {name=MEN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1210 0 1 {name=l103 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 1240 0 0 {name=l104 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 1260 1270 0 1 {name=l105 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 1260 1240 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {tail switch} 1180 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1240 0 0 {name=MENK l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1210 0 1 {name=l107 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1480 1240 0 0 {name=l108 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l109 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 1520 1240 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {extra tail only while ARM is high} 1440 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MTLa l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l111 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l112 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {M1 unit} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1400 0 0 {name=MTLb l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1370 0 1 {name=l115 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l116 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 480 1430 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1400 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=MTLc l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l119 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l120 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1400 0 0 {name=MTLd l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 0 1 {name=l123 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l124 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1000 1430 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1400 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1400 0 0 {name=MTLe l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 1 {name=l127 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l128 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1260 1430 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1400 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1400 0 0 {name=MTLf l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l131 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l132 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1560 0 0 {name=MTLg l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l135 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l136 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1560 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1560 0 0 {name=MTLh l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1530 0 1 {name=l139 sig_type=std_logic lab=TBK}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l140 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 480 1590 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1560 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1560 0 0 {name=MOFF1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l144 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l145 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 740 1560 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {off: D1 and FOUT to the rails} 660 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1560 0 0 {name=MOFF2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 1560 0 0 {name=l148 sig_type=std_logic lab=EF}
C {devices/lab_pin.sym} 1000 1590 0 1 {name=l149 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1000 1560 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {TAIL up, not down: MIN1 would conduct} 920 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1560 0 0 {name=MOFF3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1530 0 1 {name=l151 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l152 sig_type=std_logic lab=EFB}
C {devices/lab_pin.sym} 1260 1590 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1560 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {T-SWITCH, MIDDLE HELD AT VREFC WHEN OPEN} 200 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1920 0 0 {name=MS1N l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1890 0 1 {name=l155 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 180 1920 0 0 {name=l156 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 220 1950 0 1 {name=l157 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 220 1920 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1920 0 0 {name=MS1P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1890 0 1 {name=l159 sig_type=std_logic lab=FOUT}
C {devices/lab_pin.sym} 440 1920 0 0 {name=l160 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 480 1950 0 1 {name=l161 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 480 1920 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1920 0 0 {name=MS2N l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1890 0 1 {name=l163 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 700 1920 0 0 {name=l164 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 740 1950 0 1 {name=l165 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 740 1920 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {near zero VDS when open, wide for 1.8 V} 660 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1920 0 0 {name=MS2P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1890 0 1 {name=l167 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 960 1920 0 0 {name=l168 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 1000 1950 0 1 {name=l169 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1000 1920 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1920 0 0 {name=MS3N l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1890 0 1 {name=l171 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1220 1920 0 0 {name=l172 sig_type=std_logic lab=ESB}
C {devices/lab_pin.sym} 1260 1950 0 1 {name=l173 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1260 1920 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1920 0 0 {name=MS3P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1890 0 1 {name=l175 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1480 1920 0 0 {name=l176 sig_type=std_logic lab=ES}
C {devices/lab_pin.sym} 1520 1950 0 1 {name=l177 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1520 1920 0 1 {name=l178 sig_type=std_logic lab=VDD}
