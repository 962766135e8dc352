v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -140 80 140 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VDD dir=inout}
L 4 -100 -110 -80 -110 {}
T {VDD} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VSS dir=inout}
L 4 -100 -90 -80 -90 {}
T {VSS} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=NG dir=in}
L 4 -100 -70 -80 -70 {}
T {NG} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=BUF dir=in}
L 4 -100 -50 -80 -50 {}
T {BUF} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TEST dir=inout}
L 4 -100 -30 -80 -30 {}
T {TEST} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SEL_V dir=in}
L 4 -100 -10 -80 -10 {}
T {SEL_V} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=SEL_VB dir=in}
L 4 -100 10 -80 10 {}
T {SEL_VB} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=EN_IMIR dir=in}
L 4 -100 30 -80 30 {}
T {EN_IMIR} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=EN_IMIRB dir=in}
L 4 -100 50 -80 50 {}
T {EN_IMIRB} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=SEL_I dir=in}
L 4 -100 70 -80 70 {}
T {SEL_I} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=SEL_IB dir=in}
L 4 -100 90 -80 90 {}
T {SEL_IB} -75 84 0 0 0.2 0.2 {}
T {@symname} -60 145 0 0 0.25 0.25 {}
T {@name} -60 -160 0 0 0.2 0.2 {}
