* Test circuit for the stb bench's measurement: a two-pole inverting loop from LBB to LBA with
* DC loop gain a0 (= gm1*r1 * gm2*r2) and poles at 10 kHz and f2 (Hz); LBB is a high-impedance
* input. The bench's own injection sources (VINJ, IINJ) close the loop. The operating-point
* figures read IN, VIBM and VREF, given here fixed values.
vin in 0 0.2
vibm nib 0 0
bib 0 nib i = 2u
vvref vref 0 1.5
rlbb lbb 0 1e12
g1 a 0 lbb 0 1m
r1 a 0 10k
c1 a 0 {1 / (2 * 3.141592653589793 * 10e3 * 10e3)}
g2 0 lba a 0 {a0 / 10 * 1e-4}
r2 lba 0 10k
c2 lba 0 {1 / (2 * 3.141592653589793 * f2 * 10e3)}
