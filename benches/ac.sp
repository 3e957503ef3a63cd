khn_biquad ac: BP and HP responses to the sensor's current
* Prints bp_f0_khz (BP peak), bp_q (f0 over the -3 dB bandwidth), bp_peak_db, bp_5k_db, hp_5k_db,
* hp_2m_db (HP passband), lp_5k_db (LP passband), x2_offset_mv (X2 against VREF).
* Gains are 20*log10(|I_out/Isig|); Isig is the Norton source into IN.
.include fixture.spice
vdd VDD 0 {vdd}
ven en_drv 0 {vdd}
isig 0 IN dc 0 ac 1
.control
op
let x2_offset_mv = (v(xdut.xcore.x2) - v(xdut.vref)) * 1e3
echo "x2_offset_mv = $&x2_offset_mv"
ac dec 100 1k 10meg
let bpdb = db(i(vibp))
let hpdb = db(i(vihp))
let lpdb = db(i(vilp))
let fr = real(frequency)
* the peak: largest sample, refined by a parabola through it and its neighbours (log f axis)
let n = length(bpdb)
let imax = 0
let k = 1
while k < n
  if bpdb[k] > bpdb[imax]
    let imax = k
  end
  let k = k + 1
end
if imax < 1
  let imax = 1
end
if imax > n - 2
  let imax = n - 2
end
let ya = bpdb[imax - 1]
let yb = bpdb[imax]
let yc = bpdb[imax + 1]
let xa = log10(fr[imax - 1])
let xb = log10(fr[imax])
let xc = log10(fr[imax + 1])
let den = ya - 2 * yb + yc
let dx = 0.5 * (xc - xa) / 2 * (ya - yc) / den
let f0 = 10 ^ (xb + dx)
let bp_peak_db = yb - (ya - yc) * dx / (4 * (xc - xa) / 2)
let lvl = bp_peak_db - 3
meas ac m_flo when bpdb=$&lvl rise=1
meas ac m_fhi when bpdb=$&lvl fall=last
meas ac m_bp5k find bpdb at=5k
meas ac m_hp5k find hpdb at=5k
meas ac m_hp2m find hpdb at=2meg
meas ac m_lp5k find lpdb at=5k
let bp_f0_khz = f0 / 1e3
let bp_q = f0 / (m_fhi - m_flo)
let bp_5k_db = m_bp5k
let hp_5k_db = m_hp5k
let hp_2m_db = m_hp2m
let lp_5k_db = m_lp5k
echo "bp_f0_khz = $&bp_f0_khz"
echo "bp_q = $&bp_q"
echo "bp_peak_db = $&bp_peak_db"
echo "bp_5k_db = $&bp_5k_db"
echo "hp_5k_db = $&hp_5k_db"
echo "hp_2m_db = $&hp_2m_db"
echo "lp_5k_db = $&lp_5k_db"
.endc
.end
