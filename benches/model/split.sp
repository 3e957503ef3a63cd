khn_split block run of the model: current gains, output admittance and noise
* khn_bias (EN high, trim code 100) supplies IB_SPLIT and VREF at the corner. The sensor sits on
* IN; OUT1 is held at VREF by a VREF follower in series with a 0 V source, so it reads the
* short-circuit output current (i(vX) > 0: current into the held node).
* Figures (real and imaginary parts at 5 kHz, then 500 kHz):
*   isig ac: a1 (OUT1);  OUT1 ac: ys1 (current into OUT1 per volt)
*   noise current density in the OUT1 short, 100 kHz to 2 MHz (A/rtHz), written to a file.
xbias VDD 0 VDD VDD 0 0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB khn_bias
xd5 IB5 IB5 0 0 sg13_hv_nmos w=8u l=5u ng=1 m=1
xd3 IB3 IB3 0 0 sg13_hv_nmos w=8u l=5u ng=1 m=1
xdhpsum IB_HPSUM IB_HPSUM 0 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
xsplit VDD 0 IN OUT1 IB_SPLIT PD PDB LB LB khn_split
* sensor and the IN wire load, as in the IP's bench
rsens IN 0 1meg
csens IN 0 2p
xwin IN 0 cparasitic C=15f
isig 0 IN dc 0 ac 1
* held outputs
e1 h1 0 VREF 0 1
vout1 OUT1 h1 dc 0 ac 0
hn1 n1 0 vout1 1
vdd VDD 0 {vdd}
.control
op
ac dec 20 1k 10meg
let a1 = i(vout1)
wrdata ac_a1.txt a1
alter isig ac = 0
alter vout1 ac = 1
ac dec 20 1k 10meg
let ys1 = i(vout1)
wrdata ac_ys1.txt ys1
alter vout1 ac = 0
noise v(n1) isig dec 10 100k 2meg
setplot previous
wrdata noise_out1.txt onoise_spectrum
echo "noise = done"
.endc
.end
