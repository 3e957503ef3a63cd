khn_biquad wake: settling from EN with zero signal input
* Power-up: every node starts at 0 V (uic) and VDD ramps up over 5 us with EN low. EN rises at
* 20 us (the first wake after power-up), falls at 80 us, and rises again at 110 us (a wake after
* an EN high-low history). Isig = 0.
* For each wake, each watched current's final value is its mean over the last 10 us before the
* next edge (70-80 us, 160-170 us); the wake time is the last time, after the EN edge, that any
* watched current lies outside +-1% of its final value. wake_us is the worse of the two wakes.
* Watched: I(VDD); the LP, BP and HP load currents; each khn_bias output (IB_SPLIT, IB5, IB3,
* IB_HPSUM, read in their output cascodes); the splitter's input branch (its common gate); VREF.
* The inner currents are read as device currents of the schematics' devices. The OTA tails sit in
* the drawn core, whose extracted devices have no fixed names: they are seen through the currents
* that set them (IB5, IB3) and through VREF, their common mode.
* A current that settles far from where it belongs (a branch that never turns on) is caught too:
* each final value must lie within +-10% of the same current at the enabled operating point (an
* .op at full VDD with EN high, the sources' dc values); else wake_us = 999 and wake_dead counts
* the currents that missed.
.include fixture.spice
vdd VDD 0 dc {vdd} pwl(0 0 5u {vdd})
ven en_drv 0 dc {vdd} pwl(0 0 20u 0 20.01u {vdd} 80u {vdd} 80.01u 0 110u 0 110.01u {vdd})
isig 0 IN dc 0
.control
* enabled operating point
op
let ib_split = @n.xdut.xbias.xmoc1.nsg13_hv_pmos[ids]
let ib_5 = @n.xdut.xbias.xmoc2.nsg13_hv_pmos[ids]
let ib_3 = @n.xdut.xbias.xmoc3.nsg13_hv_pmos[ids]
let ib_hpsum = @n.xdut.xbias.xmoc4.nsg13_hv_pmos[ids]
let i_split = @n.xdut.xsplit.xmncg.nsg13_hv_nmos[ids]
let v_ref = v(xdut.vref)
set opvals = ( )
foreach sig i(vdd) i(vilp) i(vibp) i(vihp) ib_split ib_5 ib_3 ib_hpsum i_split v_ref
  let x = $sig
  set opvals = ( $opvals $&x )
end
save i(vdd) i(vilp) i(vibp) i(vihp) @n.xdut.xbias.xmoc1.nsg13_hv_pmos[ids] @n.xdut.xbias.xmoc2.nsg13_hv_pmos[ids] @n.xdut.xbias.xmoc3.nsg13_hv_pmos[ids] @n.xdut.xbias.xmoc4.nsg13_hv_pmos[ids] @n.xdut.xsplit.xmncg.nsg13_hv_nmos[ids] v(xdut.vref)
tran 10n 170u 0 20n uic
let ib_split = @n.xdut.xbias.xmoc1.nsg13_hv_pmos[ids]
let ib_5 = @n.xdut.xbias.xmoc2.nsg13_hv_pmos[ids]
let ib_3 = @n.xdut.xbias.xmoc3.nsg13_hv_pmos[ids]
let ib_hpsum = @n.xdut.xbias.xmoc4.nsg13_hv_pmos[ids]
let i_split = @n.xdut.xsplit.xmncg.nsg13_hv_nmos[ids]
let v_ref = v(xdut.vref)
linearize i(vdd) i(vilp) i(vibp) i(vihp) ib_split ib_5 ib_3 ib_hpsum i_split v_ref
let wake1 = 0
let wake2 = 0
let dead = 0
let k = 0
foreach sig i(vdd) i(vilp) i(vibp) i(vihp) ib_split ib_5 ib_3 ib_hpsum i_split v_ref
  let k = k + 1
  set k = $&k
  let y = $sig
  let wf1 = (time ge 70u) and (time lt 80u)
  let f1 = mean(y * wf1) / mean(wf1)
  let out1 = (time ge 20u) and (time lt 80u) and (abs(y - f1) gt 0.01 * abs(f1))
  let last1 = vecmax(out1 * time) - 20u
  let wf2 = (time ge 160u) and (time lt 170u)
  let f2 = mean(y * wf2) / mean(wf2)
  let out2 = (time ge 110u) and (time lt 170u) and (abs(y - f2) gt 0.01 * abs(f2))
  let last2 = vecmax(out2 * time) - 110u
  * final values against the enabled operating point
  let iop = $opvals[$k]
  let miss = (abs(f1 - iop) gt 0.1 * abs(iop)) or (abs(f2 - iop) gt 0.1 * abs(iop))
  if miss
    echo "wake: $sig ends at $&f1 and $&f2, enabled operating point $&iop"
  end
  let dead = dead + miss
  if last1 > wake1
    let wake1 = last1
  end
  if last2 > wake2
    let wake2 = last2
  end
end
let wake1_us = wake1 * 1e6
let wake2_us = wake2 * 1e6
let wake_us = wake1_us
if wake2_us > wake1_us
  let wake_us = wake2_us
end
if dead > 0
  let wake_us = 999
end
echo "wake_dead = $&dead"
echo "wake1_us = $&wake1_us"
echo "wake2_us = $&wake2_us"
echo "wake_us = $&wake_us"
.endc
.end
