* Test circuit for the ac bench's measurement: an ideal current-mode KHN biquad with known f0, Q
* and BP gain, built from ideal elements (a test input, not the IP). Parameters, given by the test: f0 (Hz), q,
* kbp (BP peak gain), x2off (V, X2 against VREF at the operating point).
* The nodes and sources carry the names that the bench's measurement reads.
.param gm=10u c2='gm/(q*2*3.141592653589793*f0)' c1='q*q*c2'
isig 0 in dc 0 ac 1
vin in 0 0
* X1: sC1*V1 = Iin - gm*V1 - gm*V2 (with Iin the current through vin)
fx1 0 x1 vin 1
gfb1 x1 0 x1 0 {gm}
gfb2 x1 0 xdut.xcore.x2 x2dc {gm}
cx1 x1 0 {c1}
rx1 x1 0 1e15
* X2: sC2*V2 = gm*V1; every reader of X2 senses it against x2dc, so the loop settles X2 there
gint 0 xdut.xcore.x2 x1 0 {gm}
cx2 xdut.xcore.x2 0 {c2}
rx2 xdut.xcore.x2 x2dc 1e15
vx2dc x2dc 0 {1.5 + x2off}
vvref xdut.vref 0 1.5
* outputs as currents through the reading sources: BP = kbp*gm*V1, LP = gm*V2, HP = Iin - BP - LP
gbp 0 bpn x1 0 {kbp*gm}
vibp bpn 0 0
glp 0 lpn xdut.xcore.x2 x2dc {gm}
vilp lpn 0 0
fhp1 0 hpn vin 1
ghp1 hpn 0 x1 0 {gm}
ghp2 hpn 0 xdut.xcore.x2 x2dc {gm}
vihp hpn 0 0
