v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUTB}
T {INPUT STAGE} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPX l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lmpxt sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lmpxg sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 30 0 1 {name=lmpxb sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 0 0 1 {name=lmpxk sig_type=std_logic lab=VDD}
T {two loop units of current: off rises within 5 us of IN falling} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=lmnxt sig_type=std_logic lab=off}
C {devices/lab_pin.sym} -20 200 0 0 {name=lmnxg sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 230 0 1 {name=lmnxb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=lmnxk sig_type=std_logic lab=VSS}
T {wins over MPX from VDDD 1.08 V at ss, 0 C} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CUP model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 1 {name=lcupt sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -170 0 1 {name=lcupb sig_type=std_logic lab=off}
T {20 fF: off rides up with VDD, so every output stays low while PG is not yet biased} 240 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPY l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lmpyt sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=lmpyg sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 420 30 0 1 {name=lmpyb sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 0 0 1 {name=lmpyk sig_type=std_logic lab=VDD}
T {inverter, minimum size} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNY l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=lmnyt sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 380 200 0 0 {name=lmnyg sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 420 230 0 1 {name=lmnyb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=lmnyk sig_type=std_logic lab=VSS}
T {minimum size} 460 180 0 0 0.2 0.2 {}
T {OUTPUT STAGES} 1200 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MPL1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=lmpl1t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=lmpl1g sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=lmpl1b sig_type=std_logic lab=po1}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=lmpl1k sig_type=std_logic lab=VDD}
T {always on, limits the edge so that the mux gates move in tens of ns} 1260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPO1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lmpo1t sig_type=std_logic lab=po1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lmpo1g sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lmpo1b sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lmpo1k sig_type=std_logic lab=VDD}
T {output inverter, minimum size} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNO1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lmno1t sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lmno1g sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1220 230 0 1 {name=lmno1b sig_type=std_logic lab=no1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=lmno1k sig_type=std_logic lab=VSS}
T {minimum size} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNL1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=lmnl1t sig_type=std_logic lab=no1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lmnl1g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 1 {name=lmnl1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=lmnl1k sig_type=std_logic lab=VSS}
T {as MPL1} 1260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MPL2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=lmpl2t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=lmpl2g sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=lmpl2b sig_type=std_logic lab=po2}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=lmpl2k sig_type=std_logic lab=VDD}
T {as MPL1} 1860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPO2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lmpo2t sig_type=std_logic lab=po2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lmpo2g sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lmpo2b sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lmpo2k sig_type=std_logic lab=VDD}
T {output inverter, minimum size} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MNO2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=lmno2t sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1780 200 0 0 {name=lmno2g sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1820 230 0 1 {name=lmno2b sig_type=std_logic lab=no2}
C {devices/lab_pin.sym} 1820 200 0 1 {name=lmno2k sig_type=std_logic lab=VSS}
T {minimum size} 1860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MNL2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=lmnl2t sig_type=std_logic lab=no2}
C {devices/lab_pin.sym} 1780 400 0 0 {name=lmnl2g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 430 0 1 {name=lmnl2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=lmnl2k sig_type=std_logic lab=VSS}
T {as MPL1} 1860 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 650 0 0 {name=CW1 m=1 value=1f}
C {devices/lab_pin.sym} 0 620 0 0 {name=lcw0a sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 0 680 0 0 {name=lcw0b sig_type=std_logic lab=VSS}
T {estimated wire load} 30 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 650 0 0 {name=CW2 m=1 value=1f}
C {devices/lab_pin.sym} 300 620 0 0 {name=lcw1a sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 300 680 0 0 {name=lcw1b sig_type=std_logic lab=VSS}
T {estimated wire load} 330 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 650 0 0 {name=CW3 m=1 value=1f}
C {devices/lab_pin.sym} 600 620 0 0 {name=lcw2a sig_type=std_logic lab=po1}
C {devices/lab_pin.sym} 600 680 0 0 {name=lcw2b sig_type=std_logic lab=VSS}
T {estimated wire load} 630 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 650 0 0 {name=CW4 m=1 value=1f}
C {devices/lab_pin.sym} 900 620 0 0 {name=lcw3a sig_type=std_logic lab=no1}
C {devices/lab_pin.sym} 900 680 0 0 {name=lcw3b sig_type=std_logic lab=VSS}
T {estimated wire load} 930 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 650 0 0 {name=CW5 m=1 value=1f}
C {devices/lab_pin.sym} 1200 620 0 0 {name=lcw4a sig_type=std_logic lab=po2}
C {devices/lab_pin.sym} 1200 680 0 0 {name=lcw4b sig_type=std_logic lab=VSS}
T {estimated wire load} 1230 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 650 0 0 {name=CW6 m=1 value=1f}
C {devices/lab_pin.sym} 1500 620 0 0 {name=lcw5a sig_type=std_logic lab=no2}
C {devices/lab_pin.sym} 1500 680 0 0 {name=lcw5b sig_type=std_logic lab=VSS}
T {estimated wire load} 1530 640 0 0 0.2 0.2 {}
