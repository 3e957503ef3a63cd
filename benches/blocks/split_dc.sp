khn_split block bench: IN level, output DC, a1/a2 gains and match, input resistance, supply
* Sensor (architecture, section 5): Isig from VSS into SEN, 1 Mohm and 2 pF from SEN to VSS;
* VINM (0 V) carries the current from SEN into IN, so rin_kohm is the splitter's own input.
* IB: until the bench takes it from khn_bias, a 2.0 uA current source from a second supply VDDB
* feeds IB (so that idd_ua is the block's own VDD current).
* OUT1 and OUT2 deliver into 1.5 V (a VREF level) through 0 V sources that read the current.
* The regulation loop is closed by a 0 V source from LBA to LBB (the parent's wire).
* PD/PDB through 1 kohm, held enabled.

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IIB vddb ib 2u
VPD pd0 0 0
RPD pd0 pd 1k
VPDB pdb0 0 {vdd}
RPDB pdb0 pdb 1k
ISIG 0 sen dc 0 ac 1
RSEN sen 0 1meg
CSEN sen 0 2p
VINM sen in 0
VOUT vo 0 1.5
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
* values at 5 kHz and 500 kHz by interpolation on the swept vectors (no meas)
let a15 = -1
let a25 = -1
let a1h = -1
let a2h = -1
let rh = -1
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
  let k = k + 1
end
let mm = (a25-a15)*100
let rk = rh/1000
* gain at 2 MHz against 5 kHz (dB), from the swept vectors
let a12 = -1
let a22 = -1
let k = 1
while k < n
  if f[k-1] <= 2e6
    if f[k] > 2e6
      let x = (2e6-f[k-1])/(f[k]-f[k-1])
      let a12 = a1[k-1] + x*(a1[k]-a1[k-1])
      let a22 = a2[k-1] + x*(a2[k]-a2[k-1])
    end
  end
  let k = k + 1
end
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
* supply current from a transient, window average 20 to 30 us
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
* power-down: VDD2 current averaged over the same window, and the node levels at the end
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
