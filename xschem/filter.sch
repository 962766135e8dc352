v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -300 0 0 {name=p1 lab=VREFC}
C {devices/opin.sym} -100 -270 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -100 -240 0 0 {name=p3 lab=VSS}
T {RHIGH, 12.3 MOHM AT TYPICAL} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=R1 w=0.5u l=520u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=N1}
T {eight in series, 1.54 Mohm each} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 0 0 0 {name=R2 w=0.5u l=520u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l3 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 460 30 0 1 {name=l4 sig_type=std_logic lab=N2}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=R3 w=0.5u l=520u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=N3}
C {sg13g2_pr/rhigh.sym} 980 0 0 0 {name=R4 w=0.5u l=520u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l7 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 980 30 0 1 {name=l8 sig_type=std_logic lab=N4}
C {sg13g2_pr/rhigh.sym} 1240 0 0 0 {name=R5 w=0.5u l=520u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l9 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l10 sig_type=std_logic lab=N5}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R6 w=0.5u l=520u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l11 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l12 sig_type=std_logic lab=N6}
C {sg13g2_pr/rhigh.sym} 200 160 0 0 {name=R7 w=0.5u l=520u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l13 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 200 190 0 1 {name=l14 sig_type=std_logic lab=N7}
C {sg13g2_pr/rhigh.sym} 460 160 0 0 {name=R8 w=0.5u l=520u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 130 0 1 {name=l15 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 460 190 0 1 {name=l16 sig_type=std_logic lab=VREF}
T {EIGHT MIM, 30 UM SQUARES AT MOST} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=C1 model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 290 0 1 {name=l17 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 200 350 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {1.25 pF each, 10 pF in all: TopMetal1 over a wider one needs slots} 140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 320 0 0 {name=C2 model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 290 0 1 {name=l19 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 460 350 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 320 0 0 {name=C3 model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l21 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 720 350 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 980 320 0 0 {name=C4 model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 1 {name=l23 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 980 350 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 320 0 0 {name=C5 model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 290 0 1 {name=l25 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1240 350 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 320 0 0 {name=C6 model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l27 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1500 350 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1760 320 0 0 {name=C7 model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 290 0 1 {name=l29 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1760 350 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2020 320 0 0 {name=C8 model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l31 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l32 sig_type=std_logic lab=VSS}
