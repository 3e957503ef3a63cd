stb: khn_split regulation loop gain, Tian's double injection at the loop-break ports LBA/LBB
* The whole IP on transistors: khn_bias (EN through 1 kohm, TRIM at code 100 through 1 kohm) and
* the blocks it feeds (benches/loads.spice): OUT1 into the core at X1, OUT2 into khn_hpsum at XHP,
* the sensor (Isig, 1 Mohm, 2 pF) on IN, and LP, BP and HP into their next stages. VIBM reads
* IB_SPLIT.
* The loop is broken between LBA (amplifier output) and LBB (common-gate gate):
* VINJ (0 V, series) and IINJ (shunt into LBB); two .ac runs, 1 kHz to 1 GHz.
* Tv = -V(LBA)/V(LBB) with the voltage injected; Ti = i(VINJ)/(1 - i(VINJ)) with 1 A injected;
* T = (Tv*Ti - 1)/(Tv + Ti + 2) (Tian et al., the general double injection).
* split_pm_deg = 180 + phase(T) at the first |T| = 1 crossing, from the vectors, wrapped into
* (-180, 180]; -999 if there is no crossing or T is not positive at 1 kHz.
.include loads.spice

VDD vdd 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 1k
VT2 t20 0 {vdd}
RT2 t20 t2 1k
VT1 t10 0 0
RT1 t10 t1 1k
VT0 t00 0 0
RT0 t00 t0 1k
XB vdd 0 en t2 t1 t0 vref ibs ib5 ib3 ibh pd pdb khn_bias

ISIG 0 in dc 0 ac 0
VIBM ibs ibs2 0
XL vdd 0 vref ibs2 ib5 ib3 ibh pd pdb in lba lbb khn_loads
VINJ lbb lba dc 0 ac 1
IINJ 0 lbb dc 0 ac 0

.option method=gear reltol=1e-4
.control
op
let vin_mv = v(in)*1000
echo "stb_in_mv = $&vin_mv"
let ibua = i(vibm)*1e6
echo "stb_ib_ua = $&ibua"
let vrefv = v(vref)
echo "stb_vref_v = $&vrefv"
ac dec 50 1k 1g
alter VINJ ac = 0
alter IINJ ac = 1
ac dec 50 1k 1g
let tv = -ac1.v(lba)/ac1.v(lbb)
let iv = ac2.i(vinj)
let ti = iv/(1-iv)
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let f = real(ac2.frequency)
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
* A loop whose gain is not positive at the lowest frequency feeds back positively: no margin
let t1k = tm[0]
if real(t[0]) <= 0
  let pm = -999
  let ugf = -999
end
* wrap the margin into (-180, 180]
if pm > -999
  let pm = pm - 360 * ceil((pm - 180) / 360)
end
echo "split_t_1k = $&t1k"
echo "split_pm_deg = $&pm"
echo "split_ugf_mhz = $&ugf"
.endc
.end
