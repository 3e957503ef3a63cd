* device count case: two cells with known counts
.subckt one A B VSS
XM1 A A VSS VSS sg13_hv_nmos w=4u l=1u ng=4 m=1
XM2 B A VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=2
XM3 A B VDD VDD sg13_hv_pmos
+ w=2u l=3u ng=2 m=1
XR1 A B rppd w=1u l=10u m=1
.ends one
.subckt two A VSS
XC1 A VSS cap_cmim w=10u l=10u m=1
xone A A VSS one
.ends two
