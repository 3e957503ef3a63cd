khn_biquad psrr: BP and HP output current per volt of supply ripple
* Enabled, Isig = 0 with no AC; VDD carries an AC ripple of 1 V, swept from 1 kHz to 2 MHz at about
* 100 points a decade, both ends included. EN and TRIM are driven from quiet sources, so the ripple
* enters through VDD alone.
* psr_bp_ua_v, psr_hp_ua_v: the largest |I(BP load)| and |I(HP load)| over the sweep, in uA per V
* of ripple; psr_bp_khz, psr_hp_khz: the frequency of each.
.include fixture.spice
vdd VDD 0 dc {vdd} ac 1
ven en_drv 0 {vdd}
isig 0 IN dc 0
.control
ac dec 100 1k 2meg
let fr = real(frequency)

* BP: a missing vector leaves the two-point placeholder
let ybp = vector(2)
let ybp = mag(i(vibp))
if length(ybp) ne length(fr)
  echo "error: psrr: no BP load current"
  quit 1
end
let psr_bp_ua_v = vecmax(ybp) * 1e6
let psr_bp_khz = vecmax(fr * (ybp ge vecmax(ybp))) / 1e3

* HP
let yhp = vector(2)
let yhp = mag(i(vihp))
if length(yhp) ne length(fr)
  echo "error: psrr: no HP load current"
  quit 1
end
let psr_hp_ua_v = vecmax(yhp) * 1e6
let psr_hp_khz = vecmax(fr * (yhp ge vecmax(yhp))) / 1e3

echo "psr_bp_ua_v = $&psr_bp_ua_v"
echo "psr_bp_khz = $&psr_bp_khz"
echo "psr_hp_ua_v = $&psr_hp_ua_v"
echo "psr_hp_khz = $&psr_hp_khz"
.endc
.end
