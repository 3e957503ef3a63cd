* khn_bias stand-in for bias_dc
* Test circuit for the bias_dc bench's measurement (a test input, not the IP): four output
* currents from VDD, each rising with its own time constant once EN is high; IB_SPLIT scaled by
* the TRIM code; VREF a fixed level; the cell's own current from VDD, on or off.
* Parameters, given by the test: ibs ib5 ib3 ibh (A, the outputs at code 100), taus tau5 tau3 tauh
* (s), vref_level (V), icell and ioff (A, the own current enabled and disabled), trim_step
* (IB_SPLIT per code step, relative to code 100), stop_code (the TRIM code whose run stops at
* 5 us; -1 for none).
.subckt khn_bias VDD VSS EN TRIM2 TRIM1 TRIM0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB
* pin loads
rload_en EN VSS 1meg
rload_t2 TRIM2 VSS 1meg
rload_t1 TRIM1 VSS 1meg
rload_t0 TRIM0 VSS 1meg
* EN and the code as logic
bon on VSS v = v(EN) > v(VDD)/2 ? 1 : 0
bcode code VSS v = 4*(v(TRIM2) > v(VDD)/2) + 2*(v(TRIM1) > v(VDD)/2) + (v(TRIM0) > v(VDD)/2)
* first-order rise of each output
rrise_s on ns 1k
crise_s ns VSS {taus/1k}
rrise_5 on n5 1k
crise_5 n5 VSS {tau5/1k}
rrise_3 on n3 1k
crise_3 n3 VSS {tau3/1k}
rrise_h on nh 1k
crise_h nh VSS {tauh/1k}
* outputs from VDD
bout_s VDD IB_SPLIT i = ibs*(1 + trim_step*(v(code) - 4))*v(ns)
bout_5 VDD IB5 i = ib5*v(n5)
bout_3 VDD IB3 i = ib3*v(n3)
bout_h VDD IB_HPSUM i = ibh*v(nh)
* VREF, PD, PDB
bref VREF VSS v = vref_level*v(on)
bpd PD VSS v = v(VDD)*(1 - v(on))
bpdb PDB VSS v = v(VDD)*v(on)
* own current
bown VDD VSS i = v(on) > 0.5 ? icell : ioff
* At stop_code this source has no solution from 5 us on, so that run ends there (timestep too
* small).
bstop nstop VSS v = (abs(v(code) - stop_code) < 0.5 && time > 5u) ? (v(nstop) > 0.5 ? 0 : 1) : 0
.ends khn_bias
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
.ends khn_loads
