* khn_biquad: current-mode OTA-C KHN biquad, band-pass and high-pass channel filter at 500 kHz.
* Every output is -Isig*H(s): the splitter inverts.
*   HP = i(C1) = Iin - I_LP - I_BP: khn_hpsum holds C1's lower plate C1B and passes its current.
.subckt khn_biquad VDD VSS EN TRIM2 TRIM1 TRIM0 IN LP BP HP
* bias, VREF and power-down for every block
xbias VDD VSS EN TRIM2 TRIM1 TRIM0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB khn_bias
* input splitter: OUT1 -> X1; its regulation loop is closed here by the wire LB (ports LBA and
* LBB, where the stability bench breaks it)
xsplit VDD VSS IN X1 IB_SPLIT PD PDB LB LB khn_split
* the core: both OTAs with C1 and C2
xcore VDD VSS X1 C1B LP BP VREF IB5 IB3 PD PDB khn_core
* HP sense under C1; its regulation loop is closed by the wire LS
xhpsum VDD VSS C1B X1 HP VREF IB_HPSUM PD PDB LS LS khn_hpsum
* Estimated wire loads: X1 and C1B run from the core to the splitter and khn_hpsum (about
* 100 um each), the outputs to the pads' side of the block (about 100 um each), IN to its pad.
xwx1 X1 VSS cparasitic C=15f
xwc1b C1B VSS cparasitic C=15f
xwlp LP VSS cparasitic C=15f
xwbp BP VSS cparasitic C=15f
xwhpo HP VSS cparasitic C=15f
xwin IN VSS cparasitic C=15f
.ends khn_biquad
