* every size at an end of the range
.subckt edges A B VDD VSS
XN1 A B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XN2 A B VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XP1 A B VDD VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1
XP2 A B VDD VDD sg13_hv_pmos
+ w=2e-6 l=10e-6
.ends
