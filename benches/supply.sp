khn_biquad supply: supply current enabled and disabled
* VDD is steady; EN is low at the operating point, rises at 5 us and falls at 60 us.
* idd_on_ua: average I(VDD) over 40-60 us; idd_off_na: average over 150-200 us, after the
* power-down has settled. Window averages of a transient, not an operating point.
.include fixture.spice
vdd VDD 0 {vdd}
ven en_drv 0 pwl(0 0 5u 0 5.01u {vdd} 60u {vdd} 60.01u 0)
isig 0 IN dc 0
.control
tran 20n 200u 0 20n
meas tran m_on avg i(vdd) from=40u to=60u
meas tran m_off avg i(vdd) from=150u to=200u
let idd_on_ua = -m_on * 1e6
let idd_off_na = -m_off * 1e9
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
.endc
.end
