* bias_dc: khn_bias on its own. EN rises at 1 us; figures from window averages of the
* transient (no .op figures, no meas that could keep an old value).
* Prints: ib_split_ua ib5_ua ib3_ua ib_hpsum_ua (each output, 10-12 us), vref_v, idd_on_ua
* (all current from VDD, outputs included), idd_cell_ua (idd_on less the four outputs: the cell's
* own budget), idd_off_na (0.2-0.9 us, EN = 0), bias_settle_us (last time any output leaves
* +-1 % of its final value, from EN's edge), trim_011_rel and trim_101_rel (IB_SPLIT at code 011
* and 101 over code 100), and sim_ok (1 when every run reached its stop time).
.include ../loads.spice
xbias VDD 0 EN TRIM2 TRIM1 TRIM0 VREF IBS IB5 IB3 IBH PD PDB khn_bias
vdd VDD 0 {vdd}
* EN: 0/VDD logic from a source through 1 kohm, 10 ns edges.
ven en_drv 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren en_drv EN 1k
* TRIM pins through 1 kohm; code bits c2 c1 c0 (code 100 = untrimmed design).
.param c2=1 c1=0 c0=0
vtrim2 trim2_drv 0 {c2*vdd}
rtrim2 trim2_drv TRIM2 1k
vtrim1 trim1_drv 0 {c1*vdd}
rtrim1 trim1_drv TRIM1 1k
vtrim0 trim0_drv 0 {c0*vdd}
rtrim0 trim0_drv TRIM0 1k
* Loads: the blocks that khn_bias feeds (benches/loads.spice) on their own supply VDDL, so that
* VDD carries the bias cell alone; each IB line read by a 0 V source; Isig = 0.
vddl VDDL 0 {vdd}
vis IBS nis 0
vi5 IB5 ni5 0
vi3 IB3 ni3 0
vih IBH nih 0
xloads VDDL 0 VREF nis ni5 ni3 nih PD PDB IN LB LB SLB SLB khn_loads
.option method=gear reltol=1e-4
.control
* run 1: code 100, 0-12 us, step at most 5 ns
tran 5n 12u 0 5n
let ok1 = vecmax(time) ge 11.99u
let mon = time ge 10u
let moff = (time ge 0.2u) and (time le 0.9u)
let ibs = mean(i(vis)*mon)/mean(mon)
let ib5 = mean(i(vi5)*mon)/mean(mon)
let ib3 = mean(i(vi3)*mon)/mean(mon)
let ibh = mean(i(vih)*mon)/mean(mon)
let vr = mean(v(VREF)*mon)/mean(mon)
let iddon = mean(-i(vdd)*mon)/mean(mon)
let iddoff = mean(-i(vdd)*moff)/mean(moff)
* last time any output is outside +-1 % of its final value (EN edge at 1 us)
let bs = abs(i(vis)-ibs) gt 0.01*abs(ibs)
let b5 = abs(i(vi5)-ib5) gt 0.01*abs(ib5)
let b3 = abs(i(vi3)-ib3) gt 0.01*abs(ib3)
let bh = abs(i(vih)-ibh) gt 0.01*abs(ibh)
let bad = bs or b5 or b3 or bh
let tset = vecmax(time*bad) - 1u
let ib_split_ua = ibs*1e6
let ib5_ua = ib5*1e6
let ib3_ua = ib3*1e6
let ib_hpsum_ua = ibh*1e6
let vref_v = vr
let idd_on_ua = iddon*1e6
let idd_cell_ua = (iddon - ibs - ib5 - ib3 - ibh)*1e6
let idd_off_na = iddoff*1e9
let bias_settle_us = tset*1e6
* keep run 1's figures in variables: a later run makes a new plot
set f_ibs = $&ib_split_ua
set f_ib5 = $&ib5_ua
set f_ib3 = $&ib3_ua
set f_ibh = $&ib_hpsum_ua
set f_vref = $&vref_v
set f_iddon = $&idd_on_ua
set f_iddcell = $&idd_cell_ua
set f_iddoff = $&idd_off_na
set f_settle = $&bias_settle_us
set f_ok1 = $&ok1
* runs 2 and 3: codes 011 and 101, 0-8 us
alterparam c2=0
alterparam c1=1
alterparam c0=1
reset
tran 5n 8u 0 5n
let ok2 = vecmax(time) ge 7.99u
let m2 = time ge 6u
let ib011 = mean(i(vis)*m2)/mean(m2)
set f_ib011 = $&ib011
set f_ok2 = $&ok2
alterparam c2=1
alterparam c1=0
alterparam c0=1
reset
tran 5n 8u 0 5n
let ok3 = vecmax(time) ge 7.99u
let m3 = time ge 6u
let ib101 = mean(i(vis)*m3)/mean(m3)
let trim_011_rel = $f_ib011/($f_ibs*1e-6)
let trim_101_rel = ib101/($f_ibs*1e-6)
let sim_ok = $f_ok1 * $f_ok2 * ok3
echo "ib_split_ua = $f_ibs"
echo "ib5_ua = $f_ib5"
echo "ib3_ua = $f_ib3"
echo "ib_hpsum_ua = $f_ibh"
echo "vref_v = $f_vref"
echo "idd_on_ua = $f_iddon"
echo "idd_cell_ua = $f_iddcell"
echo "idd_off_na = $f_iddoff"
echo "bias_settle_us = $f_settle"
echo "trim_011_rel = $&trim_011_rel"
echo "trim_101_rel = $&trim_101_rel"
echo "sim_ok = $&sim_ok"
.endc
.end
