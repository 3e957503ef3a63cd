khn_hpsum block run of the model: input admittance at C1B and current gain from C1B to HP
* khn_bias (EN high, trim code 100) supplies IB_HPSUM and VREF at the corner. A test current
* enters C1B, which carries its wire load; X1 sits at VREF through a 1 Gohm resistor (the power-
* down hold's port only); the sense loop is closed by a wire; HP drives its next stage (a diode
* load, as in the fixture).
* Files: ac_yh.txt (the test current over V(C1B)) and ac_khp.txt (HP current per unit of test
* current), each frequency, real and imaginary parts.
xbias VDD 0 VDD VDD 0 0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB khn_bias
xd5 IB5 IB5 0 0 sg13_hv_nmos w=8u l=5u ng=1 m=1
xd3 IB3 IB3 0 0 sg13_hv_nmos w=8u l=5u ng=1 m=1
xdsplit IB_SPLIT IB_SPLIT 0 0 sg13_hv_nmos w=16u l=8u ng=1 m=4
xhpsum VDD 0 C1B X1 HP VREF IB_HPSUM PD PDB LS LS khn_hpsum
xwc1b C1B 0 cparasitic C=15f
rx1 X1 VREF 1g
itest 0 C1B dc 0 ac 1
vihp HP hp_d 0
xhpd hp_d hp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vdd VDD 0 {vdd}
.control
op
ac dec 20 1k 10meg
let yh = 1 / v(c1b)
let khp = i(vihp)
wrdata ac_yh.txt yh
wrdata ac_khp.txt khp
.endc
.end
