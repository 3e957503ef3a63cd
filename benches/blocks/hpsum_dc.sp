khn_hpsum block bench: C1B level, input impedance, current gain, regulation loop, C1B at 2f0, burst, supply rejection, noise, headroom, supply, power-down and release
* Bias: khn_bias on its own supply VDDB (EN through 1 kohm, trim code 100 through 1 kohm), so
* that each corner's own IB and VREF reach the cell and idd_ua is the cell's own VDD current plus
* the IB that it takes (VIBM). PDB follows the cell's VDD (EPDB) as khn_bias's inverter output
* would on a common supply; PD sits at VSS while enabled.
* Sense input as in the whole circuit: C1 (cap_cmim, 6.6 pF) from X1 to C1B, X1 with 0.1 pF to VSS
* and 100 Mohm to VREF for its DC, the signal a current into X1; VC1M reads i(C1) into C1B, and
* CC1B (0.3 pF) stands for C1's bottom plate and wiring. HP drives the next stage: a
* diode-connected sg13_hv_nmos (W 4 um, L 2 um) with its twin into 1.65 V; VHPM reads it.
* The regulation loop is closed by VINJ (0 V) from LBA to LBB; IINJ injects for Tian's method.
* XW: the same cell with IB and VREF from ideal sources, swept over IB 1.4 to 2.9 uA and VREF 1.4
* to 1.7 V for the headroom figure. XP: the cell held in power-down on its own supply VDDP.
* Time plan of the transient: EN rises at 1 us; 2.2 uA peak of C1 current at 500 kHz from 20 us
* (window 26 to 36 us, five periods); 5 uA peak from 40 to 50 us.
.param ibw=2u vrefw=1.55 cfilter=1e-18

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VEN en0 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
REN en0 en 1k
VT2 t20 0 {vdd}
RT2 t20 t2 1k
VT1 t10 0 0
RT1 t10 t1 1k
VT0 t00 0 0
RT0 t00 t0 1k
XB vddb 0 en t2 t1 t0 vref ibs ib5 ib3 ibh pd pdbb khn_bias
XLS ibs ibs 0 0 sg13_hv_nmos w=2u l=5u ng=1 m=1
XL5 ib5 ib5 0 0 sg13_hv_nmos w=2u l=5u ng=1 m=1
XL3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=5u ng=1 m=1
VIBM ibh ib 0
EPDB pdb 0 vol='v(pdbb) + v(vdd) - v(vddb)'
* VREF filter for the noise run only (altered to 1 uF there): the cell's own noise, not khn_bias's
CVN vref 0 {cfilter}

* Sense input and the cell
ISIG 0 x1 dc 0 ac 1
BSIG 0 x1 i = time < 20u ? 0 : time < 36u ? 2.233u*sin(2*pi*500k*(time-20u)) : time < 40u ? 0 : time < 50u ? 5.075u*sin(2*pi*500k*(time-40u)) : 0
CX1 x1 0 0.1p
RX1 x1 vref 100meg
XC1 x1 c1p cap_cmim w=66.2u l=66.2u m=1
VC1M c1p c1b 0
CC1B c1b 0 0.3p
XS vdd 0 c1b x1 hp vref ib pd pdb lba lbb khn_hpsum
VINJ lbb lba dc 0 ac 0
IINJ 0 lbb dc 0 ac 0
VHPM hp hpd 0
XMHP hpd hpd 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
XMHT twin hpd 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
VTW twin 0 1.65

* Headroom sweep: ideal IB and VREF, own supply VDDW
VDDW vddw 0 {vdd}
IIBW vddb ibw {ibw}
VREFW vrefw 0 {vrefw}
CX1W x1w 0 0.1p
RX1W x1w vrefw 100meg
XC1W x1w c1bw cap_cmim w=66.2u l=66.2u m=1
CC1BW c1bw 0 0.3p
XW vddw 0 c1bw x1w hpw vrefw ibw 0 pdb lbw lbw khn_hpsum
XMHPW hpw hpw 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

* Power-down: PD high, PDB low through 1 kohm, IB left to the cell (khn_bias sources nothing
* while disabled), VREF at VSS as khn_bias holds it
VDDP vddp 0 {vdd}
RPDP vddp pdp 1k
RPDBP pdbp 0 1k
CX1P x1p 0 0.1p
XC1P x1p c1bp cap_cmim w=66.2u l=66.2u m=1
CC1BP c1bp 0 0.3p
XP vddp 0 c1bp x1p hpp 0 ibp pdp pdbp lbp lbp khn_hpsum
XMHPP hpp hpp 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

.option method=gear reltol=1e-4
.control
* ---- Operating point, enabled ----
op
let c1b_vref_mv = (v(c1b) - v(vref)) * 1000
let hp_dc_ua = i(vhpm) * 1e6
let ib_ua = i(vibm) * 1e6
let vref_v = v(vref)
echo "c1b_vref_mv = $&c1b_vref_mv"
echo "hp_dc_ua = $&hp_dc_ua"
echo "ib_ua = $&ib_ua"
echo "vref_v = $&vref_v"
* the enabled levels that the wake is judged against
let c1b_op = v(c1b)
let hp_op = i(vhpm)
set c1b_final = $&c1b_op
set hp_final = $&hp_op

* least Vds - Vdsat over the devices in signal and bias paths, at the corner's own bias
set nmos_list = ( xmnb xmnp xmnpc xmnt xmn1 xmn2 )
set pmos_list = ( xmpb xmptd xmpcs xmps xmpsc xmpt xmp1 xmp2 xmcg )
let lo = 10
set least = none
foreach dev $nmos_list
  let m = @n.xs.{$dev}.nsg13_hv_nmos[vds] - @n.xs.{$dev}.nsg13_hv_nmos[vdss]
  if m < lo
    let lo = m
    set least = "$dev at the corner's bias"
  end
end
foreach dev $pmos_list
  let m = abs(@n.xs.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xs.{$dev}.nsg13_hv_pmos[vdss])
  if m < lo
    let lo = m
    set least = "$dev at the corner's bias"
  end
end
set satm = $&lo

* ---- Regulation loop: Tian's double injection at LBA/LBB ----
* Tv = -V(LBA)/V(LBB) with the voltage injected, Ti = i(VINJ)/(1 - i(VINJ)) with 1 A injected,
* T = (Tv*Ti - 1)/(Tv + Ti + 2). loop_pm_deg = 180 + phase(T) at the first |T| = 1 crossing,
* wrapped into (-180, 180]; -999 if there is none or T is not positive at 1 kHz.
alter ISIG ac = 0
alter VINJ ac = 1
ac dec 50 1k 1g
set tvplot = $curplot
alter VINJ ac = 0
alter IINJ ac = 1
ac dec 50 1k 1g
let tv = -{$tvplot}.v(lba)/{$tvplot}.v(lbb)
let iv = i(vinj)
let ti = iv/(1-iv)
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let f = real(frequency)
let n = length(tm)
let k = 1
let pm = -999
let ugf = -999
let found = 0
while k < n
  if found = 0
    if tm[k-1] >= 1
      if tm[k] < 1
        let x = log(tm[k-1])/(log(tm[k-1])-log(tm[k]))
        let ugf = f[k-1]*exp(x*log(f[k]/f[k-1]))/1e6
        let pm = 180 + tp[k-1] + x*(tp[k]-tp[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if real(t[0]) <= 0
  let pm = -999
  let ugf = -999
end
if pm > -999
  let pm = pm - 360 * ceil((pm - 180) / 360)
end
echo "loop_pm_deg = $&pm"
echo "loop_ugf_mhz = $&ugf"
alter IINJ ac = 0

* ---- Input impedance at C1B and the current gain C1B -> HP ----
alter ISIG ac = 1
ac dec 50 1k 1g
let zin = v(c1b)/i(vc1m)
let zm = mag(zin)
let zp = 180/pi*cph(zin)
let g = mag(i(vhpm)/i(vc1m))
let f = real(frequency)
let n = length(f)
let z5 = -1
let p5 = -999
let g5 = -1
let k = 1
while k < n
  if f[k-1] <= 5e3
    if f[k] > 5e3
      let x = (5e3-f[k-1])/(f[k]-f[k-1])
      let g5 = g[k-1] + x*(g[k]-g[k-1])
    end
  end
  if f[k-1] <= 500e3
    if f[k] > 500e3
      let x = (500e3-f[k-1])/(f[k]-f[k-1])
      let z5 = zm[k-1] + x*(zm[k]-zm[k-1])
      let p5 = zp[k-1] + x*(zp[k]-zp[k-1])
    end
  end
  let k = k + 1
end
if p5 > -999
  let p5 = p5 - 360 * ceil((p5 - 180) / 360)
end
echo "zin_500k_ohm = $&z5"
echo "zin_500k_deg = $&p5"
echo "gain_5k = $&g5"
* pole_mhz: the first frequency above 5 kHz where the gain falls 3 dB below its 5 kHz value
* (-1 if it does not within the sweep)
let g3 = g5/sqrt(2)
let pole = -1
let found = 0
let k = 1
while k < n
  if found = 0
    if f[k-1] > 5e3
      if g[k-1] >= g3
        if g[k] < g3
          let x = (g[k-1]-g3)/(g[k-1]-g[k])
          let pole = (f[k-1] + x*(f[k]-f[k-1]))/1e6
          let found = 1
        end
      end
    end
  end
  let k = k + 1
end
echo "pole_mhz = $&pole"

* ---- Supply rejection: HP current per volt of ripple on the cell's VDD ----
alter ISIG ac = 0
alter VDD ac = 1
ac dec 20 1k 2meg
let p = mag(i(vhpm))*1e6
let f = real(frequency)
let n = length(f)
let worst = 0
let k = 0
while k < n
  if p[k] > worst
    let worst = p[k]
  end
  let k = k + 1
end
let p500 = -1
let k = 1
while k < n
  if f[k-1] <= 500e3
    if f[k] > 500e3
      let x = (500e3-f[k-1])/(f[k]-f[k-1])
      let p500 = p[k-1] + x*(p[k]-p[k-1])
    end
  end
  let k = k + 1
end
let p1k = p[0]
let p2m = p[n-1]
echo "psr_hp_ua_v = $&worst"
echo "psr_1k_ua_v = $&p1k"
echo "psr_500k_ua_v = $&p500"
echo "psr_2m_ua_v = $&p2m"
alter VDD ac = 0

* ---- Noise at C1B, with VREF held quiet by CVN ----
alter CVN 1u
noise v(c1b) ISIG dec 20 100k 2meg
* the spectra are in the plot before the integrated noise
setplot previous
let vn = onoise_spectrum*1e9
let f = real(frequency)
let n = length(f)
let vn1m = -1
let k = 1
while k < n
  if f[k-1] <= 1e6
    if f[k] > 1e6
      let x = (1e6-f[k-1])/(f[k]-f[k-1])
      let vn1m = vn[k-1] + x*(vn[k]-vn[k-1])
    end
  end
  let k = k + 1
end
echo "vn_nv = $&vn1m"
alter CVN 1e-18

* ---- Headroom over IB and VREF (XW) ----
foreach ibv 1.4u 2.0u 2.5u 2.9u
  foreach vrv 1.4 1.55 1.7
    alterparam ibw = $ibv
    alterparam vrefw = $vrv
    reset
    op
    let lo = $satm
    foreach dev $nmos_list
      let m = @n.xw.{$dev}.nsg13_hv_nmos[vds] - @n.xw.{$dev}.nsg13_hv_nmos[vdss]
      if m < lo
        let lo = m
        set least = "$dev at ib $ibv vref $vrv"
      end
    end
    foreach dev $pmos_list
      let m = abs(@n.xw.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xw.{$dev}.nsg13_hv_pmos[vdss])
      if m < lo
        let lo = m
        set least = "$dev at ib $ibv vref $vrv"
      end
    end
    set satm = $&lo
  end
end
let satm_mv = $satm*1000
echo "sat_margin_mv = $&satm_mv"
echo "least margin: $least"
alterparam ibw = 2u
alterparam vrefw = 1.55
reset

* ---- Transient: wake, supply, C1B at 2f0, burst, power-down ----
let ts = 1/(500e3*400)
set tstep = $&ts
tran $tstep 52u 0 $tstep
linearize v(vdd) v(pd) v(xs.hold) i(vibm) v(c1b) i(vhpm) i(vdd) i(vddp) v(c1bp) v(x1p) i(vc1m)
let t = time
let n = length(t)
let half = v(vdd)[0]/2
* release: PD falls through VDD/2, then HOLD falls through VDD/2
let tpd = -1
let trel = -1
let k = 1
while k < n
  if tpd < 0
    if v(pd)[k-1] >= half
      if v(pd)[k] < half
        let tpd = t[k]
      end
    end
  end
  if trel < 0
    if v(xs.hold)[k-1] >= half
      if v(xs.hold)[k] < half
        let trel = t[k]
      end
    end
  end
  let k = k + 1
end
let release_us = (trel - tpd)*1e6
if tpd < 0
  let release_us = 999
end
if trel < 0
  let release_us = 999
end
echo "release_us = $&release_us"
* IB at the release against its value at 19.9 us
let kr = floor(trel/$tstep + 0.5)
let kf = floor(19.9u/$tstep + 0.5)
let ib_release_pct = i(vibm)[kr]/i(vibm)[kf]*100
echo "ib_release_pct = $&ib_release_pct"
* wake: the last time before 20 us that C1B is outside +-1 % of its enabled operating level,
* from PD's fall (999 if C1B is not there at 19.9 us); the least HP current from the time HP
* first reaches 90 % of its enabled level until 20 us (a cut-off of the common gate reads near 0)
let cf = $c1b_final
let hf = $hp_final
let kend = floor(20u/$tstep + 0.5)
let tlast = 0
let kup = -1
let hmin = 1
let k = 0
while k < kend
  if abs(v(c1b)[k] - cf) > 0.01*abs(cf)
    let tlast = t[k]
  end
  if kup < 0
    if i(vhpm)[k] >= 0.9*hf
      let kup = k
    end
  end
  if kup >= 0
    if i(vhpm)[k] < hmin
      let hmin = i(vhpm)[k]
    end
  end
  let k = k + 1
end
let c1b_wake_us = (tlast - tpd)*1e6
if abs(v(c1b)[kf] - cf) > 0.01*abs(cf)
  let c1b_wake_us = 999
end
let wake_hp_min_ua = hmin*1e6
if kup < 0
  let wake_hp_min_ua = -999
end
echo "c1b_wake_us = $&c1b_wake_us"
echo "wake_hp_min_ua = $&wake_hp_min_ua"
* supply: VDD plus IB, mean over 15 to 19.9 us; power-down supply over the same window
let w = (t ge 15u) and (t lt 19.9u)
let nw = mean(w)
let idd_ua = mean((-i(vdd) + i(vibm))*w)/nw*1e6
let idd_pd_na = mean(-i(vddp)*w)/nw*1e9
let c1b_pd_mv = v(c1bp)[kf]*1000
let x1_pd_mv = v(x1p)[kf]*1000
echo "idd_ua = $&idd_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "c1b_pd_mv = $&c1b_pd_mv"
echo "x1_pd_mv = $&x1_pd_mv"
* C1B at 2f0: 1 MHz component of V(C1B) over 26 to 36 us (five periods of 500 kHz), and the
* 500 kHz component of i(C1) that drives it
let fs = 500e3
let w = (t ge 26u - $tstep/2) and (t lt 36u - $tstep/2)
let nw = mean(w)
let y = v(c1b)*w
let c = mean(y*cos(2*pi*2*fs*t))/nw
let s = mean(y*sin(2*pi*2*fs*t))/nw
let err_2f0_mv = 2*sqrt(c*c + s*s)*1000
let y = i(vc1m)*w
let c = mean(y*cos(2*pi*fs*t))/nw
let s = mean(y*sin(2*pi*fs*t))/nw
let c1_h1_ua = 2*sqrt(c*c + s*s)*1e6
echo "err_2f0_mv = $&err_2f0_mv"
echo "c1_h1_ua = $&c1_h1_ua"
* burst: the least HP current (the common gate's current) from 40 to 52 us
let w = (t ge 40u) and (t lt 52u)
let sense_min_ua = 1e6
let k = 0
while k < n
  if w[k] > 0
    if i(vhpm)[k]*1e6 < sense_min_ua
      let sense_min_ua = i(vhpm)[k]*1e6
    end
  end
  let k = k + 1
end
echo "sense_min_ua = $&sense_min_ua"
.endc
.end
