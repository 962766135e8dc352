v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
L 4 -100 -40 -80 -40 {}
T {VDD} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PG dir=inout}
L 4 -100 0 -80 0 {}
T {PG} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREFC dir=in}
L 4 -100 20 -80 20 {}
T {VREFC} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ARM dir=out}
L 4 -100 40 -80 40 {}
T {ARM} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=NG dir=inout}
L 4 -100 60 -80 60 {}
T {NG} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=HOLD dir=in}
L 4 -100 80 -80 80 {}
T {HOLD} -75 74 0 0 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
