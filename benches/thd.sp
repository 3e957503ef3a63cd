khn_biquad thd: BP distortion for a 1 uA peak input at f0
* Enabled throughout. An .ac run finds this corner's f0, the BP peak: the largest sample of a
* sweep at 100 points a decade, refined by a parabola through it and its neighbours on a log f
* axis, as the ac bench finds it. A 1 uA peak sine at that f0 then enters through the sensor from
* 2 us. The BP load current over the 10 whole periods that begin 20 periods after the tone's start
* is resolved by a discrete Fourier sum into harmonics 1 to 5.
* Prints thd_f0_khz (the f0 driven), bp_h1_ua and bp_thd_db = 20*log10(sqrt(h2^2+...+h5^2)/h1).
.param fsig=500k
.include fixture.spice
vdd VDD 0 {vdd}
ven en_drv 0 {vdd}
isig 0 IN dc 0 ac 1
bsig 0 IN i = time > 2u ? 1u * sin(2 * pi * fsig * (time - 2u)) : 0
.control
* f0: the BP peak
ac dec 100 1k 10meg
let bpdb = vector(2)
let bpdb = db(i(vibp))
if length(bpdb) ne length(frequency)
  echo "error: thd: no BP load current in the ac run"
  quit 1
end
let fr = real(frequency)
let n = length(bpdb)
let imax = 0
let k = 1
while k < n
  if bpdb[k] > bpdb[imax]
    let imax = k
  end
  let k = k + 1
end
if (imax < 1) or (imax > n - 2)
  echo "error: thd: the BP response has no peak inside the sweep"
  quit 1
end
let ya = bpdb[imax - 1]
let yb = bpdb[imax]
let yc = bpdb[imax + 1]
let xa = log10(fr[imax - 1])
let xb = log10(fr[imax])
let xc = log10(fr[imax + 1])
let dx = 0.5 * (xc - xa) / 2 * (ya - yc) / (ya - 2 * yb + yc)
let f0 = 10 ^ (xb + dx)
* the tone and the Fourier sums use the same printed f0
set f0_hz = $&f0
alterparam fsig = $f0_hz
reset

* tone: 400 samples a period, so that the window holds whole periods on the sample grid
let ts = 1 / ($f0_hz * 400)
let tstop = 2u + 30 / $f0_hz + 2 * ts
tran $&ts $&tstop 0 $&ts
* each plot has its own vectors
let f = $f0_hz
let ts = 1 / (f * 400)
let tstop = 2u + 30 / f + ts
let stop = vecmax(time)
if stop lt tstop
  echo "error: thd: the run stopped at $&stop s, before $&tstop s"
  quit 1
end
let y = vector(2)
let y = i(vibp)
if length(y) ne length(time)
  echo "error: thd: no BP load current in the transient"
  quit 1
end
linearize i(vibp)
let f = $f0_hz
let ts = 1 / (f * 400)
let t0 = 2u + 20 / f
let w = (time ge t0 - ts / 2) and (time lt t0 + 10 / f - ts / 2)
let nw = mean(w)
* remove the window's mean (the quiescent current) before the Fourier sums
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
let thd_f0_khz = f / 1e3
let bp_h1_ua = h1 * 1e6
let bp_thd_db = 10 * log10(hsum) - 20 * log10(h1)
echo "thd_f0_khz = $&thd_f0_khz"
echo "bp_h1_ua = $&bp_h1_ua"
echo "bp_thd_db = $&bp_thd_db"
.endc
.end
