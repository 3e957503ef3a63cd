* khn_split stand-in for split_dc
* Test circuit for the split_dc bench's measurement (a test input, not the IP). IN is a
* resistance rin to a level; the current through it is copied to OUT1 and OUT2 (current into
* the pin = gain times the current into IN), each copy through its own pole, each output with a
* fixed residue that it sources. The IN level and the gains move with IB and the output level, so
* that the sweep's worst points are known. Kit MOS devices with the names that the bench reads sit
* at a fixed gate drive and set drain levels. In power-down (PD high) IN, OUT1 and OUT2 go to set
* levels and VDD carries ipd.
* Parameters, given by the test: rin (ohm); in_level, in_x, in_y (V); a1, a1_x, a1_y, a2, a2_x,
* a2_y; f1, f2 (Hz, the copies' poles); residue1, residue2 (A); ion, ipd (A); in_pd, out1_pd,
* out2_pd (V);
* sat_device (1 to 11 in the bench's order xma1 ... xmo2c), sat_low, sat_x (V); sink_device (1 to 3:
* xmns, xmo1, xmo2), sink_low, sink_x (V). The other devices sit at 0.8 V. Here x = IB/1uA - 2 and
* y = (V(OUT1) - 1.5 V)/0.1 V; a gain is a1*(1 + a1_x*x + a1_y*y), a level in_level + in_x*x +
* in_y*y, a selected device's Vds sat_low + sat_x*x.
.subckt khn_split VDD VSS IN OUT1 OUT2 IB PD PDB LBA LBB
* pin loads
rbias IB VSS 100k
rloop_a LBA VSS 1meg
rloop_b LBB VSS 1meg
* enable and the sweep's coordinates
ben nen VSS v = v(PD) < v(VDD)/2 ? 1 : 0
bx nx VSS v = (v(IB) - 0.2)/0.1
by ny VSS v = (v(OUT1) - 1.5)/0.1
* input: rin to the level
vcg IN ncg 0
rcg ncg nlevel {rin}
blevel nlevel VSS v = v(nen) > 0.5 ? in_level + in_x*v(nx) + in_y*v(ny) : in_pd
* the copies, each through its pole
hcg ncopy VSS vcg 1
rpole1 ncopy np1 1k
cpole1 np1 VSS {1/(2*3.141592653589793*f1*1k)}
rpole2 ncopy np2 1k
cpole2 np2 VSS {1/(2*3.141592653589793*f2*1k)}
bcopy1 OUT1 VSS i = v(nen) > 0.5 ? a1*(1 + a1_x*v(nx) + a1_y*v(ny))*v(np1) - residue1
+ : (v(OUT1) - out1_pd)/10k
bcopy2 OUT2 VSS i = v(nen) > 0.5 ? a2*(1 + a2_x*v(nx) + a2_y*v(ny))*v(np2) - residue2
+ : (v(OUT2) - out2_pd)/10k
* supply
bsupply VDD VSS i = v(nen) > 0.5 ? ion : ipd
* The devices that the bench reads: Vsg or Vgs 1.0 V, sources on their own 3.3 V rail (not VDD,
* whose current the bench measures).
vrail nrail VSS 3.3
vgate_p ngp VSS 2.3
vgate_n ngn VSS 1.0
xma1 d1 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd1 d1 VSS v = 3.3 - (abs(sat_device - 1) < 0.5 ? sat_low + sat_x*v(nx) : 0.8)
xma2 d2 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd2 d2 VSS v = 3.3 - (abs(sat_device - 2) < 0.5 ? sat_low + sat_x*v(nx) : 0.8)
xmb1 d3 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd3 d3 VSS v = 3.3 - (abs(sat_device - 3) < 0.5 ? sat_low + sat_x*v(nx) : 0.8)
xmb2 d4 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd4 d4 VSS v = 3.3 - (abs(sat_device - 4) < 0.5 ? sat_low + sat_x*v(nx) : 0.8)
xmac d5 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd5 d5 VSS v = 3.3 - (abs(sat_device - 5) < 0.5 ? sat_low + sat_x*v(nx) : 0.8)
xmbc d6 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd6 d6 VSS v = 3.3 - (abs(sat_device - 6) < 0.5 ? sat_low + sat_x*v(nx) : 0.8)
xmp1a d7 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd7 d7 VSS v = 3.3 - (abs(sat_device - 7) < 0.5 ? sat_low + sat_x*v(nx) : 0.8)
xmp1b d8 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd8 d8 VSS v = 3.3 - (abs(sat_device - 8) < 0.5 ? sat_low + sat_x*v(nx) : 0.8)
xmp1c d9 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd9 d9 VSS v = 3.3 - (abs(sat_device - 9) < 0.5 ? sat_low + sat_x*v(nx) : 0.8)
xmo1c d10 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd10 d10 VSS v = abs(sat_device - 10) < 0.5 ? sat_low + sat_x*v(nx) : 0.8
xmo2c d11 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd11 d11 VSS v = abs(sat_device - 11) < 0.5 ? sat_low + sat_x*v(nx) : 0.8
xmns d12 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd12 d12 VSS v = abs(sink_device - 1) < 0.5 ? sink_low + sink_x*v(nx) : 0.8
xmo1 d13 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd13 d13 VSS v = abs(sink_device - 2) < 0.5 ? sink_low + sink_x*v(nx) : 0.8
xmo2 d14 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd14 d14 VSS v = abs(sink_device - 3) < 0.5 ? sink_low + sink_x*v(nx) : 0.8
.ends khn_split
.lib cornerMOShv.lib mos_tt
