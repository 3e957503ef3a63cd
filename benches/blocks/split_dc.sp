khn_split block bench: IN level, OUT1 DC and copy gain, input resistance, supply rejection, headroom, supply, power-down
* khn_bias (EN high, TRIM at code 100, each through 1 kohm) feeds IB from IB_SPLIT and PD/PDB, so
* each corner's own bias current and VREF are used; its other outputs go into NMOS diodes.
* Sensor: Isig from VSS into SEN, 1 Mohm and 2 pF from SEN to VSS; VINM (0 V) carries the current
* from SEN into IN, so rin_kohm is the splitter's own input.
* OUT1 delivers into VOUT through VO1M (0 V), which reads the current; VOUT is set to the DC level
* of khn_bias's VREF and then swept over VREF - 80 mV, VREF and VREF + 80 mV (the swing of X1).
* The regulation loop is closed by a 0 V source from LBA to LBB (the parent's wire).
* VMS reads the splitter's own supply current, VMB khn_bias's; both hang on VDD, whose AC ripple
* reaches the splitter directly and through IB_SPLIT.
* Figures at OUT1 = VREF: in_mv, ib_ua, vref_v, out1_dc_na, out1_res_na (DC into OUT1 less the
* sensor's leak V(IN)/1 Mohm, which the copy passes on), a1_5k, a1_500k, a1_2m, a1_2m_vs_5k_db,
* rin_kohm (500 kHz); psr_out1_ua_v and psr_out1_khz (largest |I(OUT1)| per volt of VDD ripple,
* 1 kHz to 2 MHz, and where), psr_in_mv_v and psr_in_khz (the same for V(IN)); idd_ua.
* Over the three output levels: a_5k_min/max, a_500k_min/max, in_max_mv, sat_margin_mv (least
* Vds - Vdsat of every device in a signal or bias path) and the device that has it.
* Power-down: idd_pd_na, in_pd_mv, out1_pd_mv of a second splitter held in power-down.

VDD vdd 0 dc {vdd} ac 0
* khn_bias and the loads of its other outputs
VMB vdd vddb 0
VEN en0 0 {vdd}
REN en0 en 1k
VT2 t20 0 {vdd}
RT2 t20 t2 1k
VT1 t10 0 0
RT1 t10 t1 1k
VT0 t00 0 0
RT0 t00 t0 1k
XB vddb 0 en t2 t1 t0 vref ibs ib5 ib3 ibh pd pdb khn_bias
XL5 ib5 ib5 0 0 sg13_hv_nmos w=16u l=8u ng=1 m=4
XL3 ib3 ib3 0 0 sg13_hv_nmos w=16u l=8u ng=1 m=4
XLH ibh ibh 0 0 sg13_hv_nmos w=16u l=8u ng=1 m=4
* the splitter
VMS vdd vdds 0
VIBM ibs ib 0
ISIG 0 sen dc 0 ac 0
RSEN sen 0 1meg
CSEN sen 0 2p
VINM sen in 0
VOUT vo 0 dc 1.5
VO1M vo out1 0
VLB lba lbb 0
X1 vdds 0 in out1 ib pd pdb lba lbb khn_split
* Power-down: a second splitter X2 on its own supply VDD2, held in power-down (PD high, PDB low
* through 1 kohm), with the sensor on IN, IB left to the cell (khn_bias sources nothing while
* disabled) and OUT1 open: the cell alone must define them.
VDD2 vdd2 0 {vdd}
RPD2 vdd2 pd2 1k
RPDB2 pdb2 0 1k
RSEN2 in2 0 1meg
CSEN2 in2 0 2p
X2 vdd2 0 in2 o21 ib2 pd2 pdb2 lb2 lb2 khn_split

.option method=gear reltol=1e-4
.control
* OUT1 at VREF
op
let vr = v(vref)
set vrs = $&vr
alter vout dc = $vrs
op
let in_mv = v(in)*1000
let ib_ua = i(vibm)*1e6
let vref_v = v(vref)
* DC into OUT1 (positive: current that the splitter sources into the node); the sensor's 1 Mohm
* leaks V(IN)/1 Mohm, which the common gate carries and the copy passes on
let o1 = -i(vo1m)*1e9
let leak = v(in)/1e6*1e9
let r1 = o1 - leak
echo "in_mv = $&in_mv"
echo "ib_ua = $&ib_ua"
echo "vref_v = $&vref_v"
echo "out1_dc_na = $&o1"
echo "out1_res_na = $&r1"

* Copy gain and input resistance: 5 kHz steps, so 5 kHz, 500 kHz and 2 MHz are sweep points
alter isig ac = 1
ac lin 400 5k 2meg
let f = real(frequency)
if length(f) ne 400
  echo "error: split_dc: the gain sweep did not run"
  quit 1
end
let a1 = mag(i(vo1m))
let rin = mag(v(in)/i(vinm))
let a15 = a1[0]
let a1h = a1[99]
let a12 = a1[399]
let rk = rin[99]/1000
let g2m = 20*log10(a12/a15)
echo "a1_5k = $&a15"
echo "a1_500k = $&a1h"
echo "a1_2m = $&a12"
echo "a1_2m_vs_5k_db = $&g2m"
echo "rin_kohm = $&rk"

* Supply rejection: 1 V of ripple on VDD, Isig without AC, OUT1 held
alter isig ac = 0
alter vdd ac = 1
ac dec 100 1k 2meg
let fr = real(frequency)
let yo = vector(2)
let yo = mag(i(vo1m))
let yi = vector(2)
let yi = mag(v(in))
if length(yo) ne length(fr) or length(yi) ne length(fr) or length(fr) < 300
  echo "error: split_dc: the supply sweep did not run"
  quit 1
end
let psr_out1_ua_v = vecmax(yo)*1e6
let psr_out1_khz = vecmax(fr*(yo ge vecmax(yo)))/1e3
let psr_in_mv_v = vecmax(yi)*1e3
let psr_in_khz = vecmax(fr*(yi ge vecmax(yi)))/1e3
echo "psr_out1_ua_v = $&psr_out1_ua_v"
echo "psr_out1_khz = $&psr_out1_khz"
echo "psr_in_mv_v = $&psr_in_mv_v"
echo "psr_in_khz = $&psr_in_khz"
alter vdd ac = 0

* Output level sweep: VREF - 80 mV, VREF, VREF + 80 mV. The worst figures so far are kept in
* shell variables, because each analysis makes a new plot.
set g5min = 10
set g5max = -10
set ghmin = 10
set ghmax = -10
set smin = 10
set inmax = -10
set sdev = none
alter isig ac = 1
foreach k 0 1 2
  let vo = $vrs + ($k - 1)*0.08
  alter vout dc = $&vo
  op
  foreach dev xmnb.nsg13_hv_nmos xmnpb.nsg13_hv_nmos xmppb.nsg13_hv_pmos xmns.nsg13_hv_nmos xmncg.nsg13_hv_nmos xmncc.nsg13_hv_nmos xmpcb.nsg13_hv_pmos xmncb1.nsg13_hv_nmos xmncb2.nsg13_hv_nmos xmp1a.nsg13_hv_pmos xmp1b.nsg13_hv_pmos xmp1c.nsg13_hv_pmos xma1.nsg13_hv_pmos xma2.nsg13_hv_pmos xmac.nsg13_hv_pmos xmvc.nsg13_hv_pmos xmnvc.nsg13_hv_nmos xmnvcc.nsg13_hv_nmos xmo1.nsg13_hv_nmos xmo1c.nsg13_hv_nmos xmvn.nsg13_hv_nmos xmpvn.nsg13_hv_pmos xmpvr.nsg13_hv_pmos xmplsb.nsg13_hv_pmos xmpls.nsg13_hv_pmos xmplrb.nsg13_hv_pmos xmplr.nsg13_hv_pmos xmpt.nsg13_hv_pmos xmpr.nsg13_hv_pmos xmpi.nsg13_hv_pmos xmnl1.nsg13_hv_nmos xmnl2.nsg13_hv_nmos
    let m = @n.x1.{$dev}[vds] - @n.x1.{$dev}[vdss]
    if m < $smin
      set smin = $&m
      set sdev = $dev
    end
  end
  let vin = v(in)
  if vin > $inmax
    set inmax = $&vin
  end
  ac lin 100 5k 500k
  let fl = real(frequency)
  if length(fl) ne 100
    echo "error: split_dc: the gain run at one output level did not run"
    quit 1
  end
  let a = mag(i(vo1m))
  let a5 = a[0]
  let ah = a[99]
  if a5 < $g5min
    set g5min = $&a5
  end
  if a5 > $g5max
    set g5max = $&a5
  end
  if ah < $ghmin
    set ghmin = $&ah
  end
  if ah > $ghmax
    set ghmax = $&ah
  end
end
let in_max_mv = $inmax*1000
let sat_margin_mv = $smin*1000
echo "a_5k_min = $g5min"
echo "a_5k_max = $g5max"
echo "a_500k_min = $ghmin"
echo "a_500k_max = $ghmax"
echo "in_max_mv = $&in_max_mv"
echo "sat_margin_mv = $&sat_margin_mv"
echo "least margin: $sdev"

* Supply current and power-down from a transient at OUT1 = VREF, window 20 to 30 us
alter isig ac = 0
alter vout dc = $vrs
tran 20n 30u
if vecmax(time) < 29.99u
  echo "error: split_dc: the transient stopped early"
  quit 1
end
let win = time ge 20u
let idd_ua = mean(i(vms)*win)/mean(win)*1e6
let idd_pd_na = mean(-i(vdd2)*win)/mean(win)*1e9
let n = length(time)
let in_pd_mv = v(in2)[n-1]*1000
let out1_pd_mv = v(o21)[n-1]*1000
echo "idd_ua = $&idd_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "in_pd_mv = $&in_pd_mv"
echo "out1_pd_mv = $&out1_pd_mv"
.endc
.end
