khn_biquad wake: settling from EN with zero signal input
* Power-up: every node starts at 0 V (uic) and VDD ramps up over 5 us with EN low. EN rises at
* 20 us (the first wake after power-up), falls at 80 us, and rises again at 110 us (a wake after
* an EN high-low history); the run ends at 170 us. Isig = 0.
* Each watched quantity's final value is its value at the enabled operating point (an .op at full
* VDD with EN high, the sources' dc values). A wake lasts until the last time after its EN edge
* that any watched quantity lies outside +-1 % of its final value: wake1_us after power-up,
* wake2_us after the history, wake_us the worse of the two.
* wake_dead counts the quantities whose mean over the last 10 us before the next edge lies more
* than 10 % from the operating point (a branch that never turns on); then wake_us = 999.
* A missing quantity or a run that stops before 170 us prints no wake figure.
.include fixture.spice
vdd VDD 0 dc {vdd} pwl(0 0 5u {vdd})
ven en_drv 0 dc {vdd} pwl(0 0 20u 0 20.01u {vdd} 80u {vdd} 80.01u 0 110u 0 110.01u {vdd})
isig 0 IN dc 0
.control
* watched quantities, one a line
set watched = ( i(vdd) )
set watched = ( $watched i(vilp) )
set watched = ( $watched i(vibp) )
set watched = ( $watched i(vihp) )
* khn_bias outputs IB_SPLIT, IB5, IB3 and IB_HPSUM, read in their output cascodes
set watched = ( $watched @n.xdut.xbias.xmoc1.nsg13_hv_pmos[ids] )
set watched = ( $watched @n.xdut.xbias.xmoc2.nsg13_hv_pmos[ids] )
set watched = ( $watched @n.xdut.xbias.xmoc3.nsg13_hv_pmos[ids] )
set watched = ( $watched @n.xdut.xbias.xmoc4.nsg13_hv_pmos[ids] )
* the splitter's input branch, read in its common gate
set watched = ( $watched @n.xdut.xsplit.xmncg.nsg13_hv_nmos[ids] )
set watched = ( $watched v(xdut.vref) )
* C1's lower plate, held by khn_hpsum
set watched = ( $watched v(xdut.c1b) )

* Final values from the enabled operating point. One that converges only by the transient
* fallback is the end of that transient, not a final value: read the log's notes.
op
set finals = ( )
foreach sig $watched
  * a missing vector leaves the two-point placeholder
  let x = vector(2)
  let x = $sig
  if length(x) ne 1
    echo "error: wake: no operating point value of $sig"
    quit 1
  end
  set finals = ( $finals $&x )
end

save $watched
tran 10n 170u 0 20n uic
let stop = vecmax(time)
if stop lt 169.99u
  echo "error: wake: the run stopped at $&stop s, before 170 us"
  quit 1
end
linearize

* last time outside +-1 % of the final value, each wake
let wake1 = 0
let wake2 = 0
let dead = 0
let k = 0
let w1 = (time ge 20u) and (time lt 80u)
let w2 = (time ge 110u) and (time lt 170u)
let e1 = (time ge 70u) and (time lt 80u)
let e2 = (time ge 160u) and (time lt 170u)
foreach sig $watched
  let k = k + 1
  set k = $&k
  let y = vector(2)
  let y = $sig
  if length(y) ne length(time)
    echo "error: wake: no transient of $sig"
    quit 1
  end
  let final_value = $finals[$k]
  let outside = abs(y - final_value) gt 0.01 * abs(final_value)
  let last1 = vecmax(w1 * outside * time) - 20u
  let last2 = vecmax(w2 * outside * time) - 110u
  if last1 > wake1
    let wake1 = last1
  end
  if last2 > wake2
    let wake2 = last2
  end
  * a branch that settles far from its operating point
  let end1 = mean(y * e1) / mean(e1)
  let end2 = mean(y * e2) / mean(e2)
  let miss = (abs(end1 - final_value) gt 0.1 * abs(final_value)) or (abs(end2 - final_value) gt 0.1 * abs(final_value))
  if miss
    echo "wake: $sig ends at $&end1 and $&end2, enabled operating point $&final_value"
  end
  let dead = dead + miss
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
