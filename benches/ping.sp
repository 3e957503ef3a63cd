khn_biquad ping: the main function, a 500 kHz burst after waking from EN
* VDD steady, EN low at the operating point and rising at 0 (10 ns edge). A 1 uA peak, 500 kHz
* burst enters through the sensor from 20 to 60 us (20 whole periods).
* bp_gain_db: the BP output's 500 kHz component over 50-60 us (discrete Fourier sum over 5 whole
*   periods) relative to the 1 uA peak input.
* ring_db: BP ring-down, rms of the output's change from its final quiescent value (the mean over
*   90-100 us) over 70-74 us, relative to the same over 56-60 us.
.param fsig=500k
.include fixture.spice
vdd VDD 0 {vdd}
ven en_drv 0 pwl(0 0 10n {vdd})
bsig 0 IN i = (time > 20u) && (time < 60u) ? 1u * sin(2 * pi * fsig * (time - 20u)) : 0
.control
tran 5n 100u 0 5n
linearize i(vibp)
let f = 500e3
let y = i(vibp)
let wq = (time ge 90u) and (time le 100u)
let yq = mean(y * wq) / mean(wq)
let wg = (time ge 50u) and (time lt 60u)
let c = mean(y * wg * cos(2 * pi * f * time)) / mean(wg)
let s = mean(y * wg * sin(2 * pi * f * time)) / mean(wg)
let bp_amp_ua = 2 * sqrt(c * c + s * s) * 1e6
let bp_gain_db = 20 * log10(bp_amp_ua / 1)
let wb = (time ge 56u) and (time lt 60u)
let wr = (time ge 70u) and (time lt 74u)
let rb = sqrt(mean((y - yq) * (y - yq) * wb) / mean(wb))
let rr = sqrt(mean((y - yq) * (y - yq) * wr) / mean(wr))
let ring_db = 20 * log10(rr / rb)
echo "bp_amp_ua = $&bp_amp_ua"
echo "bp_gain_db = $&bp_gain_db"
echo "ring_db = $&ring_db"
.endc
.end
