stb: loop gains of khn_split's input regulation and khn_hpsum's sense regulation, Tian's double injection
* The whole IP on transistors: khn_bias (EN through 1 kohm, TRIM at code 100 through 1 kohm) and
* the blocks it feeds (benches/loads.spice), the sensor (Isig, 1 Mohm, 2 pF) on IN, and LP, BP and
* HP into their next stages. VIBM reads IB_SPLIT.
* Each loop is broken at its loop-break ports: the splitter's between LBA (amplifier output) and
* LBB (common-gate gate), khn_hpsum's between SLBA and SLBB. A 0 V series source (VINJ, VINJS)
* and a shunt current source into the gate side (IINJ, IINJS) per loop; two .ac runs a loop,
* 1 kHz to 1 GHz, with the other loop closed by its 0 V source.
* Tv = -V(A)/V(B) with the voltage injected; Ti = i(VINJ)/(1 - i(VINJ)) with 1 A injected;
* T = (Tv*Ti - 1)/(Tv + Ti + 2) (Tian et al., the general double injection).
* PM = 180 + phase(T) at the first |T| = 1 crossing, from the vectors, wrapped into (-180, 180];
* -999 if there is no crossing or T is not positive at 1 kHz.
* Prints split_pm_deg, split_ugf_mhz, split_t_1k and sense_pm_deg, sense_ugf_mhz, sense_t_1k.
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
XL vdd 0 vref ibs2 ib5 ib3 ibh pd pdb in lba lbb slba slbb khn_loads
VINJ lbb lba dc 0 ac 0
IINJ 0 lbb dc 0 ac 0
VINJS slbb slba dc 0 ac 0
IINJS 0 slbb dc 0 ac 0

.option method=gear reltol=1e-4
.control
op
let vin_mv = v(in)*1000
echo "stb_in_mv = $&vin_mv"
let ibua = i(vibm)*1e6
echo "stb_ib_ua = $&ibua"
let vrefv = v(vref)
echo "stb_vref_v = $&vrefv"
set loops = ( split sense )
set alist = ( lba slba )
set blist = ( lbb slbb )
set vlist = ( vinj vinjs )
set ilist = ( iinj iinjs )
foreach j 1 2
  * the loop's ports and sources
  set loop = $loops[$j]
  set na = $alist[$j]
  set nb = $blist[$j]
  set vs = $vlist[$j]
  set is = $ilist[$j]
  alter $vs ac = 1
  ac dec 50 1k 1g
  set pv = $curplot
  alter $vs ac = 0
  alter $is ac = 1
  ac dec 50 1k 1g
  set pi = $curplot
  alter $is ac = 0
  * loop gain from both injections
  let tv = -{$pv}.v($na)/{$pv}.v($nb)
  let iv = {$pi}.i($vs)
  let ti = iv/(1-iv)
  let t = (tv*ti-1)/(tv+ti+2)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let f = real({$pi}.frequency)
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
  echo "{$loop}_t_1k = $&t1k"
  echo "{$loop}_pm_deg = $&pm"
  echo "{$loop}_ugf_mhz = $&ugf"
end
.endc
.end
