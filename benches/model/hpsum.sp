khn_hpsum block run of the model: current gain from XHP to HP
* khn_bias (EN high, trim code 100) supplies IB_HPSUM and VREF at the corner. A test current
* enters XHP (with XHP's wire load); HP drives its next stage (a diode load, as in the fixture).
* Figure: khp, the HP current per unit of test current (real and imaginary parts at 5 kHz, then
* 500 kHz).
xbias VDD 0 VDD VDD 0 0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB khn_bias
xd5 IB5 IB5 0 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
xd3 IB3 IB3 0 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
xdsplit IB_SPLIT IB_SPLIT 0 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
xhpsum VDD 0 XHP HP VREF IB_HPSUM PD PDB khn_hpsum
xwhp XHP 0 cparasitic C=25f
itest 0 XHP dc 0 ac 1
vihp HP hp_d 0
xhpd hp_d hp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vdd VDD 0 {vdd}
.control
op
ac dec 20 1k 10meg
let khp = i(vihp)
wrdata ac_khp.txt khp
.endc
.end
