* startup: khn_bias with its real loads; does the core leave its zero-current state?
* Case 1: VDD ramps 0 -> vdd in 1 ms with EN tied to VDD through 1 kohm.
* Case 2: VDD steady, EN steps 0 -> 1 at 2 us.
* Case 3: VDD steady, EN 0 -> 1 at 2 us, 1 -> 0 at 12 us, 0 -> 1 at 14 us (2 us low).
* At the end of each case the least of the four IB_* currents (average over its last 2 us) is taken;
* prints ibias_c1_ua, ibias_c2_ua, ibias_c3_ua and ibias_min_ua (the least of the three).
* A run that stops before its end time gives -1 for its case (never a value of an earlier run).
.include loads.spice
xbias VDD 0 EN TRIM2 TRIM1 TRIM0 VREF IBS IB5 IB3 IBH PD PDB khn_bias
* case selection: ramp = 1 for case 1; vlow = EN level in the 12-14 us gap, in units of vdd (0 for case 3)
.param ramp=1 vlow=0
.param v0={(1-ramp)*vdd} rtie={ramp > 0.5 ? 1k : 1e12} rdrv={ramp > 0.5 ? 1e12 : 1k}
vdd VDD 0 pwl(0 {v0} 1m {vdd})
* EN tied to VDD through 1 kohm (case 1), or driven from a source through 1 kohm, 10 ns edges
rtie VDD EN {rtie}
ven en_drv 0 pwl(0 0 2u 0 2.01u {vdd} 12u {vdd} 12.01u {vlow*vdd} 14u {vlow*vdd} 14.01u {vdd})
ren en_drv EN {rdrv}
* TRIM at code 100 through 1 kohm
vtrim2 trim2_drv 0 {vdd}
rtrim2 trim2_drv TRIM2 1k
rtrim1 TRIM1 0 1k
rtrim0 TRIM0 0 1k
* Loads: the blocks that khn_bias feeds, on the same VDD (benches/loads.spice), each IB line read
* by a 0 V source; the splitter's loop closed by a wire, Isig = 0
vis IBS nis 0
vi5 IB5 ni5 0
vi3 IB3 ni3 0
vih IBH nih 0
xloads VDD 0 VREF nis ni5 ni3 nih PD PDB IN LB LB SLB SLB khn_loads
.option method=gear reltol=1e-4
.control
* Each case: set its parameters, rerun, and take the least of the four IB_* window averages over
* the last 2 us. A run that stops before its end time gives -1 (never a value of an earlier run).
let cmin = 1e9
let c1 = -1
let c2 = -1
let c3 = -1
foreach case 1 2 3
  if $case eq 1
    alterparam ramp=1
    alterparam vlow=0
    let tstop = 1.05m
    let tstep = 0.1u
  end
  if $case eq 2
    alterparam ramp=0
    alterparam vlow=1
    let tstop = 20u
    let tstep = 5n
  end
  if $case eq 3
    alterparam ramp=0
    alterparam vlow=0
    let tstop = 30u
    let tstep = 5n
  end
  reset
  tran $&tstep $&tstop 0 $&tstep
  let ok = vecmax(time) ge tstop - 1n
  let m = time ge tstop - 2u
  let ia = mean(i(vis) * m) / mean(m)
  let ib = mean(i(vi5) * m) / mean(m)
  let ic = mean(i(vi3) * m) / mean(m)
  let id = mean(i(vih) * m) / mean(m)
  * least of four, min(x, y) = (x + y - |x - y|) / 2
  let a = (ia + ib - abs(ia - ib)) / 2
  let b = (ic + id - abs(ic - id)) / 2
  let ab = (a + b - abs(a - b)) / 2
  let cx = ok * ab * 1e6 + (1 - ok) * (-1)
  let c$case = cx
  let cmin = (cmin + cx - abs(cmin - cx)) / 2
end
echo "ibias_c1_ua = $&c1"
echo "ibias_c2_ua = $&c2"
echo "ibias_c3_ua = $&c3"
echo "ibias_min_ua = $&cmin"
.endc
.end
