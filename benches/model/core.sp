khn_core block run of the model: admittances, output transconductances and noise
* khn_bias (EN high, trim code 100) supplies IB5, IB3 and VREF at the corner, as in the IP. X1, X2 and C1B are held
* at VREF by VREF followers in series with 0 V sources (ac 1 on X1, X2 or C1B), LP and BP drive their
* next stages (diode loads as in the fixture), so each source reads a short-circuit current.
* X2 lies inside khn_core: its follower joins the flattened node xcore.x2.
* Figures (5 kHz and 500 kHz, real and imaginary parts, current into the held node > 0):
*   x1 ac: y11 (X1), y21 (X2), y13 (BP), y14 (C1B);  x2 ac: y12 (X1), y22 (X2), y22o (LP), y23 (C1B)
*   c1b ac: y1c (X1), ycc (C1B)
*   noise densities, 100 kHz to 2 MHz, written to files: the currents in the X2 short, the LP
*   and BP loads (A^2/Hz), and VREF (V^2/Hz).
xbias VDD 0 VDD VDD 0 0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB khn_bias
* the other bias outputs into diodes, as their blocks take them
xdsplit IB_SPLIT IB_SPLIT 0 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
xdhpsum IB_HPSUM IB_HPSUM 0 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
xcore VDD 0 X1 C1B LP BP VREF IB5 IB3 PD PDB khn_core
* held nodes: i(vX) is the current that the core drives into node X
ex1 hx1 0 VREF 0 1
vx1 X1 hx1 dc 0 ac 1
ex2 hx2 0 VREF 0 1
vx2 xcore.x2 hx2 dc 0 ac 0
ec1b hc1b 0 VREF 0 1
vc1b C1B hc1b dc 0 ac 0
* next stages
vilp LP lp_d 0
xlpd lp_d lp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vibp BP bp_d 0
xbpd bp_d bp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
* noise read-outs: 1 ohm current-controlled sources
hnx2 nx2 0 vx2 1
hnlp nlp 0 vilp 1
hnbp nbp 0 vibp 1
vdd VDD 0 {vdd}
.control
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
* each admittance to a file: frequency, real and imaginary parts
* drive X1
ac dec 20 1k 10meg
let y11 = i(vx1)
let y21 = i(vx2)
let y13 = i(vibp)
let y14 = i(vc1b)
wrdata ac_y11.txt y11
wrdata ac_y21.txt y21
wrdata ac_y13.txt y13
wrdata ac_y14.txt y14
* drive X2
alter vx1 ac = 0
alter vx2 ac = 1
ac dec 20 1k 10meg
let y12 = i(vx1)
let y22 = i(vx2)
let y22o = i(vilp)
let y23 = i(vc1b)
wrdata ac_y12.txt y12
wrdata ac_y22.txt y22
wrdata ac_y22o.txt y22o
wrdata ac_y23.txt y23
* drive C1B
alter vx2 ac = 0
alter vc1b ac = 1
ac dec 20 1k 10meg
let y1c = i(vx1)
let ycc = i(vc1b)
wrdata ac_y1c.txt y1c
wrdata ac_ycc.txt ycc
alter vc1b ac = 0
* noise of the held core (vx1 is only the nominal input that .noise asks for)
noise v(nx2) vx1 dec 10 100k 2meg
setplot previous
wrdata noise_x2.txt onoise_spectrum
noise v(nlp) vx1 dec 10 100k 2meg
setplot previous
wrdata noise_lp.txt onoise_spectrum
noise v(nbp) vx1 dec 10 100k 2meg
setplot previous
wrdata noise_bp.txt onoise_spectrum
noise v(vref) vx1 dec 10 100k 2meg
setplot previous
wrdata noise_vref.txt onoise_spectrum
echo "noise = done"
.endc
.end
