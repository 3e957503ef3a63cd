* Test circuit for the thd bench's measurement: a BP current of 2.4 uA DC, a 494 kHz fundamental of
* amplitude a1 and a third harmonic of amplitude a3.
vibp nbp 0 0
bbp 0 nbp i = 2.4u + a1 * sin(2 * pi * 494k * time + 0.3) + a3 * sin(3 * 2 * pi * 494k * time + 1.1)
