* khn_core, the drawn core
* Loop: X1 -> OTA5 -> X2 (C2) -> OTA3 -> X1 (C1 into C1B).
*   sC1*(V1 - V(C1B)) = I(X1) - b11*gm1*V1 - b21*gm2*V2,   sC2*V2 = b12*gm1*V1
*   f0 = sqrt(gm1*gm2/(C1*C2))/2pi,  Q = sqrt(C1*gm2/(C2*gm1)) with b11 = 1.
* C1's lower plate C1B is held at VREF by khn_hpsum, which passes C1's own current to HP.
* C1: eight cap_cmim units, top plate on X1, bottom plate on C1B. All MIM, because a MOS gate
* between X1 and C1B (both at VREF) would sit at 0 V, out of inversion.
* C2: one cap_cmim unit and one sg13_hv NMOS gate unit; the MOS half moves with the transistor
* corner and narrows the R*C spread of BP(5k), which gm2/C2 alone sets.
* Units: cap_cmim 23.5 um x 23.5 um = 0.832 pF; NMOS 13.4u/14.4u (two fingers) with source, drain
* and body on VSS, 0.826 pF at a gate of 1.5 V, strongly inverted (tt, 1 MHz).
.subckt khn_core VDD VSS X1 C1B LP BP VREF IB5 IB3 PD PDB
* OTA5: INP = X1, INN = VREF; O_INT -> X2, O_FB -> X1, O_BP -> BP
xota5 VDD VSS X1 VREF X2 X1 BP IB5 PD PDB khn_ota5
* OTA3: INP = X2, INN = VREF; O_FB -> X1, O_LP -> LP
xota3 VDD VSS X2 VREF X1 LP IB3 PD PDB khn_ota3
* C2 on X2
xc2 X2 VSS cap_cmim w=23.5u l=23.5u m=1
xm2 VSS X2 VSS VSS sg13_hv_nmos w=13.4u l=14.4u ng=2 m=1
* C1 from X1 to C1B
xc1a X1 C1B cap_cmim w=23.5u l=23.5u m=1
xc1b X1 C1B cap_cmim w=23.5u l=23.5u m=1
xc1c X1 C1B cap_cmim w=23.5u l=23.5u m=1
xc1d X1 C1B cap_cmim w=23.5u l=23.5u m=1
xc1e X1 C1B cap_cmim w=23.5u l=23.5u m=1
xc1f X1 C1B cap_cmim w=23.5u l=23.5u m=1
xc1g X1 C1B cap_cmim w=23.5u l=23.5u m=1
xc1h X1 C1B cap_cmim w=23.5u l=23.5u m=1
.ends khn_core
