v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VDDD}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=PG}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=IN}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUT}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {input inverter on VDDD, minimum size} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNI l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum size} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {beats MPOFF tenfold at VDDD 1.08 V, ss, 0 C} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l13 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 780 200 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 820 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MNON} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPOFF l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {weak, so that MNON and MNFS win} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPON l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {weak, so that MNOFF and MNFS win} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNFS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {forces the latch off while det is high} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPDET l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l31 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {IP/20 from the loop mirror, 1.5 nA at ff, 70 C} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MNDET l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l33 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l34 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {long, loses to MPDET below VDDD of about 0.5 V} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPO1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l37 sig_type=std_logic lab=po1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l38 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {output inverter, minimum size} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MPL1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l43 sig_type=std_logic lab=po1}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {always on, limits the edge so that the mux gates move in tens of ns} 2060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MNO1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l47 sig_type=std_logic lab=no1}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum size} 2060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MNL1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l49 sig_type=std_logic lab=no1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as MPL1; the switching devices stay short against coupling from off} 2060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPO2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l53 sig_type=std_logic lab=po2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l54 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l55 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {output inverter, minimum size} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MPL2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l59 sig_type=std_logic lab=po2}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {as MPL1} 2460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MNO2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l61 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l62 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l63 sig_type=std_logic lab=no2}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {minimum size} 2460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MNL2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l65 sig_type=std_logic lab=no2}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {as MPL1} 2460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CDET model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l69 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {24 fF, holds det at VDD through a VDD ramp before the loop conducts} 1630 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 450 0 0 {name=CW1 m=1 value=1f}
C {devices/lab_pin.sym} 0 420 0 1 {name=l71 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 0 480 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {estimated wire load} 30 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 450 0 0 {name=CW2 m=1 value=1f}
C {devices/lab_pin.sym} 300 420 0 1 {name=l73 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 300 480 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {estimated wire load} 330 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 450 0 0 {name=CW3 m=1 value=1f}
C {devices/lab_pin.sym} 600 420 0 1 {name=l75 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 600 480 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {estimated wire load} 630 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 450 0 0 {name=CW4 m=1 value=0.5f}
C {devices/lab_pin.sym} 900 420 0 1 {name=l77 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 900 480 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {estimated wire load} 930 440 0 0 0.2 0.2 {}
