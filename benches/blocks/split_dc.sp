khn_split block bench: IN level, output DC, copy gains and match, input resistance, supply, headroom
* Sensor (architecture, section 5): Isig from VSS into SEN, 1 Mohm and 2 pF from SEN to VSS;
* VINM (0 V) carries the current from SEN into IN, so rin_kohm is the splitter's own input.
* IB: a current source from a second supply VDDB (so that idd_ua is the block's own VDD current).
* OUT1 and OUT2 deliver into the output level VO through 0 V sources that read the current.
* The regulation loop is closed by a 0 V source from LBA to LBB (the parent's wire).
* PD/PDB through 1 kohm, held enabled.
* Nominal point: IB 2.0 uA, VO 1.5 V. Then a sweep over the ranges that the corners give:
* IB 1.4, 2.0 and 2.5 uA by the output levels 1.3, 1.5, 1.7 and 1.85 V (VREF 1.4 to 1.7 V,
* X1 +-80 mV, XHP +-100 mV), and the top bias of the crossings (2.84 uA at ss, bcs, 85 C, 3.0 V,
* where VREF is 1.41 V) as IB 2.9 uA at 1.3 and 1.5 V.
* Sweep figures, the worst over the grid: a_5k_min/max and a_500k_min/max (either copy),
* mismatch_worst_pct (a2 - a1 at 5 kHz of the largest magnitude), sat_margin_mv (least Vds - Vdsat
* of the copy stacks: mirror units, their cascodes, the sink cascodes) and sink_margin_mv (least of
* the input and output sinks, which sit at V(IN) by design), in_max_mv (highest V(IN)).
.param ib=2u vo=1.5

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IIB vddb ib {ib}
VPD pd0 0 0
RPD pd0 pd 1k
VPDB pdb0 0 {vdd}
RPDB pdb0 pdb 1k
ISIG 0 sen dc 0 ac 1
RSEN sen 0 1meg
CSEN sen 0 2p
VINM sen in 0
VOUT vo 0 {vo}
VO1M vo out1 0
VO2M vo out2 0
VLB lba lbb 0
X1 vdd 0 in out1 out2 ib pd pdb lba lbb khn_split
* Power-down check: a second splitter X2 on its own supply VDD2, held in power-down (PD high,
* PDB low through 1 kohm), with the sensor on IN, IB left to the cell (khn_bias sources nothing
* while disabled) and OUT1/OUT2 open: the cell alone must define them (idd_pd_na, *_pd_mv).
VDD2 vdd2 0 {vdd}
RPD2 vdd2 pd2 1k
RPDB2 pdb2 0 1k
RSEN2 in2 0 1meg
CSEN2 in2 0 2p
X2 vdd2 0 in2 o21 o22 ib2 pd2 pdb2 lb2 lb2 khn_split

.option method=gear reltol=1e-4
.control
* Nominal point
op
let in_mv = v(in)*1000
* DC into the output nodes (a positive value is current the splitter sources into the node);
* the sensor's 1 Mohm leaks V(IN)/1 Mohm, which the common gate carries and the copies pass on
let o1 = -i(vo1m)*1e9
let o2 = -i(vo2m)*1e9
let leak = v(in)/1e6*1e9
let r1 = o1 - leak
let r2 = o2 - leak
echo "in_mv = $&in_mv"
echo "out1_dc_na = $&o1"
echo "out2_dc_na = $&o2"
echo "out1_res_na = $&r1"
echo "out2_res_na = $&r2"
ac dec 40 1k 10meg
let a1 = mag(i(vo1m))
let a2 = mag(i(vo2m))
let rin = mag(v(in)/i(vinm))
let f = real(frequency)
let n = length(f)
* values at 5 kHz, 500 kHz and 2 MHz by interpolation on the swept vectors (no meas)
let a15 = -1
let a25 = -1
let a1h = -1
let a2h = -1
let rh = -1
let a12 = -1
let a22 = -1
let k = 1
while k < n
  if f[k-1] <= 5e3
    if f[k] > 5e3
      let x = (5e3-f[k-1])/(f[k]-f[k-1])
      let a15 = a1[k-1] + x*(a1[k]-a1[k-1])
      let a25 = a2[k-1] + x*(a2[k]-a2[k-1])
    end
  end
  if f[k-1] <= 500e3
    if f[k] > 500e3
      let x = (500e3-f[k-1])/(f[k]-f[k-1])
      let a1h = a1[k-1] + x*(a1[k]-a1[k-1])
      let a2h = a2[k-1] + x*(a2[k]-a2[k-1])
      let rh = rin[k-1] + x*(rin[k]-rin[k-1])
    end
  end
  if f[k-1] <= 2e6
    if f[k] > 2e6
      let x = (2e6-f[k-1])/(f[k]-f[k-1])
      let a12 = a1[k-1] + x*(a1[k]-a1[k-1])
      let a22 = a2[k-1] + x*(a2[k]-a2[k-1])
    end
  end
  let k = k + 1
end
let mm = (a25-a15)*100
let rk = rh/1000
let g2m = 20*log10(a12/a15)
echo "a1_5k = $&a15"
echo "a2_5k = $&a25"
echo "a1_500k = $&a1h"
echo "a2_500k = $&a2h"
echo "a1_2m = $&a12"
echo "a2_2m = $&a22"
echo "a1_2m_vs_5k_db = $&g2m"
echo "split_mismatch_pct = $&mm"
echo "rin_kohm = $&rk"

* Sweep of bias current and output level; the worst figures so far are kept in shell variables,
* because each analysis makes a new plot
set g5min = 10
set g5max = -10
set ghmin = 10
set ghmax = -10
set mmw = 0
set satm = 10
set sinkm = 10
set inmax = -10
foreach ibv 1.4u 2.0u 2.5u 2.9u
  foreach vov 1.3 1.5 1.7 1.85
    let ibn = $ibv
    let von = $vov
    if ibn > 2.7e-6 and von > 1.6
      continue
    end
    alterparam ib=$ibv
    alterparam vo=$vov
    reset
    op
    let lo = $satm
    foreach dev xma1 xma2 xmb1 xmb2 xmac xmbc xmp1a xmp1b xmp1c
      let m = abs(@n.x1.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.x1.{$dev}.nsg13_hv_pmos[vdss])
      let lo = (lo + m - abs(lo - m)) / 2
    end
    foreach dev xmo1c xmo2c
      let m = @n.x1.{$dev}.nsg13_hv_nmos[vds] - @n.x1.{$dev}.nsg13_hv_nmos[vdss]
      let lo = (lo + m - abs(lo - m)) / 2
    end
    set satm = $&lo
    let lo = $sinkm
    foreach dev xmns xmo1 xmo2
      let m = @n.x1.{$dev}.nsg13_hv_nmos[vds] - @n.x1.{$dev}.nsg13_hv_nmos[vdss]
      let lo = (lo + m - abs(lo - m)) / 2
    end
    set sinkm = $&lo
    let hi = $inmax
    let vin = v(in)
    let hi = (hi + vin + abs(hi - vin)) / 2
    set inmax = $&hi
    ac lin 1 5k 5k
    let a1 = mag(i(vo1m))
    let a2 = mag(i(vo2m))
    let lo = $g5min
    let lo = (lo + a1 - abs(lo - a1)) / 2
    let lo = (lo + a2 - abs(lo - a2)) / 2
    set g5min = $&lo
    let hi = $g5max
    let hi = (hi + a1 + abs(hi - a1)) / 2
    let hi = (hi + a2 + abs(hi - a2)) / 2
    set g5max = $&hi
    let d = a2 - a1
    let w = $mmw
    if abs(d) > abs(w)
      set mmw = $&d
    end
    ac lin 1 500k 500k
    let a1 = mag(i(vo1m))
    let a2 = mag(i(vo2m))
    let lo = $ghmin
    let lo = (lo + a1 - abs(lo - a1)) / 2
    let lo = (lo + a2 - abs(lo - a2)) / 2
    set ghmin = $&lo
    let hi = $ghmax
    let hi = (hi + a1 + abs(hi - a1)) / 2
    let hi = (hi + a2 + abs(hi - a2)) / 2
    set ghmax = $&hi
  end
end
let mmw_pct = $mmw*100
let satm_mv = $satm*1000
let sinkm_mv = $sinkm*1000
let inmax_mv = $inmax*1000
echo "a_5k_min = $g5min"
echo "a_5k_max = $g5max"
echo "a_500k_min = $ghmin"
echo "a_500k_max = $ghmax"
echo "mismatch_worst_pct = $&mmw_pct"
echo "sat_margin_mv = $&satm_mv"
echo "sink_margin_mv = $&sinkm_mv"
echo "in_max_mv = $&inmax_mv"

* Supply current from a transient at the nominal point, window average 20 to 30 us
alterparam ib=2u
alterparam vo=1.5
reset
tran 20n 30u
let ivdd = -i(vdd)
let t = time
let n = length(t)
let k = 1
let s = 0
let w = 0
while k < n
  if t[k] > 20u
    let dt = t[k]-t[k-1]
    let s = s + dt*(ivdd[k]+ivdd[k-1])/2
    let w = w + dt
  end
  let k = k + 1
end
let idd = s/w*1e6
echo "idd_ua = $&idd"
* Power-down: VDD2 current averaged over the same window, and the node levels at the end
let ivdd2 = -i(vdd2)
let k = 1
let s = 0
while k < n
  if t[k] > 20u
    let dt = t[k]-t[k-1]
    let s = s + dt*(ivdd2[k]+ivdd2[k-1])/2
  end
  let k = k + 1
end
let ipd = s/w*1e9
let vinpd = v(in2)[n-1]*1000
let vo1pd = v(o21)[n-1]*1000
let vo2pd = v(o22)[n-1]*1000
echo "idd_pd_na = $&ipd"
echo "in_pd_mv = $&vinpd"
echo "out1_pd_mv = $&vo1pd"
echo "out2_pd_mv = $&vo2pd"
.endc
.end
