v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -300 -240 0 0 {name=p3 lab=VREF}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=VREFC}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=NG}
C {startup.sym} 200 0 0 0 {name=xstart}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 0 0 0 {name=l3 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 100 20 0 0 {name=l4 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 100 40 0 0 {name=l5 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 100 60 0 0 {name=l26 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 100 80 0 0 {name=l27 sig_type=std_logic lab=HOLD}
C {loop.sym} 600 0 0 0 {name=xloop}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 500 20 0 0 {name=l9 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 500 40 0 0 {name=l10 sig_type=std_logic lab=VREFC}
C {stack.sym} 1000 0 0 0 {name=xstack}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 0 0 0 {name=l13 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 900 20 0 0 {name=l14 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 900 40 0 0 {name=l15 sig_type=std_logic lab=VREFC}
C {precharge.sym} 1400 0 0 0 {name=xpre}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -40 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -20 0 0 {name=l18 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l19 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l20 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l21 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l22 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l28 sig_type=std_logic lab=HOLD}
C {filter.sym} 1800 0 0 0 {name=xfilt}
C {devices/lab_pin.sym} 1700 -20 0 0 {name=l23 sig_type=std_logic lab=VREFC}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l24 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1700 20 0 0 {name=l25 sig_type=std_logic lab=VSS}
