* khn_core, the drawn core
* Loop: X1 -> OTA5 -> X2 (C2) -> OTA3 -> X1 (C1).
*   sC1*V1 = I(X1) - b11*gm1*V1 - b21*gm2*V2,   sC2*V2 = b12*gm1*V1
*   f0 = sqrt(gm1*gm2/(C1*C2))/2pi,  Q = sqrt(C1*gm2/(C2*gm1)),  C1 = 4*C2 sets Q = 2.
* Capacitors: C1 and C2 are the same half-and-half mix of cap_cmim units and sg13_hv NMOS gate
* units, each unit its own instance: C2 = 1 + 1 unit, C1 = 4 + 4 units. The MOS gate moves with the
* transistor corner (tox 4 % thicker at ss) and the MIM with the passives (10 % at wcs), so the
* mix narrows the R*C spread of f0 and BP(5k) across corners and their crossings.
* Units: cap_cmim 23.5 um x 23.5 um = 0.832 pF; NMOS 13.4u/14.4u (two fingers) with source, drain
* and body on VSS, 0.826 pF at a gate of 1.5 V (VREF), strongly inverted (tt, 1 MHz). Sized so that
* gm2/C2 puts BP(5k) at tt in the middle of what the crossings spread it over.
.subckt khn_core VDD VSS X1 XHP LP BP VREF IB5 IB3 PD PDB
* OTA5: INP = X1, INN = VREF; O_INT -> X2, O_FB -> X1, O_BP -> BP, O_HP -> XHP
xota5 VDD VSS X1 VREF X2 X1 BP XHP IB5 PD PDB khn_ota5
* OTA3: INP = X2, INN = VREF; O_FB -> X1, O_LP -> LP, O_HP -> XHP
xota3 VDD VSS X2 VREF X1 LP XHP IB3 PD PDB khn_ota3
* C2 on X2
xc2 X2 VSS cap_cmim w=23.5u l=23.5u m=1
xm2 VSS X2 VSS VSS sg13_hv_nmos w=13.4u l=14.4u ng=2 m=1
* C1 on X1
xc1a X1 VSS cap_cmim w=23.5u l=23.5u m=1
xc1b X1 VSS cap_cmim w=23.5u l=23.5u m=1
xc1c X1 VSS cap_cmim w=23.5u l=23.5u m=1
xc1d X1 VSS cap_cmim w=23.5u l=23.5u m=1
xm1a VSS X1 VSS VSS sg13_hv_nmos w=13.4u l=14.4u ng=2 m=1
xm1b VSS X1 VSS VSS sg13_hv_nmos w=13.4u l=14.4u ng=2 m=1
xm1c VSS X1 VSS VSS sg13_hv_nmos w=13.4u l=14.4u ng=2 m=1
xm1d VSS X1 VSS VSS sg13_hv_nmos w=13.4u l=14.4u ng=2 m=1
.ends khn_core
