.subckt garbled A B VSS
XN1 A B VSS VSS sg13_hv_nmos w=two l=1u
.ends
