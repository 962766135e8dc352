.subckt thin A B VSS
XN1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
