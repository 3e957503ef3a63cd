* Test circuit for the wake bench's measurement: four currents that step to their final values at
* known times after the EN edges at 20 us and 110 us. Parameters: ta (us after 20 us, I(VDD)),
* tb (us after 110 us, BP). The other currents settle 1 us after each edge.
vdd nvdd 0 0
bdd 0 nvdd i = time < 20u + ta * 1u ? 10u : (time < 80u ? 50u : (time < 110u + 1u ? 10u : 50u))
vilp nlp 0 0
blp 0 nlp i = (time > 21u && time < 80u) || time > 111u ? 4.4u : 1u
vibp nbp 0 0
bbp 0 nbp i = (time > 21u && time < 80u) || time > 110u + tb * 1u ? 2.4u : 1u
vihp nhp 0 0
bhp 0 nhp i = (time > 21u && time < 80u) || time > 111u ? 4.4u : 1u
