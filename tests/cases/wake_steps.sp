* Test circuit for the wake bench's measurement: currents and VREF that step to their final values
* at known times after the EN edges at 20 us and 110 us. Parameters, given by the test: ta (us
* after 20 us, I(VDD)), tb (us after 110 us, BP), tc (us after each edge, the splitter's branch;
* beyond the run, a dead branch), tail and tau (a tail of I(VDD), the fraction of its final value
* left at the edge and its time constant in us), vtail and vtau (the same for VREF), stop (us, the
* time at which the run stops; beyond 170 us, none). The other currents settle 1 us after each
* edge.
* At the bench's enabled operating point (.op, the sources' dc values) every quantity is at its
* enabled value: opn is 1 there and 0 in the transient.
vop opn 0 dc 1 pwl(0 0 1 0)
vdd nvdd 0 0
bdd 0 nvdd i = v(opn) > 0.5 ? 50u : (time < 20u + ta * 1u ? 10u : (time < 80u ? 50u * (1 - tail * exp(-(time - 20u) / (tau * 1u))) : (time < 110u + 1u ? 10u : 50u * (1 - tail * exp(-(time - 110u) / (tau * 1u))))))
vilp nlp 0 0
blp 0 nlp i = v(opn) > 0.5 || (time > 21u && time < 80u) || time > 111u ? 4.4u : 1u
vibp nbp 0 0
bbp 0 nbp i = v(opn) > 0.5 || (time > 21u && time < 80u) || time > 110u + tb * 1u ? 2.4u : 1u
vihp nhp 0 0
bhp 0 nhp i = v(opn) > 0.5 || (time > 21u && time < 80u) || time > 111u ? 4.4u : 1u
* The inner currents that the bench reads as device currents: kit devices in the same hierarchy
* (xdut.xbias.xmoc1..4, xdut.xsplit.xmncg), switched fully on 1 us after each EN edge, except the
* splitter's branch, which turns on tc us after each edge; and VREF (xdut.vref) and C1B
* (xdut.c1b), 1.5 V from 1 us after each edge, less their tails (ctail and ctau for C1B). All are on at the operating point.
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
.subckt mdut vs gon goff gtc opn
xbias vs goff mbias
xsplit vs gtc msplit
bvr vref 0 v = v(opn) > 0.5 ? 1.5 : ((time > 21u && time < 80u) ? 1.5 * (1 - vtail * exp(-(time - 20u) / (vtau * 1u))) : (time > 111u ? 1.5 * (1 - vtail * exp(-(time - 110u) / (vtau * 1u))) : 0))
bc1b c1b 0 v = v(opn) > 0.5 ? 1.5 : ((time > 21u && time < 80u) ? 1.5 * (1 - ctail * exp(-(time - 20u) / (ctau * 1u))) : (time > 111u ? 1.5 * (1 - ctail * exp(-(time - 110u) / (ctau * 1u))) : 0))
rc1b c1b 0 1meg
rvr vref 0 1meg
.ends
xdut vs gon goff gtc opn mdut
* No solution from stop on: the run ends there (timestep too small).
bstop nstop 0 v = time > stop * 1u ? (v(nstop) > 0.5 ? 0 : 1) : 0
