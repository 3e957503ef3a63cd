* Test circuit for the trim bench's measurement: the known biquad of ac_biquad.sp with every
* transconductance scaled by the trim code, gm = gm0*(1 + step*code), code = 4*TRIM2 + 2*TRIM1 +
* TRIM0 read from the trim sources (a 1 at vdd), so f0 = f0_0*(1 + step*code) and Q stays put
* (a test input built from ideal elements, not the IP). Parameters: f0 (code 0), q, step.
.param gm=10u c2='gm/(q*2*3.141592653589793*f0)' c1='q*q*c2'
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
isig 0 in dc 0 ac 1
vin in 0 0
* X1: sC1*V1 = Iin - gm*V1 - gm*V2
fx1 0 x1 vin 1
bfb1 x1 0 i = {gm}*(1 + {step}*(4*v(trim2) + 2*v(trim1) + v(trim0))/{vdd})*v(x1)
bfb2 x1 0 i = {gm}*(1 + {step}*(4*v(trim2) + 2*v(trim1) + v(trim0))/{vdd})*v(x2)
cx1 x1 0 {c1}
rx1 x1 0 1e15
* X2: sC2*V2 = gm*V1
bint 0 x2 i = {gm}*(1 + {step}*(4*v(trim2) + 2*v(trim1) + v(trim0))/{vdd})*v(x1)
cx2 x2 0 {c2}
rx2 x2 0 1e15
* BP = gm*V1, read by the bench
bbp 0 bpn i = {gm}*(1 + {step}*(4*v(trim2) + 2*v(trim1) + v(trim0))/{vdd})*v(x1)
vibp bpn 0 0
