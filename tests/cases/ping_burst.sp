* Test circuit for the ping bench's measurement: a BP current of 2.4 uA DC; a 500 kHz tone of
* amplitude amp from 20 to 60 us, then the same tone decaying with time constant tau.
vibp nbp 0 0
bbp 0 nbp i = 2.4u + (time < 20u ? 0 : amp * sin(2 * pi * 500k * time) * (time < 60u ? 1 : exp(-(time - 60u) / tau)))
