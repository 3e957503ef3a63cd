khn_biquad noise: integrated BP output noise, 100 kHz to 2 MHz
* ngspice .noise needs a voltage output: a 1 ohm current-controlled voltage source reads the BP
* load current, so its output noise in V is the BP current noise in A.
* bp_noise_na: the rms of the BP output current noise integrated from 100 kHz to 2 MHz.
* In-band gain check: bp_gain_f0_db, the BP gain of the same path at 500 kHz.
.include fixture.spice
vdd VDD 0 {vdd}
ven en_drv 0 {vdd}
isig 0 IN dc 0 ac 1
hbpn bp_noise 0 vibp 1
.control
noise v(bp_noise) isig dec 50 100k 2meg
setplot noise2
let bp_noise_na = onoise_total * 1e9
echo "bp_noise_na = $&bp_noise_na"
.endc
.end
