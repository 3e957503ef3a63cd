* startup: khn_bias with its loads; does the core leave its zero-current state?
* Case 1: VDD ramps 0 -> vdd in 1 ms with EN tied to VDD through 1 kohm.
* Case 2: VDD steady, EN steps 0 -> 1 at 2 us.
* Case 3: VDD steady, EN 0 -> 1 at 2 us, 1 -> 0 at 12 us, 0 -> 1 at 14 us (2 us low).
* At the end of each case the least of the four IB_* currents (window average) is taken;
* prints ibias_c1_ua, ibias_c2_ua, ibias_c3_ua and ibias_min_ua (the least of the three).
* A run that stops before its end time gives -1 for its case (never a value of an earlier run).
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
* Loads: each IB_* output into a diode-connected sg13_hv_nmos W 2 um L 5 um, read by a 0 V source
vis IBS ds 0
xds ds ds 0 0 sg13_hv_nmos w=2u l=5u ng=1 m=1
vi5 IB5 d5 0
xd5 d5 d5 0 0 sg13_hv_nmos w=2u l=5u ng=1 m=1
vi3 IB3 d3 0
xd3 d3 d3 0 0 sg13_hv_nmos w=2u l=5u ng=1 m=1
vih IBH dh 0
xdh dh dh 0 0 sg13_hv_nmos w=2u l=5u ng=1 m=1
.option method=gear reltol=1e-4
.control
* case 1: 1 ms ramp, then 50 us at vdd; window 1.04-1.05 ms
tran 0.1u 1.05m 0 0.5u
let ok = vecmax(time) ge 1.0499m
let m = time ge 1.04m
let ia = mean(i(vis)*m)/mean(m)
let ib = mean(i(vi5)*m)/mean(m)
let ic = mean(i(vi3)*m)/mean(m)
let id = mean(i(vih)*m)/mean(m)
* least of four, min(x,y) = (x + y - |x - y|)/2
let a = (ia + ib - abs(ia - ib))/2
let b = (ic + id - abs(ic - id))/2
let ab = (a + b - abs(a - b))/2
let c1 = ok*ab*1e6 + (1-ok)*(-1)
set f_c1 = $&c1
* case 2: EN step at 2 us, end 20 us, window 18-20 us
alterparam ramp=0
alterparam vlow=1
reset
tran 5n 20u 0 5n
let ok = vecmax(time) ge 19.99u
let m = time ge 18u
let ia = mean(i(vis)*m)/mean(m)
let ib = mean(i(vi5)*m)/mean(m)
let ic = mean(i(vi3)*m)/mean(m)
let id = mean(i(vih)*m)/mean(m)
* least of four, min(x,y) = (x + y - |x - y|)/2
let a = (ia + ib - abs(ia - ib))/2
let b = (ic + id - abs(ic - id))/2
let ab = (a + b - abs(a - b))/2
let c2 = ok*ab*1e6 + (1-ok)*(-1)
set f_c2 = $&c2
* case 3: EN low 12-14 us, end 30 us, window 28-30 us
alterparam ramp=0
alterparam vlow=0
reset
tran 5n 30u 0 5n
let ok = vecmax(time) ge 29.99u
let m = time ge 28u
let ia = mean(i(vis)*m)/mean(m)
let ib = mean(i(vi5)*m)/mean(m)
let ic = mean(i(vi3)*m)/mean(m)
let id = mean(i(vih)*m)/mean(m)
* least of four, min(x,y) = (x + y - |x - y|)/2
let a = (ia + ib - abs(ia - ib))/2
let b = (ic + id - abs(ic - id))/2
let ab = (a + b - abs(a - b))/2
let c3 = ok*ab*1e6 + (1-ok)*(-1)
let c12 = ($f_c1 + $f_c2 - abs($f_c1 - $f_c2))/2
let cmin = (c12 + c3 - abs(c12 - c3))/2
echo "ibias_c1_ua = $f_c1"
echo "ibias_c2_ua = $f_c2"
echo "ibias_c3_ua = $&c3"
echo "ibias_min_ua = $&cmin"
.endc
.end
