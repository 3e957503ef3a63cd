* bias_dc: khn_bias on its own
* Final values come from the enabled operating point (code 100), settling from a transient in which
* EN rises at 1 us, judged against those values.
* Prints, from the enabled operating point: ib_split_ua ib5_ua ib3_ua ib_hpsum_ua (each output),
* vref_v, idd_on_ua (all current from VDD, outputs included), idd_cell_ua (idd_on less the four
* outputs: the cell's own budget), sat_margin_mv and a line 'least margin: DEVICE' (the least
* Vds - Vdsat of the cell's mirror, cascode, copy and VREF devices).
* From an .ac run with 1 V of ripple on both supplies: vref_psr_1k_db, vref_psr_10k_db,
* vref_psr_100k_db, vref_psr_1m_db, vref_psr_2m_db (VREF's ripple in dB of the supply's at the
* sweep points nearest each), vref_psr_db and vref_psr_khz (the largest from 1 kHz to 2 MHz and
* where it lies).
* From the transient: idd_off_na (0.2-0.9 us, EN = 0), bias_settle_us (last time any output is
* outside +-1 % of its operating-point value, from EN's edge), vref_settle_us (the same for VREF).
* From operating points at other codes: trim_011_rel and trim_101_rel (IB_SPLIT over code 100's),
* vref_000_v and vref_111_v. sim_ok is 1 when every run gave its figures.
.include ../loads.spice
xbias VDD 0 EN TRIM2 TRIM1 TRIM0 VREF IBS IB5 IB3 IBH PD PDB khn_bias
vdd VDD 0 dc {vdd} ac 1
* EN: 0/VDD logic from a source through 1 kohm, 10 ns edges; en0 = 1 holds it high from the start.
.param en0=0
ven en_drv 0 pulse({en0*vdd} {vdd} 1u 10n 10n 1 2)
ren en_drv EN 1k
* TRIM pins through 1 kohm; code bits c2 c1 c0 (code 100 = untrimmed design).
.param c2=1 c1=0 c0=0
vtrim2 trim2_drv 0 {c2*vdd}
rtrim2 trim2_drv TRIM2 1k
vtrim1 trim1_drv 0 {c1*vdd}
rtrim1 trim1_drv TRIM1 1k
vtrim0 trim0_drv 0 {c0*vdd}
rtrim0 trim0_drv TRIM0 1k
* Loads: the blocks that khn_bias feeds (benches/loads.spice) on their own supply VDDL, so that
* VDD carries the bias cell alone (VDDL takes the same ripple); each IB line read by a 0 V source;
* Isig = 0.
vddl VDDL 0 dc {vdd} ac 1
vis IBS nis 0
vi5 IB5 ni5 0
vi3 IB3 ni3 0
vih IBH nih 0
xloads VDDL 0 VREF nis ni5 ni3 nih PD PDB IN LB LB SLB SLB khn_loads
.option method=gear reltol=1e-4
.control
set ok = 1
set op_ok = 0

* ---- run 1: enabled operating point, code 100 ----
alterparam en0=1
reset
destroy all
op
let ibs = vector(2)
let ibs = i(vis)
if length(ibs) ne 1
  echo "error: bias_dc: no enabled operating point"
  set ok = 0
else
  let ib5 = i(vi5)
  let ib3 = i(vi3)
  let ibh = i(vih)
  let vr = v(VREF)
  let iddon = -i(vdd)
  set f_ibs = $&ibs
  set f_vr = $&vr
  let ib_split_ua = ibs*1e6
  let ib5_ua = ib5*1e6
  let ib3_ua = ib3*1e6
  let ib_hpsum_ua = ibh*1e6
  let vref_v = vr
  let idd_on_ua = iddon*1e6
  let idd_cell_ua = (iddon - ibs - ib5 - ib3 - ibh)*1e6
  echo "ib_split_ua = $&ib_split_ua"
  echo "ib5_ua = $&ib5_ua"
  echo "ib3_ua = $&ib3_ua"
  echo "ib_hpsum_ua = $&ib_hpsum_ua"
  echo "vref_v = $&vref_v"
  echo "idd_on_ua = $&idd_on_ua"
  echo "idd_cell_ua = $&idd_cell_ua"
  set f_ib5 = $&ib5
  set f_ib3 = $&ib3
  set f_ibh = $&ibh
  * least saturation margin of the devices in signal and bias paths
  let smin = 10
  set sdev = none
  set mok = 1
  foreach dev xmn1.nsg13_hv_nmos xmn3.nsg13_hv_nmos xmn2a.nsg13_hv_nmos xmn2b.nsg13_hv_nmos xmn2c.nsg13_hv_nmos xmn2d.nsg13_hv_nmos xmn4.nsg13_hv_nmos xmp1.nsg13_hv_pmos xmp3.nsg13_hv_pmos xmp2.nsg13_hv_pmos xmp4.nsg13_hv_pmos xmp5.nsg13_hv_pmos xmn6.nsg13_hv_nmos xmo1.nsg13_hv_pmos xmoc1.nsg13_hv_pmos xmo2.nsg13_hv_pmos xmoc2.nsg13_hv_pmos xmo3.nsg13_hv_pmos xmoc3.nsg13_hv_pmos xmo4.nsg13_hv_pmos xmoc4.nsg13_hv_pmos xmpv.nsg13_hv_pmos xmpvc.nsg13_hv_pmos xmnv.nsg13_hv_nmos
    * a device that cannot be read leaves the two-point placeholder
    let m = vector(2)
    let m = @n.xbias.{$dev}[vds] - @n.xbias.{$dev}[vdss]
    if length(m) ne 1
      echo "error: bias_dc: no margin for $dev"
      set ok = 0
      set mok = 0
      break
    end
    if m < smin
      let smin = m
      set sdev = $dev
    end
  end
  if $mok eq 1
    let sat_margin_mv = smin * 1000
    echo "sat_margin_mv = $&sat_margin_mv"
    echo "least margin: $sdev"
  end
  set op_ok = 1
end

* ---- run 2: VREF's supply rejection, enabled, code 100 ----
destroy all
ac dec 100 1k 2meg
let fr = real(frequency)
let yv = vector(2)
let yv = db(v(VREF))
if length(yv) < 3
  echo "error: bias_dc: no VREF ripple"
  set ok = 0
else
  * the sweep's points lie evenly on log f, both ends included
  let last = length(fr) - 1
  let ratio = log10(fr[last]/fr[0])
  let vref_psr_db = vecmax(yv)
  let vref_psr_khz = vecmax(fr * (yv ge vecmax(yv))) / 1e3
  let vref_psr_1k_db = yv[0]
  let k = floor(last * log10(10e3/fr[0]) / ratio + 0.5)
  let vref_psr_10k_db = yv[k]
  let k = floor(last * log10(100e3/fr[0]) / ratio + 0.5)
  let vref_psr_100k_db = yv[k]
  let k = floor(last * log10(1e6/fr[0]) / ratio + 0.5)
  let vref_psr_1m_db = yv[k]
  let vref_psr_2m_db = yv[last]
  echo "vref_psr_1k_db = $&vref_psr_1k_db"
  echo "vref_psr_10k_db = $&vref_psr_10k_db"
  echo "vref_psr_100k_db = $&vref_psr_100k_db"
  echo "vref_psr_1m_db = $&vref_psr_1m_db"
  echo "vref_psr_2m_db = $&vref_psr_2m_db"
  echo "vref_psr_db = $&vref_psr_db"
  echo "vref_psr_khz = $&vref_psr_khz"
end

* ---- run 3: EN rises at 1 us, 0-30 us, step at most 5 ns ----
alterparam en0=0
reset
destroy all
tran 5n 30u 0 5n
let tt = vector(2) * 0
let tt = time
if vecmax(tt) < 29.99u
  echo "error: bias_dc: the transient stopped early"
  set ok = 0
else
  let moff = (time ge 0.2u) and (time le 0.9u)
  let idd_off_na = mean(-i(vdd)*moff)/mean(moff)*1e9
  echo "idd_off_na = $&idd_off_na"
  if $op_ok eq 1
    * last time any output, or VREF, is outside +-1 % of its operating-point value (EN edge at 1 us)
    let bs = abs(i(vis) - $f_ibs) gt 0.01*abs($f_ibs)
    let b5 = abs(i(vi5) - $f_ib5) gt 0.01*abs($f_ib5)
    let b3 = abs(i(vi3) - $f_ib3) gt 0.01*abs($f_ib3)
    let bh = abs(i(vih) - $f_ibh) gt 0.01*abs($f_ibh)
    let bad = bs or b5 or b3 or bh
    let bias_settle_us = (vecmax(time*bad) - 1u)*1e6
    let bv = abs(v(VREF) - $f_vr) gt 0.01*abs($f_vr)
    let vref_settle_us = (vecmax(time*bv) - 1u)*1e6
    echo "bias_settle_us = $&bias_settle_us"
    echo "vref_settle_us = $&vref_settle_us"
  end
end

* ---- runs 4 to 7: enabled operating points at codes 011, 101, 000 and 111 ----
alterparam en0=1
foreach code 011 101 000 111
  if $code eq 011
    alterparam c2=0
    alterparam c1=1
    alterparam c0=1
  end
  if $code eq 101
    alterparam c2=1
    alterparam c1=0
    alterparam c0=1
  end
  if $code eq 000
    alterparam c2=0
    alterparam c1=0
    alterparam c0=0
  end
  if $code eq 111
    alterparam c2=1
    alterparam c1=1
    alterparam c0=1
  end
  reset
  destroy all
  op
  let ic = vector(2)
  let ic = i(vis)
  if length(ic) ne 1
    echo "error: bias_dc: no operating point at code $code"
    set ok = 0
  else
    let vc = v(VREF)
    if $op_ok eq 1 and $code eq 011
      let trim_011_rel = ic/$f_ibs
      echo "trim_011_rel = $&trim_011_rel"
    end
    if $op_ok eq 1 and $code eq 101
      let trim_101_rel = ic/$f_ibs
      echo "trim_101_rel = $&trim_101_rel"
    end
    if $code eq 000
      echo "vref_000_v = $&vc"
    end
    if $code eq 111
      echo "vref_111_v = $&vc"
    end
  end
end
echo "sim_ok = $ok"
.endc
.end
