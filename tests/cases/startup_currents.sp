* Test circuit for the startup bench's measurement: the four IB_* reading sources carry known
* currents that depend on the bench's case parameters (ramp, vlow) and on the test's k, so that
* the least current lies in a known output and case. khn_bias and its loads are replaced.
.subckt stub a
rstub a 0 1k
.ends
xbias VDD stub
xloads VDD stub
vis nis 0 0
bis 0 nis i = 2.0u + 0.3u * ramp - 0.2u * vlow
vi5 ni5 0 0
bi5 0 ni5 i = 1.9u + 0.5u * ramp + 0.2u * vlow
vi3 ni3 0 0
bi3 0 ni3 i = 2.2u - 0.1u * ramp - 0.5u * k * (1 - ramp) * (1 - vlow)
vih nih 0 0
bih 0 nih i = 2.5u - 0.6u * ramp + 0.1u * vlow
