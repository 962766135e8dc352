.subckt wide A B VSS
XN1 A B VSS VSS sg13_hv_nmos w=20u l=2u ng=1 m=1
.ends
