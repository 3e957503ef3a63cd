* khn_ota3 stand-in for ota3_ac
* Test circuit for the ota3_ac bench's measurement (a test input, not the IP). Each output sources
* gm times V(INP) - V(INN) through its own pole (a lag known at 500 kHz), plus a fixed DC residue
* while enabled. O_FB has rout to INN and, in power-down (PD high), a switch of r_switch to VSS.
* VDD carries ion enabled and ioff disabled. The inner nodes VCN and VCPA are held at set levels.
* Kit MOS devices with the names that the bench reads sit at a fixed gate drive and 0.8 V of Vds,
* the one numbered sat_device (in the bench's order) at sat_low. A khn_bias stand-in feeds IB and VREF.
* Parameters, given by the test: gm_fb, gm_lp (S); tau_fb, tau_lp (s); dc_fb, dc_lp (A); rout,
* r_switch (ohm); ion, ioff (A); vcn_level, vcp_level (V); sat_device (0 for none), sat_low (V).
.subckt khn_ota3 VDD VSS INP INN O_FB O_LP IB PD PDB
* pin loads
rbias IB VSS 100k
* enable
ben nen VSS v = v(PD) < v(VDD)/2 ? 1 : 0
* input and the outputs' poles
ediff ndiff VSS INP INN 1
rpole_fb ndiff nfb 1k
cpole_fb nfb VSS {tau_fb/1k}
rpole_lp ndiff nlp 1k
cpole_lp nlp VSS {tau_lp/1k}
* outputs: current into the node that a pin feeds
gout_fb VSS O_FB nfb VSS {gm_fb}
gout_lp VSS O_LP nlp VSS {gm_lp}
bres_fb VSS O_FB i = v(nen)*dc_fb
bres_lp VSS O_LP i = v(nen)*dc_lp
rout_fb O_FB INN {rout}
bswitch O_FB VSS i = (1 - v(nen))*v(O_FB)/r_switch
* inner bias nodes
vcn_hold vcn VSS {vcn_level}
vcp_hold vcpa VSS {vcp_level}
* supply
bsupply VDD VSS i = v(nen) > 0.5 ? ion : ioff
* The devices that the bench reads: Vsg or Vgs 1.0 V, sources on their own 3.3 V rail (not VDD,
* whose current the bench measures).
vrail nrail VSS 3.3
vgate_p ngp VSS 2.3
vgate_n ngn VSS 1.0
xmpa d1 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd1 d1 VSS {3.3 - (sat_device == 1 ? sat_low : 0.8)}
xmpac d2 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd2 d2 VSS {3.3 - (sat_device == 2 ? sat_low : 0.8)}
xmpfd d3 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd3 d3 VSS {3.3 - (sat_device == 3 ? sat_low : 0.8)}
xmpfdc d4 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd4 d4 VSS {3.3 - (sat_device == 4 ? sat_low : 0.8)}
xmplp d5 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd5 d5 VSS {3.3 - (sat_device == 5 ? sat_low : 0.8)}
xmplpc d6 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd6 d6 VSS {3.3 - (sat_device == 6 ? sat_low : 0.8)}
xmx d7 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd7 d7 VSS {3.3 - (sat_device == 7 ? sat_low : 0.8)}
xmpbc d8 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd8 d8 VSS {3.3 - (sat_device == 8 ? sat_low : 0.8)}
xmpfbc d9 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd9 d9 VSS {3.3 - (sat_device == 9 ? sat_low : 0.8)}
xmpb d10 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd10 d10 VSS {3.3 - (sat_device == 10 ? sat_low : 0.8)}
xmpfb d11 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
vd11 d11 VSS {3.3 - (sat_device == 11 ? sat_low : 0.8)}
xmt d12 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
vd12 d12 VSS {sat_device == 12 ? sat_low : 0.8}
xmxs d13 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
vd13 d13 VSS {sat_device == 13 ? sat_low : 0.8}
xmnac d14 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
vd14 d14 VSS {sat_device == 14 ? sat_low : 0.8}
xmnfbc d15 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
vd15 d15 VSS {sat_device == 15 ? sat_low : 0.8}
xmna d16 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
vd16 d16 VSS {sat_device == 16 ? sat_low : 0.8}
xmnfb d17 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
vd17 d17 VSS {sat_device == 17 ? sat_low : 0.8}
.ends khn_ota3
* khn_bias stand-in: VREF at 1.5 V and 2 uA into each bias output, from their own 3.3 V rail
.subckt khn_bias VDD VSS EN TRIM2 TRIM1 TRIM0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB
vbias_ref VREF VSS 1.5
vbias_rail nbr VSS 3.3
ibias_s nbr IB_SPLIT 2u
ibias_5 nbr IB5 2u
ibias_3 nbr IB3 2u
ibias_h nbr IB_HPSUM 2u
rbias_pd PD VSS 1meg
rbias_pdb PDB VSS 1meg
.ends khn_bias
.lib cornerMOShv.lib mos_tt
