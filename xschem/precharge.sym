v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PG dir=in}
L 4 -100 -20 -80 -20 {}
T {PG} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=NG dir=in}
L 4 -100 0 -80 0 {}
T {NG} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ARM dir=in}
L 4 -100 20 -80 20 {}
T {ARM} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VREFC dir=in}
L 4 -100 40 -80 40 {}
T {VREFC} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VREF dir=inout}
L 4 -100 60 -80 60 {}
T {VREF} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=EFB dir=out}
L 4 -100 80 -80 80 {}
T {EFB} -75 74 0 0 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
