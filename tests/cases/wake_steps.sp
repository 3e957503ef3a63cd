* Test circuit for the wake bench's measurement: four currents that step to their final values at
* known times after the EN edges at 20 us and 110 us. Parameters: ta (us after 20 us, I(VDD)),
* tb (us after 110 us, BP). The other currents settle 1 us after each edge.
* At the bench's enabled operating point (.op, the sources' dc values) every current is at its
* enabled value: opn is 1 there and 0 in the transient.
vop opn 0 dc 1 pwl(0 0 1 0)
vdd nvdd 0 0
bdd 0 nvdd i = v(opn) > 0.5 ? 50u : (time < 20u + ta * 1u ? 10u : (time < 80u ? 50u : (time < 110u + 1u ? 10u : 50u)))
vilp nlp 0 0
blp 0 nlp i = v(opn) > 0.5 || (time > 21u && time < 80u) || time > 111u ? 4.4u : 1u
vibp nbp 0 0
bbp 0 nbp i = v(opn) > 0.5 || (time > 21u && time < 80u) || time > 110u + tb * 1u ? 2.4u : 1u
vihp nhp 0 0
bhp 0 nhp i = v(opn) > 0.5 || (time > 21u && time < 80u) || time > 111u ? 4.4u : 1u
* The inner currents that the bench reads as device currents: kit devices in the same hierarchy
* (xdut.xbias.xmoc1..4, xdut.xsplit.xmncg), switched fully on 1 us after each EN edge, except the
* splitter's branch, which turns on tc us after each edge (with tc beyond the run, never: a dead
* branch); and VREF (xdut.vref), which reaches 1.5 V 1 us after each edge. All are on at the
* operating point.
.lib cornerMOShv.lib mos_tt
vsup vs 0 3.3
vgon gon 0 dc 3.3 pwl(0 0 21u 0 21.01u 3.3 80u 3.3 80.01u 0 111u 0 111.01u 3.3)
vgoff goff 0 dc 0 pwl(0 3.3 21u 3.3 21.01u 0 80u 0 80.01u 3.3 111u 3.3 111.01u 0)
vgtc gtc 0 dc 3.3 pwl(0 0 '20u + tc * 1u' 0 '20.01u + tc * 1u' 3.3 80u 3.3 80.01u 0 '110u + tc * 1u' 0 '110.01u + tc * 1u' 3.3)
.subckt mbias vs goff
xmoc1 vs goff d 0 sg13_hv_pmos w=2u l=1u
xmoc2 vs goff d 0 sg13_hv_pmos w=2u l=1u
xmoc3 vs goff d 0 sg13_hv_pmos w=2u l=1u
xmoc4 vs goff d 0 sg13_hv_pmos w=2u l=1u
vd d 0 1
.ends
.subckt msplit vs g
xmncg vs g 0 0 sg13_hv_nmos w=2u l=1u
.ends
.subckt mdut vs gon goff gtc
xbias vs goff mbias
xsplit vs gtc msplit
vr vref 0 dc 1.5 pwl(0 0 21u 0 21.01u 1.5 80u 1.5 80.01u 0 111u 0 111.01u 1.5)
.ends
xdut vs gon goff gtc mdut
