* khn_hpsum stand-in for hpsum_dc
* Test circuit for the hpsum_dc bench's measurement (a test input, not the IP). XHP is a
* resistance rin, with cin across it to VSS, to a level off VREF; HP sources a DC current plus the
* current through rin times gain, through a pole fp, from VDD (never below zero). The level and the
* HP DC move with IB, so that the sweep's worst points are known. Kit MOS devices with the names
* that the bench reads (MNR, MPCG1) sit at a fixed gate drive and set drain levels.
* Parameters, given by the test: rin (ohm), cin (F), offset, offset_x (V, XHP - VREF), hp_dc,
* hp_x (A), gain, fp (Hz), icell (A, the cell's own VDD current besides HP), nr_vds, nr_x, cg_vds,
* cg_x (V, Vds of MNR and |Vds| of MPCG1). Here x = IB/1uA - 2; a level is offset + offset_x*x.
.subckt khn_hpsum VDD VSS XHP HP VREF IB PD PDB
* pin loads
rbias IB VSS 100k
bx nx VSS v = (v(IB) - 0.2)/0.1
* input: rin to the level, cin to VSS
cxin XHP VSS {cin}
vxs XHP nxs 0
rxin nxs nlevel {rin}
blevel nlevel VSS v = v(VREF) + offset + offset_x*v(nx)
* HP: the DC and the copy through its pole
hxs ncopy VSS vxs 1
rpole ncopy npole 1k
cpole npole VSS {1/(2*3.141592653589793*fp*1k)}
bhp VDD HP i = max(hp_dc + hp_x*v(nx) + gain*v(npole), 0)
* supply
bsupply VDD VSS i = icell
* The devices that the bench reads: Vsg or Vgs 1.0 V, sources on their own 3.3 V rail (not VDD,
* whose current the bench measures).
vrail nrail VSS 3.3
vgate_p ngp VSS 2.3
vgate_n ngn VSS 1.0
xmnr dnr ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bdnr dnr VSS v = nr_vds + nr_x*v(nx)
xmpcg1 dcg ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bdcg dcg VSS v = 3.3 - cg_vds - cg_x*v(nx)
.ends khn_hpsum
.lib cornerMOShv.lib mos_tt
