* khn_bias stand-in for bias_dc
* Test circuit for the bias_dc bench's measurement (a test input, not the IP): four output
* currents from VDD, each rising with its own time constant once EN is high; IB_SPLIT and VREF
* moved by the TRIM code; VREF rising with its own time constant, with a known share of VDD's
* ripple; the cell's own current from VDD, on or off; the kit's MOS devices under the names that
* the bench reads, each at a known operating point.
* Parameters, given by the test: ibs ib5 ib3 ibh (A, the outputs at code 100), taus tau5 tau3 tauh
* tauv (s, the outputs' and VREF's time constants), vref_level (V, at code 100), vref_step (V per
* code step), icell and ioff (A, the own current enabled and disabled), trim_step (IB_SPLIT per
* code step, relative to code 100), psr_a (VREF's ripple per volt of VDD's), psr_fp (Hz, the
* corner of its one-pole path), psr_hp (0: low-pass path, 1: high-pass path), vd_first and
* vd_last (V, |Vds| of the first and the last device of the bench's list), vd_rest (|Vds| of the
* others), stop_code and stop_t (the TRIM code whose run has no solution from stop_t on; -1 for
* none).
.subckt khn_bias VDD VSS EN TRIM2 TRIM1 TRIM0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB
* pin loads
rload_en EN VSS 1meg
rload_t2 TRIM2 VSS 1meg
rload_t1 TRIM1 VSS 1meg
rload_t0 TRIM0 VSS 1meg
* EN and the code as logic
bon on VSS v = v(EN) > v(VDD)/2 ? 1 : 0
bcode code VSS v = 4*(v(TRIM2) > v(VDD)/2) + 2*(v(TRIM1) > v(VDD)/2) + (v(TRIM0) > v(VDD)/2)
* first-order rise of each output and of VREF
rrise_s on ns 1k
crise_s ns VSS {taus/1k}
rrise_5 on n5 1k
crise_5 n5 VSS {tau5/1k}
rrise_3 on n3 1k
crise_3 n3 VSS {tau3/1k}
rrise_h on nh 1k
crise_h nh VSS {tauh/1k}
rrise_v on nv 1k
crise_v nv VSS {tauv/1k}
* outputs from VDD
bout_s VDD IB_SPLIT i = ibs*(1 + trim_step*(v(code) - 4))*v(ns)
bout_5 VDD IB5 i = ib5*v(n5)
bout_3 VDD IB3 i = ib3*v(n3)
bout_h VDD IB_HPSUM i = ibh*v(nh)
* VREF, with VDD's ripple through a one-pole path (no DC share)
rpsr VDD npsr 1k
cpsr npsr VSS {1/(6.283185307179586*1k*psr_fp)}
bref VREF VSS v = (vref_level + vref_step*(v(code) - 4))*v(nv) + psr_a*((1 - psr_hp)*(v(npsr) - vdd) + psr_hp*(v(VDD) - v(npsr)))
* PD, PDB
bpd PD VSS v = v(VDD)*(1 - v(on))
bpdb PDB VSS v = v(VDD)*v(on)
* own current
bown VDD VSS i = v(on) > 0.5 ? icell : ioff
* At stop_code this source has no solution from stop_t on, so that run fails there.
bstop nstop VSS v = (abs(v(code) - stop_code) < 0.5 && time >= stop_t) ? (v(nstop) > 0.5 ? 0 : 1) : 0
* The devices that the bench reads, W 2 um, L 1 um, Vgs or Vsg 1.0 V, on rails of their own
vrail nrail VSS 3.3
vgp ngp VSS 2.3
vgn ngn VSS 1.0
vfirst dfirst VSS {vd_first}
vlast dlast VSS {vd_last}
vnrest dnrest VSS {vd_rest}
vprest dprest VSS {3.3 - vd_rest}
xmn1 dfirst ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
xmn3 dnrest ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
xmn2a dnrest ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
xmn2b dnrest ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
xmn2c dnrest ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
xmn2d dnrest ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
xmn4 dnrest ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
xmp1 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmp3 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmp2 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmp4 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmp5 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmn6 dnrest ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
xmo1 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmoc1 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmo2 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmoc2 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmo3 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmoc3 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmo4 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmoc4 dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmpv dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmpvc dprest ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1
xmnv dlast ngn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends khn_bias
.lib cornerMOShv.lib mos_tt
* The loads: each IB line into 100 kohm; the other ports held by 1 Mohm.
.subckt khn_loads VDD VSS VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB IN LBA LBB SLBA SLBB
rline_s IB_SPLIT VSS 100k
rline_5 IB5 VSS 100k
rline_3 IB3 VSS 100k
rline_h IB_HPSUM VSS 100k
rhold_pd PD VSS 1meg
rhold_pdb PDB VSS 1meg
rhold_in IN VSS 1meg
rhold_lba LBA VSS 1meg
rhold_lbb LBB VSS 1meg
rhold_slba SLBA VSS 1meg
rhold_slbb SLBB VSS 1meg
.ends khn_loads
