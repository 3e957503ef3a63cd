* Test circuit for the thd bench's measurement: a parallel resonator at f0 (Q = 2, 1 V per uA at
* its peak) driven by the bench's input current, and a BP current of 2.4 uA DC plus a memoryless
* cubic of the resonator's voltage. For 1 uA peak at f0 the BP current holds a fundamental of
* amplitude a1 and a third harmonic of amplitude a3 (sin 3x = 3 sin x - 4 sin^3 x); off f0 both
* are smaller, the third much more so. Parameters, given by the test: f0 (Hz), a1 and a3 (A), stop
* (us; beyond the run, none).
vin in 0 0
fres 0 res vin 1
rres res 0 1meg
cres res 0 {2 / (2 * 3.141592653589793 * f0 * 1meg)}
lres res 0 {1meg / (2 * 2 * 3.141592653589793 * f0)}
vibp nbp 0 0
bbp 0 nbp i = 2.4u + (a1 + 3 * a3) * v(res) - 4 * a3 * v(res) * v(res) * v(res)
* No solution from stop (us) on: the run ends there (timestep too small).
bstop nstop 0 v = time > stop * 1u ? (v(nstop) > 0.5 ? 0 : 1) : 0
