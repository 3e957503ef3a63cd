khn_hpsum block bench: XHP level, input resistance, current gain XHP -> HP, HP DC, supply
* IB: a current source from a second supply VDDB (so that idd_ua is the block's own VDD current);
* VREF at 31/66 of VDD (khn_bias's divider) through 10 kohm (a gate-only net). Nominal IB 2.0 uA.
* HP drives the next stage as in the architecture, section 5: a diode-connected sg13_hv_nmos
* (W 4 um, L 2 um) with its mirror twin into 1.65 V; VHPM reads the diode current.
* XHP also carries about 0.3 pF of estimated wire and output load.
* PD/PDB through 1 kohm, held enabled. Signal: an AC current source from VSS into XHP.

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
.param ib=2u
IIB vddb ib {ib}
VVR vref0 0 {vdd*31/66}
RVR vref0 vref 10k
VPD pd0 0 0
RPD pd0 pd 1k
VPDB pdb0 0 {vdd}
RPDB pdb0 pdb 1k
IX 0 xhp dc 0 ac 1
CXHP xhp 0 0.3p
ICL xhp 0 dc 0 pulse(0 8u 30u 100n 100n 10u 100u)
X1 vdd 0 xhp hp vref ib pd pdb khn_hpsum
VHPM hp hpd 0
XMHP hpd hpd 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
XMHT twin hpd 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
VTW tw0 0 1.65
VTWM tw0 twin 0

.option method=gear reltol=1e-4
.control
op
let xhp_mv = (v(xhp)-v(vref))*1000
let ihp_ua = i(vhpm)*1e6
echo "xhp_vref_mv = $&xhp_mv"
echo "hp_dc_ua = $&ihp_ua"
ac dec 20 1k 10meg
let rin = mag(v(xhp))
let gain = mag(i(vhpm))
let f = real(frequency)
* the values at 5 kHz and 2 MHz, by interpolation on the swept vectors (no meas)
let n = length(f)
let k = 1
let r5 = -1
let r2m = -1
let g5 = -1
let g2m = -1
while k < n
  if f[k-1] <= 5e3
    if f[k] > 5e3
      let x = (5e3-f[k-1])/(f[k]-f[k-1])
      let r5 = rin[k-1] + x*(rin[k]-rin[k-1])
      let g5 = gain[k-1] + x*(gain[k]-gain[k-1])
    end
  end
  if f[k-1] <= 2e6
    if f[k] > 2e6
      let x = (2e6-f[k-1])/(f[k]-f[k-1])
      let r2m = rin[k-1] + x*(rin[k]-rin[k-1])
      let g2m = gain[k-1] + x*(gain[k]-gain[k-1])
    end
  end
  let k = k + 1
end
let r5k = r5/1000
let r2k = r2m/1000
echo "rin_5k_kohm = $&r5k"
echo "rin_2m_kohm = $&r2k"
echo "gain_5k = $&g5"
echo "gain_2m = $&g2m"
* Sweep over the bias currents that the crossings give, 1.4 to 2.9 uA.
* xhp_vref_worst_mv: XHP - VREF of the largest magnitude; hp_dc_min_ua: the least HP DC;
* replica_margin_mv: the least Vds - Vdsat of the replica sink MNR and the common gate MPCG1.
set xw = 0
set hmin = 100
set rm = 10
foreach ibv 1.4u 2.0u 2.5u 2.9u
  alterparam ib=$ibv
  reset
  op
  let d = (v(xhp)-v(vref))*1000
  let w = $xw
  if abs(d) > abs(w)
    set xw = $&d
  end
  let h = i(vhpm)*1e6
  let lo = $hmin
  let lo = (lo + h - abs(lo - h)) / 2
  set hmin = $&lo
  let lo = $rm
  let m = @n.x1.xmnr.nsg13_hv_nmos[vds] - @n.x1.xmnr.nsg13_hv_nmos[vdss]
  let lo = (lo + m - abs(lo - m)) / 2
  let m = abs(@n.x1.xmpcg1.nsg13_hv_pmos[vds]) - abs(@n.x1.xmpcg1.nsg13_hv_pmos[vdss])
  let lo = (lo + m - abs(lo - m)) / 2
  set rm = $&lo
end
let rm_mv = $rm*1000
echo "xhp_vref_worst_mv = $xw"
echo "hp_dc_min_ua = $hmin"
echo "replica_margin_mv = $&rm_mv"
alterparam ib=2u
reset
* supply current from a transient (window average, 20 to 30 us), then the clamp:
* 8 uA pulled out of XHP (more than its 3.4 uA DC) from 30 to 40 us
alter IX dc = 0
tran 20n 50u
let ivdd = -i(vdd)
let t = time
let n = length(t)
let k = 1
let s = 0
let w = 0
let xmin = 10
while k < n
  if t[k] > 20u
    if t[k] <= 30u
      let dt = t[k]-t[k-1]
      let s = s + dt*(ivdd[k]+ivdd[k-1])/2
      let w = w + dt
    end
  end
  if t[k] > 30u
    if v(xhp)[k] < xmin
      let xmin = v(xhp)[k]
    end
  end
  let k = k + 1
end
let idd = s/w*1e6
echo "idd_ua = $&idd"
let xmin_mv = xmin*1000
echo "xhp_min_clamp_mv = $&xmin_mv"
.endc
.end
