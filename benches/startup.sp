* startup: khn_bias with its real loads; does the core leave its zero-current state?
* Case 1: VDD ramps 0 -> vdd in 1 ms with EN tied to VDD through 1 kohm.
* Case 2: VDD steady, EN steps 0 -> 1 at 2 us.
* Case 3: VDD steady, EN 0 -> 1 at 2 us, 1 -> 0 at 12 us, 0 -> 1 at 14 us (2 us low).
* Nominal: the enabled operating point at the same corner, code 100.
* At the end of each case each IB_* current and VREF are averaged over the case's last 2 us.
* Prints ibias_c1_ua, ibias_c2_ua, ibias_c3_ua (the least of the four currents in each case) and
* ibias_min_ua (the least of the three); ibias_nom_ua (the least nominal current); ibias_rel_c1,
* ibias_rel_c2, ibias_rel_c3 (the least ratio of a current to its own nominal in each case) and
* ibias_min_rel (the least of the three); vref_c1_v, vref_c2_v, vref_c3_v and vref_err_pct (the
* largest departure of VREF from its nominal, in % of it).
* A case that stops before its end time, or lacks a quantity, gives -1 for its currents and ratios
* and 999 for vref_err_pct (never a value of an earlier run); without the nominal operating point
* no ratio and no VREF figure is printed.
.include loads.spice
xbias VDD 0 EN TRIM2 TRIM1 TRIM0 VREF IBS IB5 IB3 IBH PD PDB khn_bias
* case selection: ramp = 1 for case 1; vlow = EN level in the 12-14 us gap, in units of vdd (0 for case 3)
.param ramp=1 vlow=0 en0=0
.param v0={(1-ramp)*vdd} rtie={ramp > 0.5 ? 1k : 1e12} rdrv={ramp > 0.5 ? 1e12 : 1k}
vdd VDD 0 pwl(0 {v0} 1m {vdd})
* EN tied to VDD through 1 kohm (case 1), or driven from a source through 1 kohm, 10 ns edges;
* en0 = 1 holds it high from the start (the nominal operating point)
rtie VDD EN {rtie}
ven en_drv 0 pwl(0 {en0*vdd} 2u {en0*vdd} 2.01u {vdd} 12u {vdd} 12.01u {vlow*vdd} 14u {vlow*vdd} 14.01u {vdd})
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
* ---- nominal: the enabled operating point ----
alterparam ramp=0
alterparam vlow=1
alterparam en0=1
reset
destroy all
op
set nom_ok = 1
let x = vector(2)
let x = i(vis)
if length(x) ne 1
  echo "error: startup: no nominal current in vis"
  set nom_ok = 0
else
  set nom_a = $&x
end
let x = vector(2)
let x = i(vi5)
if length(x) ne 1
  echo "error: startup: no nominal current in vi5"
  set nom_ok = 0
else
  set nom_b = $&x
end
let x = vector(2)
let x = i(vi3)
if length(x) ne 1
  echo "error: startup: no nominal current in vi3"
  set nom_ok = 0
else
  set nom_c = $&x
end
let x = vector(2)
let x = i(vih)
if length(x) ne 1
  echo "error: startup: no nominal current in vih"
  set nom_ok = 0
else
  set nom_d = $&x
end
let x = vector(2)
let x = v(VREF)
if length(x) ne 1
  echo "error: startup: no nominal VREF"
  set nom_ok = 0
else
  set nom_vref = $&x
end
if $nom_ok eq 1
  let x = $nom_a
  if $nom_b < x
    let x = $nom_b
  end
  if $nom_c < x
    let x = $nom_c
  end
  if $nom_d < x
    let x = $nom_d
  end
  let ibias_nom_ua = x * 1e6
  echo "ibias_nom_ua = $&ibias_nom_ua"
end

* ---- the three cases; results kept in variables, as each run makes a new plot ----
alterparam en0=0
set f_cmin = 1e9
set f_rmin = 1e9
set f_verr = 0
foreach case 1 2 3
  if $case eq 1
    alterparam ramp=1
    alterparam vlow=0
    set tstop = 1.05m
    * at most 20 ns a step: with 0.1 us, ngspice stopped 476 us into the ramp at slow
    * (timestep too small, the supply at 1.43 V)
    set tstep = 20n
  end
  if $case eq 2
    alterparam ramp=0
    alterparam vlow=1
    set tstop = 20u
    set tstep = 5n
  end
  if $case eq 3
    alterparam ramp=0
    alterparam vlow=0
    set tstop = 30u
    set tstep = 5n
  end
  reset
  destroy all
  tran $tstep $tstop 0 $tstep
  * every quantity is read in the transient's own plot, from a placeholder that shows a missing one
  let tt = vector(2) * 0
  let tt = time
  set ok = 1
  if vecmax(tt) < $tstop - 1n
    echo "error: startup: case $case stopped early"
    set ok = 0
  end
  let m = tt ge $tstop - 2u
  let cx = 1e9
  let rx = 1e9
  let x = vector(2)
  let x = i(vis)
  if length(x) ne length(tt)
    echo "error: startup: no current in vis in case $case"
    set ok = 0
  else
    let ia = mean(x * m) / mean(m)
    if ia < cx
      let cx = ia
    end
    if $nom_ok eq 1
      if ia / $nom_a < rx
        let rx = ia / $nom_a
      end
    end
  end
  let x = vector(2)
  let x = i(vi5)
  if length(x) ne length(tt)
    echo "error: startup: no current in vi5 in case $case"
    set ok = 0
  else
    let ib = mean(x * m) / mean(m)
    if ib < cx
      let cx = ib
    end
    if $nom_ok eq 1
      if ib / $nom_b < rx
        let rx = ib / $nom_b
      end
    end
  end
  let x = vector(2)
  let x = i(vi3)
  if length(x) ne length(tt)
    echo "error: startup: no current in vi3 in case $case"
    set ok = 0
  else
    let ic = mean(x * m) / mean(m)
    if ic < cx
      let cx = ic
    end
    if $nom_ok eq 1
      if ic / $nom_c < rx
        let rx = ic / $nom_c
      end
    end
  end
  let x = vector(2)
  let x = i(vih)
  if length(x) ne length(tt)
    echo "error: startup: no current in vih in case $case"
    set ok = 0
  else
    let id = mean(x * m) / mean(m)
    if id < cx
      let cx = id
    end
    if $nom_ok eq 1
      if id / $nom_d < rx
        let rx = id / $nom_d
      end
    end
  end
  let x = vector(2)
  let x = v(VREF)
  if length(x) ne length(tt)
    echo "error: startup: no VREF in case $case"
    set ok = 0
  else
    let vx = mean(x * m) / mean(m)
  end
  * a case that failed gives -1 and 999, never a value of an earlier run
  let cc = -1
  let rr = -1
  let vv = -1
  let ee = 999
  if $ok eq 1
    let cc = cx * 1e6
    let rr = rx
    let vv = vx
    if $nom_ok eq 1
      let ee = abs(vx / $nom_vref - 1) * 100
    end
  end
  set f_c$case = $&cc
  set f_r$case = $&rr
  set f_v$case = $&vv
  if cc < $f_cmin
    set f_cmin = $&cc
  end
  if rr < $f_rmin
    set f_rmin = $&rr
  end
  if ee > $f_verr
    set f_verr = $&ee
  end
end
echo "ibias_c1_ua = $f_c1"
echo "ibias_c2_ua = $f_c2"
echo "ibias_c3_ua = $f_c3"
echo "ibias_min_ua = $f_cmin"
if $nom_ok eq 1
  echo "ibias_rel_c1 = $f_r1"
  echo "ibias_rel_c2 = $f_r2"
  echo "ibias_rel_c3 = $f_r3"
  echo "ibias_min_rel = $f_rmin"
  echo "vref_c1_v = $f_v1"
  echo "vref_c2_v = $f_v2"
  echo "vref_c3_v = $f_v3"
  echo "vref_err_pct = $f_verr"
end
.endc
.end
