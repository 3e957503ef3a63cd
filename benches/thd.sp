khn_biquad thd: BP distortion for a 1 uA peak input at f0
* EN rises at 1 us; a 1 uA peak sine at the design's f0 (494 kHz) enters through the sensor from
* 25 us. The BP load current over 10 whole periods from 40.49 to 60.73 us is resolved by a
* discrete Fourier sum into harmonics 1 to 5; bp_thd_db = 20*log10(sqrt(h2^2+...+h5^2)/h1).
.param fsig=494k
.include fixture.spice
vdd VDD 0 {vdd}
ven en_drv 0 pwl(0 0 1u 0 1.01u {vdd})
bsig 0 IN i = time > 25u ? 1u * sin(2 * pi * fsig * (time - 25u)) : 0
.control
* time step: 400 samples a period, so that the window holds whole periods on the sample grid
let ts = 1 / (494e3 * 400)
tran $&ts 60.8u 0 $&ts
linearize i(vibp)
let f = 494e3
let t0 = 400 * 20 * ts
let w = (time ge t0 - ts / 2) and (time lt t0 + 10 / f - ts / 2)
let nw = mean(w)
* the window's mean (the quiescent current) is removed before the Fourier sums
let ym = mean(i(vibp) * w) / nw
let y = (i(vibp) - ym) * w
let hsum = 0
let k = 1
while k <= 5
  let c = mean(y * cos(2 * pi * k * f * time)) / nw
  let s = mean(y * sin(2 * pi * k * f * time)) / nw
  let hk = 2 * sqrt(c * c + s * s)
  if k eq 1
    let h1 = hk
  else
    let hsum = hsum + hk * hk
  end
  let k = k + 1
end
let bp_h1_ua = h1 * 1e6
let bp_thd_db = 10 * log10(hsum) - 20 * log10(h1)
echo "bp_h1_ua = $&bp_h1_ua"
echo "bp_thd_db = $&bp_thd_db"
.endc
.end
