v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PG dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=IN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTB dir=out}
L 4 0 -80 0 -60 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {PG} -75 -7 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {IN} -75 33 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {OUT} 35 -27 0 0 0.2 0.2 {}
L 4 100 20 80 20 {}
T {OUTB} 35 13 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
