* Test circuit for the stb bench's measurement: two two-pole inverting loops, LBB to LBA with DC
* loop gain a0 and poles at 10 kHz and f2 (Hz), and SLBB to SLBA with a0s and f2s; LBB and SLBB
* are high-impedance inputs. The bench's own injection sources (VINJ, IINJ, VINJS, IINJS) close
* the loops. The operating-point figures read IN, VIBM and VREF, given here fixed values.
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
rslbb slbb 0 1e12
gs1 sa 0 slbb 0 1m
rs1 sa 0 10k
cs1 sa 0 {1 / (2 * 3.141592653589793 * 10e3 * 10e3)}
gs2 0 slba sa 0 {a0s / 10 * 1e-4}
rs2 slba 0 10k
cs2 slba 0 {1 / (2 * 3.141592653589793 * f2s * 10e3)}
