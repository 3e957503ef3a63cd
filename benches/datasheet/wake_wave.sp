khn_biquad datasheet wake: supply and output currents after EN
* Power-up: every node starts at 0 V (uic) and VDD ramps up over 5 us with EN low; EN rises at
* 20 us and stays high to the end, 60 us. Isig = 0.
* Writes currents.data in the run folder: a header line of names, then time in s, the supply
* current drawn from VDD and the LP, BP and HP load currents in A, on a 20 ns grid.
* Prints idd_on_ua (its mean over 50-60 us) and wake_us (the last time after EN that the supply
* current or an output current lies outside +-1% of its mean over 50-60 us).
.include ../fixture.spice
vdd VDD 0 dc {vdd} pwl(0 0 5u {vdd})
ven en_drv 0 dc {vdd} pwl(0 0 20u 0 20.01u {vdd})
isig 0 IN dc 0
.control
save i(vdd) i(vilp) i(vibp) i(vihp)
tran 10n 60u 0 20n uic
linearize i(vdd) i(vilp) i(vibp) i(vihp)
* the source's current flows into its + terminal: the supply current is its negative
let idd = -i(vdd)
let i_lp = i(vilp)
let i_bp = i(vibp)
let i_hp = i(vihp)
* data file
set wr_singlescale
set wr_vecnames
wrdata currents.data idd i_lp i_bp i_hp
* settling against the final values
let wake = 0
let final_window = (time ge 50u) and (time lt 60u)
foreach sig idd i_lp i_bp i_hp
  let y = $sig
  let final_value = mean(y * final_window) / mean(final_window)
  let out = (time ge 20u) and (abs(y - final_value) gt 0.01 * abs(final_value))
  let last = vecmax(out * time) - 20u
  if last > wake
    let wake = last
  end
end
let idd_on_ua = mean(idd * final_window) / mean(final_window) * 1e6
let wake_us = wake * 1e6
echo "idd_on_ua = $&idd_on_ua"
echo "wake_us = $&wake_us"
.endc
.end
