khn_core ac: BP and LP responses of the core alone to a current into X1
* khn_core alone between ideal sources: IB5 and IB3 from current sources of the corner's bias
* current {ib}, VREF and C1's lower plate C1B from voltage sources at the corner's VREF {vref}
* (khn_hpsum holds C1B there in the whole circuit), PD low and PDB high. The signal is a current
* source into X1 (AC 1, no DC: the splitter's cascoded output stands there in the whole circuit).
* BP and LP drive the loads of the whole-circuit fixture.
* Prints bp_f0_khz (BP peak), bp_q, bp_peak_db, bp_5k_db, lp_5k_db, x2_offset_mv (X2 against VREF).
* Gains are 20*log10(|I_out/Isig|).
vdd VDD 0 {vdd}
vpd PD 0 0
vpdb PDB 0 {vdd}
ib5 VDD IB5 {ib}
ib3 VDD IB3 {ib}
vref VREF 0 {vref}
vc1b C1B VREF 0
xdut VDD 0 X1 C1B LP BP VREF IB5 IB3 PD PDB khn_core
isig 0 X1 dc 0 ac 1
* loads: a diode-connected sg13_hv_nmos (W 4 um, L 2 um) with a mirror twin into 1.65 V;
* the 0 V source in series with the diode reads the output current
vilp LP lp_d 0
xlpd lp_d lp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xlpm lp_m lp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vlpm lp_m 0 1.65
vibp BP bp_d 0
xbpd bp_d bp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xbpm bp_m bp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vbpm bp_m 0 1.65
.control
op
let x2_offset_mv = (v(xdut.x2) - v(VREF)) * 1e3
echo "x2_offset_mv = $&x2_offset_mv"
ac dec 100 1k 10meg
let bpdb = db(i(vibp))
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
meas ac m_lp5k find lpdb at=5k
let bp_f0_khz = f0 / 1e3
let bp_q = f0 / (m_fhi - m_flo)
let bp_5k_db = m_bp5k
let lp_5k_db = m_lp5k
echo "bp_f0_khz = $&bp_f0_khz"
echo "bp_q = $&bp_q"
echo "bp_peak_db = $&bp_peak_db"
echo "bp_5k_db = $&bp_5k_db"
echo "lp_5k_db = $&lp_5k_db"
.endc
.end
