.subckt divider A B VSS
XR1 A B VSS rhigh w=0.5u l=10u m=1 b=0
.ends
