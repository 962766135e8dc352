* 0.42 um is legal for the pMOS and too short for the nMOS
.subckt short A B VDD VSS
XP1 A B VDD VDD sg13_hv_pmos w=1u l=0.42u
XN1 A B VSS VSS sg13_hv_nmos w=1u l=0.42u
.ends
