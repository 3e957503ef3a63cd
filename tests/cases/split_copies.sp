* khn_split and khn_bias stand-ins for split_dc
* Test circuit for the split_dc bench's measurement (a test input, not the IP).
* khn_bias: while EN is high, VREF is vref_level, IB_SPLIT sources ib_level from VDD, the other
* outputs 2 uA each, PD low and PDB high.
* khn_split: IN is a resistance rin to a level; the current through it is copied to OUT1 (current
* into the pin = gain times the current into IN) through a pole f1, less a fixed residue. The IN
* level and the gain move with the output level, so that the sweep's worst points are known:
* y = (V(OUT1) - vref_level)/80 mV is -1, 0 and 1 over the sweep; a gain is a1*(1 + a1_y*y), the
* level in_level + in_y*y. VDD ripple reaches the IN level through a low-pass (in_lp, pole in_fp)
* and a high-pass (in_hp, corner in_fz), and OUT1 through a capacitor c_out and a conductance
* g_out through a pole fp_out. Kit MOS devices with the names that the bench reads sit at a fixed
* gate drive; the selected one (sat_device, 1 to 32 in the bench's order) at |Vds| = sat_low +
* sat_y*y, the others at 0.8 V. In power-down (PD high) IN and OUT1 go to set levels and VDD
* carries ipd.
.subckt khn_bias VDD VSS EN TRIM2 TRIM1 TRIM0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB
rload_en EN VSS 1meg
rload_t2 TRIM2 VSS 1meg
rload_t1 TRIM1 VSS 1meg
rload_t0 TRIM0 VSS 1meg
bon on VSS v = v(EN) > v(VDD)/2 ? 1 : 0
bvref VREF VSS v = v(on) > 0.5 ? vref_level : 0
bis VDD IB_SPLIT i = v(on) > 0.5 ? ib_level : 0
bi5 VDD IB5 i = v(on) > 0.5 ? 2u : 0
bi3 VDD IB3 i = v(on) > 0.5 ? 2u : 0
bih VDD IB_HPSUM i = v(on) > 0.5 ? 2u : 0
bpd PD VSS v = v(on) > 0.5 ? 0 : v(VDD)
bpdb PDB VSS v = v(on) > 0.5 ? v(VDD) : 0
.ends khn_bias
.subckt khn_split VDD VSS IN OUT1 IB PD PDB LBA LBB
* pin loads
rbias IB VSS 100k
rloop_a LBA VSS 1meg
rloop_b LBB VSS 1meg
* enable, the output level and the supply ripple
ben nen VSS v = v(PD) < v(VDD)/2 ? 1 : 0
by ny VSS v = (v(OUT1) - vref_level)/0.08
bripple nvd VSS v = v(VDD) - vdd
rlp nvd nlp 1k
clp nlp VSS {1/(2*3.141592653589793*in_fp*1k)}
chp nvd nhp {1/(2*3.141592653589793*in_fz*1k)}
rhp nhp VSS 1k
* input: rin to the level
vcg IN ncg 0
rcg ncg nlevel {rin}
blevel nlevel VSS v = v(nen) > 0.5 ? in_level + in_y*v(ny) + in_lp*v(nlp) + in_hp*v(nhp) : in_pd
* the copy through its pole
hcg ncopy VSS vcg 1
rpole1 ncopy np1 1k
cpole1 np1 VSS {1/(2*3.141592653589793*f1*1k)}
bcopy1 OUT1 VSS i = v(nen) > 0.5 ? a1*(1 + a1_y*v(ny))*v(np1) - residue1
+ : (v(OUT1) - out1_pd)/10k
* supply ripple into OUT1
cout VDD OUT1 {c_out}
gin_out 0 nog nvd 0 1m
rog nog 0 1k
cog nog 0 {1/(2*3.141592653589793*fp_out*1k)}
gout 0 OUT1 nog 0 {g_out}
* supply
bsupply VDD VSS i = v(nen) > 0.5 ? ion : ipd
* The devices that the bench reads: Vsg or Vgs 1.0 V, sources on their own 3.3 V rail (not VDD,
* whose current the bench measures).
vrail nrail VSS 3.3
vgate_p ngp VSS 2.3
vgate_n ngn VSS 1.0
xmnb d1 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd1 d1 VSS v = (abs(sat_device - 1) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmnpb d2 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd2 d2 VSS v = (abs(sat_device - 2) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmppb d3 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd3 d3 VSS v = 3.3 - (abs(sat_device - 3) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmns d4 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd4 d4 VSS v = (abs(sat_device - 4) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmncg d5 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd5 d5 VSS v = (abs(sat_device - 5) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmncc d6 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd6 d6 VSS v = (abs(sat_device - 6) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmpcb d7 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd7 d7 VSS v = 3.3 - (abs(sat_device - 7) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmncb1 d8 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd8 d8 VSS v = (abs(sat_device - 8) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmncb2 d9 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd9 d9 VSS v = (abs(sat_device - 9) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmp1a d10 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd10 d10 VSS v = 3.3 - (abs(sat_device - 10) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmp1b d11 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd11 d11 VSS v = 3.3 - (abs(sat_device - 11) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmp1c d12 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd12 d12 VSS v = 3.3 - (abs(sat_device - 12) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xma1 d13 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd13 d13 VSS v = 3.3 - (abs(sat_device - 13) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xma2 d14 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd14 d14 VSS v = 3.3 - (abs(sat_device - 14) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmac d15 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd15 d15 VSS v = 3.3 - (abs(sat_device - 15) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmvc d16 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd16 d16 VSS v = 3.3 - (abs(sat_device - 16) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmnvc d17 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd17 d17 VSS v = (abs(sat_device - 17) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmnvcc d18 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd18 d18 VSS v = (abs(sat_device - 18) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmo1 d19 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd19 d19 VSS v = (abs(sat_device - 19) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmo1c d20 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd20 d20 VSS v = (abs(sat_device - 20) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmvn d21 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd21 d21 VSS v = (abs(sat_device - 21) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmpvn d22 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd22 d22 VSS v = 3.3 - (abs(sat_device - 22) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmpvr d23 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd23 d23 VSS v = 3.3 - (abs(sat_device - 23) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmplsb d24 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd24 d24 VSS v = 3.3 - (abs(sat_device - 24) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmpls d25 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd25 d25 VSS v = 3.3 - (abs(sat_device - 25) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmplrb d26 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd26 d26 VSS v = 3.3 - (abs(sat_device - 26) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmplr d27 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd27 d27 VSS v = 3.3 - (abs(sat_device - 27) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmpt d28 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd28 d28 VSS v = 3.3 - (abs(sat_device - 28) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmpr d29 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd29 d29 VSS v = 3.3 - (abs(sat_device - 29) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmpi d30 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd30 d30 VSS v = 3.3 - (abs(sat_device - 30) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmnl1 d31 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd31 d31 VSS v = (abs(sat_device - 31) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
xmnl2 d32 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd32 d32 VSS v = (abs(sat_device - 32) < 0.5 ? sat_low + sat_y*v(ny) : 0.8)
.ends khn_split
.lib cornerMOShv.lib mos_tt
