* khn_biquad: current-mode OTA-C KHN biquad, band-pass and high-pass channel filter at 500 kHz.
* Top level (architecture, sections 1 and 2). Every output is -Isig*H(s): the splitter inverts.
*   HP = Iin - I_LP - I_BP, summed by wires on XHP into the low-impedance input of khn_hpsum.
.subckt khn_biquad VDD VSS EN TRIM2 TRIM1 TRIM0 IN LP BP HP
* bias, VREF and power-down for every block
xbias VDD VSS EN TRIM2 TRIM1 TRIM0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB khn_bias
* input splitter: OUT1 -> X1, OUT2 -> XHP; its regulation loop is closed here by the wire LB
* (ports LBA and LBB, where the stability bench breaks it)
xsplit VDD VSS IN X1 XHP IB_SPLIT PD PDB LB LB khn_split
* the core: both OTAs with C1 and C2
xcore VDD VSS X1 XHP LP BP VREF IB5 IB3 PD PDB khn_core
* HP summing node
xhpsum VDD VSS XHP HP VREF IB_HPSUM PD PDB khn_hpsum
* Estimated wire loads: XHP joins three blocks (about 200 um), the outputs run to the pads'
* side of the block (about 100 um each), IN to its pad (about 100 um).
xwhp XHP VSS cparasitic C=25f
xwlp LP VSS cparasitic C=15f
xwbp BP VSS cparasitic C=15f
xwhpo HP VSS cparasitic C=15f
xwin IN VSS cparasitic C=15f
.ends khn_biquad
