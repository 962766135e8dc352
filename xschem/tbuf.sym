v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
L 4 -100 -70 -80 -70 {}
T {VDD} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {VSS} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PG dir=in}
L 4 -100 -30 -80 -30 {}
T {PG} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INP dir=in}
L 4 -100 -10 -80 -10 {}
T {INP} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=OUT dir=out}
L 4 -100 10 -80 10 {}
T {OUT} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=in}
L 4 -100 30 -80 30 {}
T {EN} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ENB dir=in}
L 4 -100 50 -80 50 {}
T {ENB} -75 44 0 0 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -120 0 0 0.2 0.2 {}
