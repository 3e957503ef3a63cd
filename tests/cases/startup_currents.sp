* Startup bench stand-in
* Test circuit for the startup bench's measurement: the four IB_* reading sources carry known
* currents and VREF a known level, each set by the bench's case parameters (ramp, vlow, en0).
* khn_bias and its loads are replaced.
* Parameters, given by the test: na nb nc nd (A, the nominal currents of IB_SPLIT, IB5, IB3,
* IB_HPSUM at the enabled operating point), vnom (V, nominal VREF); fa1..fd3 (each current in case
* 1, 2, 3 as a fraction of its nominal), g1 g2 g3 (VREF in each case over its nominal);
* stop_case and stop_t (the case, 0 for the nominal operating point, that has no solution from
* stop_t on; -1 for none).
.subckt stub a
rstub a 0 1k
.ends
xbias VDD stub
xloads VDD stub
* the case in force: 0 for the nominal operating point (en0 = 1), else 1, 2 or 3
.param case_id={(1 - en0)*(ramp + 2*(1 - ramp)*vlow + 3*(1 - ramp)*(1 - vlow))}
.param s1={case_id > 0.5 && case_id < 1.5 ? 1 : 0}
.param s2={case_id > 1.5 && case_id < 2.5 ? 1 : 0}
.param s3={case_id > 2.5 ? 1 : 0}
.param s0={1 - s1 - s2 - s3}
vis nis 0 0
bis 0 nis i = na*(s0 + s1*fa1 + s2*fa2 + s3*fa3)
vi5 ni5 0 0
bi5 0 ni5 i = nb*(s0 + s1*fb1 + s2*fb2 + s3*fb3)
vi3 ni3 0 0
bi3 0 ni3 i = nc*(s0 + s1*fc1 + s2*fc2 + s3*fc3)
vih nih 0 0
bih 0 nih i = nd*(s0 + s1*fd1 + s2*fd2 + s3*fd3)
bvref VREF 0 v = vnom*(s0 + s1*g1 + s2*g2 + s3*g3)
rvref VREF 0 1meg
* In stop_case this source has no solution from stop_t on, so that run fails there.
bstop nstop 0 v = (abs(case_id - stop_case) < 0.5 && time >= stop_t) ? (v(nstop) > 0.5 ? 0 : 1) : 0
