* khn_hpsum and khn_bias stand-ins for hpsum_dc
* Test circuits for the hpsum_dc bench's measurements (test inputs, not the IP).
* khn_bias: VREF at vref_level; IB_HPSUM sources ib, rising with tau_ib from EN's edge at 1.005 us
* (full at the operating point); PD and PDB switch with EN.
* khn_hpsum: C1B is a resistance rin (with cin across it) in series with an inductance lin to a level
* VREF + offset + offset_x*x + offset_y*y (x = IB/1uA - 2, y = (VREF - 1.55 V)/0.15 V). In a
* transient the level is 0 until the release at thold, then rises with tau_w, and carries a 1 MHz
* term a2 from 20 to 36 us. HP sources hp_dc + hp_x*x, less a Gaussian dip of depth dip at tdip,
* plus gain times the current through rin (pole fp), plus VDD ripple through a conductance psr_g
* (pole fpsr) and a capacitance cpsr. The loop from LBB to LBA is two-pole and inverting: DC gain
* a0, poles at 10 kHz and f2. The node HOLD is VDD until the release. Disabled (PD high): supply
* ioff, C1B at c1b_pd, X1 pulled to x1_pd through 1 kohm. Kit MOS devices with the names that the
* bench reads sit at Vgs or Vsg 1.0 V with Vds 0.8 V, except the device numbered sat_device in the
* bench's order, at sat_low + sat_x*x + sat_y*y.
.subckt khn_bias VDD VSS EN TRIM2 TRIM1 TRIM0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB
bvref VREF VSS v = vref_level
bibs VDD IB_SPLIT i = 2u
bib5 VDD IB5 i = 2u
bib3 VDD IB3 i = 2u
bibh VDD IB_HPSUM i = v(EN) > vdd/2 ? (time > 0 ? ib*(1 - exp(-(time - 1.005u)/tau_ib)) : ib) : 0
bpd PD VSS v = v(EN) > vdd/2 ? 0 : vdd
bpdb PDB VSS v = v(EN) > vdd/2 ? vdd : 0
.ends khn_bias

.subckt khn_hpsum VDD VSS C1B X1 HP VREF IB PD PDB LBA LBB
* bias pin and the state
vib IB nib 0
rib nib VSS 100k
bx nx VSS v = i(vib)/1u - 2
by ny VSS v = (v(VREF) - 1.55)/0.15
ben nen VSS v = v(PD) < v(VDD)/2 ? 1 : 0
brel nrel VSS v = (time <= 0 || time > thold) ? 1 : 0
* C1B: rin and lin to the level; vsense reads the current that enters from C1B
blevel nlevel VSS v = v(nen)*v(nrel)*((v(VREF) + offset + offset_x*v(nx) + offset_y*v(ny))*(time > thold ? 1 - exp(-(time - thold)/tau_w) : 1) + (time > 20u && time < 36u ? a2*sin(2*3.141592653589793*1e6*time) : 0)) + (1 - v(nen))*c1b_pd
vsense C1B nz 0
lz nz nr {lin}
rz nr nlevel {rin}
cz nr nlevel {cin}
* HP
hcopy ncopy VSS vsense 1
rpole ncopy npole 1k
cpole npole VSS {1/(2*3.141592653589793*fp*1k)}
epsr npsr VSS VDD VSS 1
rpsr npsr npsrf 1k
cpsrf npsrf VSS {1/(2*3.141592653589793*fpsr*1k)}
cpsr VDD ncap {cpsr}
vcap ncap VSS 0
bhp VDD HP i = v(nen)*v(nrel)*max(hp_dc + hp_x*v(nx) - dip*exp(-((time - tdip)/100n)^2) + gain*v(npole) + psr_g*(v(npsrf) - vdd) + i(vcap), 0)
* hold and the disabled state
bhold HOLD VSS v = v(nen)*v(nrel) > 0.5 ? 0 : v(VDD)
bx1 X1 VSS i = (1 - v(nen))*(v(X1) - x1_pd)/1k
bsupply VDD VSS i = v(nen) > 0.5 ? icell : ioff
* loop LBB -> LBA
rlbb LBB VSS 1e12
g1 na VSS LBB VSS 1m
r1 na VSS 10k
c1 na VSS {1/(2*3.141592653589793*10e3*10e3)}
g2 VSS LBA na VSS {a0/10*1e-4}
r2 LBA VSS 10k
c2 LBA VSS {1/(2*3.141592653589793*f2*10e3)}
* devices the bench reads, sources on their own 3.3 V rail
vrail nrail VSS 3.3
vgate_p ngp VSS 2.3
vgate_n ngn VSS 1.0
bsat nsat VSS v = sat_low + sat_x*v(nx) + sat_y*v(ny)
xmnb d1 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd1 d1 VSS v = abs(sat_device - 1) < 0.5 ? v(nsat) : 0.8
xmnp d2 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd2 d2 VSS v = abs(sat_device - 2) < 0.5 ? v(nsat) : 0.8
xmnpc d3 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd3 d3 VSS v = abs(sat_device - 3) < 0.5 ? v(nsat) : 0.8
xmnt d4 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd4 d4 VSS v = abs(sat_device - 4) < 0.5 ? v(nsat) : 0.8
xmn1 d5 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd5 d5 VSS v = abs(sat_device - 5) < 0.5 ? v(nsat) : 0.8
xmn2 d6 ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
bd6 d6 VSS v = abs(sat_device - 6) < 0.5 ? v(nsat) : 0.8
xmpb d7 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd7 d7 VSS v = 3.3 - (abs(sat_device - 7) < 0.5 ? v(nsat) : 0.8)
xmptd d8 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd8 d8 VSS v = 3.3 - (abs(sat_device - 8) < 0.5 ? v(nsat) : 0.8)
xmpcs d9 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd9 d9 VSS v = 3.3 - (abs(sat_device - 9) < 0.5 ? v(nsat) : 0.8)
xmps d10 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd10 d10 VSS v = 3.3 - (abs(sat_device - 10) < 0.5 ? v(nsat) : 0.8)
xmpsc d11 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd11 d11 VSS v = 3.3 - (abs(sat_device - 11) < 0.5 ? v(nsat) : 0.8)
xmpt d12 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd12 d12 VSS v = 3.3 - (abs(sat_device - 12) < 0.5 ? v(nsat) : 0.8)
xmp1 d13 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd13 d13 VSS v = 3.3 - (abs(sat_device - 13) < 0.5 ? v(nsat) : 0.8)
xmp2 d14 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd14 d14 VSS v = 3.3 - (abs(sat_device - 14) < 0.5 ? v(nsat) : 0.8)
xmcg d15 ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
bd15 d15 VSS v = 3.3 - (abs(sat_device - 15) < 0.5 ? v(nsat) : 0.8)
.ends khn_hpsum
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
