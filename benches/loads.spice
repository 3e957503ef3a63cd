* Bias loads fixture
* khn_loads: the blocks that khn_bias feeds, joined as in khn_biquad, with each IB line, VREF,
* PD/PDB and the splitter's loop-break ports LBA/LBB brought out (the bench joins or breaks them).
* The sensor sits on IN (the bench supplies Isig); LP, BP and HP each drive their next stage.
.include ../spice/khn_core.spice
.subckt khn_loads VDD VSS VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB IN LBA LBB
xsplit VDD VSS IN X1 XHP IB_SPLIT PD PDB LBA LBB khn_split
xcore VDD VSS X1 XHP LP BP VREF IB5 IB3 PD PDB khn_core
xhpsum VDD VSS XHP HP VREF IB_HPSUM PD PDB khn_hpsum
* wire loads as in khn_biquad
xwhp XHP VSS cparasitic C=25f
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
