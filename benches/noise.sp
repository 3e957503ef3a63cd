khn_biquad noise: integrated BP output noise, 100 kHz to 2 MHz
* ngspice .noise needs a voltage output: a 1 ohm current-controlled voltage source reads the BP
* load current, so its output noise in V is the BP current noise in A.
* bp_noise_na: the rms of the BP output current noise integrated from 100 kHz to 2 MHz.
* bp_gain_f0_db: the gain from Isig to that output at 500 kHz, from an .ac run.
.include fixture.spice
vdd VDD 0 {vdd}
ven en_drv 0 {vdd}
isig 0 IN dc 0 ac 1
hbpn bp_noise 0 vibp 1
.control
* in-band gain of the noise path
ac lin 1 500k 500k
let bp_gain_f0_db = db(v(bp_noise))
echo "bp_gain_f0_db = $&bp_gain_f0_db"

* integrated output noise
noise v(bp_noise) isig dec 50 100k 2meg
setplot noise2
let bp_noise_na = onoise_total * 1e9
echo "bp_noise_na = $&bp_noise_na"
.endc
.end
