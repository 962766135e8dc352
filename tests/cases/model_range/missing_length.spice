.subckt missing A B VSS
XN1 A B VSS VSS sg13_hv_nmos w=1u
.ends
