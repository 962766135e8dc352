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
C {devices/iopin.sym} -100 -150 0 0 {name=p6 lab=NG}
C {devices/ipin.sym} -100 -120 0 0 {name=p7 lab=HOLD}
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
T {off: ARM follows VDD down} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MKSW l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l7 sig_type=std_logic lab=KS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 740 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {keep cut once the follower stops} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=MKEEPa l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l11 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l13 sig_type=std_logic lab=KS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {0.3/20 against the loop's 2/20 holds ARM up} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 0 {name=MKEEPb l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l17 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MSINKa l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l19 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=SK1}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {0.3/15 ends the kick as VREFC nears its final value} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MSINKb l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l23 sig_type=std_logic lab=SK1}
C {devices/lab_pin.sym} 180 160 0 0 {name=l24 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 220 190 0 1 {name=l25 sig_type=std_logic lab=SK2}
C {devices/lab_pin.sym} 220 160 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 160 0 0 {name=MSINKc l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 1 {name=l27 sig_type=std_logic lab=SK2}
C {devices/lab_pin.sym} 440 160 0 0 {name=l28 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 480 190 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {holds ARM low alone after the release} 400 205 0 0 0.2 0.2 {}
T {BOUNDED KICK} 200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MCLa l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l31 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 180 480 0 0 {name=l32 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 220 510 0 1 {name=l33 sig_type=std_logic lab=CL1}
C {devices/lab_pin.sym} 220 480 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {two thresholds clamp ARM} 140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 480 0 0 {name=MCLb l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 1 {name=l35 sig_type=std_logic lab=CL1}
C {devices/lab_pin.sym} 440 480 0 0 {name=l36 sig_type=std_logic lab=CL1}
C {devices/lab_pin.sym} 480 510 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 480 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MKNG l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 480 0 0 {name=l40 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 740 510 0 1 {name=l41 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 740 480 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {lifts NG: the tails conduct at once} 660 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 480 0 0 {name=MINJa l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l43 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 960 480 0 0 {name=l44 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l45 sig_type=std_logic lab=KJ1}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {0.3/120, bounded by the clamp on ARM} 920 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 480 0 0 {name=MINJb l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l47 sig_type=std_logic lab=KJ1}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l48 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l49 sig_type=std_logic lab=KJ2}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 480 0 0 {name=MINJc l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l51 sig_type=std_logic lab=KJ2}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l52 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l53 sig_type=std_logic lab=KJ3}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=MINJd l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l55 sig_type=std_logic lab=KJ3}
C {devices/lab_pin.sym} 180 640 0 0 {name=l56 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 220 670 0 1 {name=l57 sig_type=std_logic lab=KJ4}
C {devices/lab_pin.sym} 220 640 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 640 0 0 {name=MINJe l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 610 0 1 {name=l59 sig_type=std_logic lab=KJ4}
C {devices/lab_pin.sym} 440 640 0 0 {name=l60 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 480 670 0 1 {name=l61 sig_type=std_logic lab=KJ5}
C {devices/lab_pin.sym} 480 640 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 640 0 0 {name=MINJf l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 1 {name=l63 sig_type=std_logic lab=KJ5}
C {devices/lab_pin.sym} 700 640 0 0 {name=l64 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 740 670 0 1 {name=l65 sig_type=std_logic lab=KJ6}
C {devices/lab_pin.sym} 740 640 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 640 0 0 {name=MINJg l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 610 0 1 {name=l67 sig_type=std_logic lab=KJ6}
C {devices/lab_pin.sym} 960 640 0 0 {name=l68 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l69 sig_type=std_logic lab=KJ7}
C {devices/lab_pin.sym} 1000 640 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 640 0 0 {name=MINJh l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l71 sig_type=std_logic lab=KJ7}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l72 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l73 sig_type=std_logic lab=KJ8}
C {devices/lab_pin.sym} 1260 640 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 640 0 0 {name=MINJi l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l75 sig_type=std_logic lab=KJ8}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l76 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l77 sig_type=std_logic lab=KJ9}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MINJj l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l79 sig_type=std_logic lab=KJ9}
C {devices/lab_pin.sym} 180 800 0 0 {name=l80 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 220 830 0 1 {name=l81 sig_type=std_logic lab=KJ10}
C {devices/lab_pin.sym} 220 800 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 800 0 0 {name=MINJk l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 1 {name=l83 sig_type=std_logic lab=KJ10}
C {devices/lab_pin.sym} 440 800 0 0 {name=l84 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 480 830 0 1 {name=l85 sig_type=std_logic lab=KJ11}
C {devices/lab_pin.sym} 480 800 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MINJl l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l87 sig_type=std_logic lab=KJ11}
C {devices/lab_pin.sym} 700 800 0 0 {name=l88 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 740 830 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 800 0 1 {name=l90 sig_type=std_logic lab=VSS}
