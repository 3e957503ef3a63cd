* khn_core: the drawn core of khn_biquad -- khn_ota5, khn_ota3, C1 and C2.
* Loop (architecture, section 1): X1 -> OTA5 -> X2 (C2) -> OTA3 -> X1 (C1).
*   sC1*V1 = I(X1) - b11*gm1*V1 - b21*gm2*V2,   sC2*V2 = b12*gm1*V1
*   f0 = sqrt(gm1*gm2/(C1*C2))/2pi,  Q = sqrt(C1*gm2/(C2*gm1)),  C1 = 4*C2 sets Q = 2.
* Capacitors: cap_cmim unit cells, each its own instance, in the common-centroid array of layout/khn_core.tcl:
* C2 = 2 units, C1 = 8 units. Unit 25 um x 25 um = 0.9375 pF of area + 4 fF of edge.
* gm2/C2 = 2pi*988 kHz (architecture, section 4) with gm ~ 11.5 uS needs C2 ~ 1.85 pF.
.subckt khn_core VDD VSS X1 XHP LP BP VREF IB5 IB3 PD PDB
* OTA5: INP = X1, INN = VREF; O_INT -> X2, O_FB -> X1, O_BP -> BP, O_HP -> XHP
xota5 VDD VSS X1 VREF X2 X1 BP XHP IB5 PD PDB khn_ota5
* OTA3: INP = X2, INN = VREF; O_FB -> X1, O_LP -> LP, O_HP -> XHP
xota3 VDD VSS X2 VREF X1 LP XHP IB3 PD PDB khn_ota3
* C2 on X2: two units
xc2a X2 VSS cap_cmim w=24.3u l=24.3u m=1
xc2b X2 VSS cap_cmim w=24.3u l=24.3u m=1
* C1 on X1: eight units
xc1a X1 VSS cap_cmim w=24.3u l=24.3u m=1
xc1b X1 VSS cap_cmim w=24.3u l=24.3u m=1
xc1c X1 VSS cap_cmim w=24.3u l=24.3u m=1
xc1d X1 VSS cap_cmim w=24.3u l=24.3u m=1
xc1e X1 VSS cap_cmim w=24.3u l=24.3u m=1
xc1f X1 VSS cap_cmim w=24.3u l=24.3u m=1
xc1g X1 VSS cap_cmim w=24.3u l=24.3u m=1
xc1h X1 VSS cap_cmim w=24.3u l=24.3u m=1
.ends khn_core
