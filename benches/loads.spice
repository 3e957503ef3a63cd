* Bias loads fixture
* khn_loads: the blocks that khn_bias feeds, joined as in khn_biquad, with each IB line, VREF,
* PD/PDB and the loop-break ports of the splitter (LBA/LBB) and of khn_hpsum's sense loop
* (SLBA/SLBB) brought out (the bench joins or breaks them).
* The sensor sits on IN (the bench supplies Isig); LP, BP and HP each drive their next stage.
.include ../spice/khn_core.spice
.subckt khn_loads VDD VSS VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB IN LBA LBB SLBA SLBB
xsplit VDD VSS IN X1 IB_SPLIT PD PDB LBA LBB khn_split
xcore VDD VSS X1 C1B LP BP VREF IB5 IB3 PD PDB khn_core
xhpsum VDD VSS C1B X1 HP VREF IB_HPSUM PD PDB SLBA SLBB khn_hpsum
* wire loads as in khn_biquad
xwx1 X1 VSS cparasitic C=15f
xwc1b C1B VSS cparasitic C=15f
xwlp LP VSS cparasitic C=15f
xwbp BP VSS cparasitic C=15f
xwhpo HP VSS cparasitic C=15f
xwin IN VSS cparasitic C=15f
* sensor
rsens IN VSS 1meg
csens IN VSS 2p
* next stages: diode-connected sg13_hv_nmos W 4 um, L 2 um, mirror twin into 1.65 V
vtwin twin VSS 1.65
xlpd LP LP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
xlpm twin LP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
xbpd BP BP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
xbpm twin BP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
xhpd HP HP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
xhpm twin HP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends khn_loads
