.subckt long A B VDD
XP1 A B VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
.ends
