* Bench fixture shared by the whole-circuit benches (architecture, section 5):
* the IP, the sensor on IN, each output into its next stage, and the static pins.
* The bench itself supplies the VDD source vdd, the EN drive en_drv and the signal into IN.
.include ../spice/khn_core.spice
.include ../spice/khn_biquad.spice
xdut VDD 0 EN TRIM2 TRIM1 TRIM0 IN LP BP HP khn_biquad
* Sensor (off-chip model): Isig is a Norton source from VSS into IN, with 1 Mohm || 2 pF.
rsens IN 0 1meg
csens IN 0 2p
* EN through 1 kohm (the bench's en_drv source has 10 ns edges).
ren en_drv EN 1k
* TRIM at code 100 (the untrimmed design) through 1 kohm.
vtrim2 trim2_drv 0 {vdd}
rtrim2 trim2_drv TRIM2 1k
vtrim1 trim1_drv 0 0
rtrim1 trim1_drv TRIM1 1k
vtrim0 trim0_drv 0 0
rtrim0 trim0_drv TRIM0 1k
* Loads: each output drives a diode-connected sg13_hv_nmos (W 4 um, L 2 um) with a mirror twin
* into 1.65 V; the 0 V source in series with the diode reads the output current.
vilp LP lp_d 0
xlpd lp_d lp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xlpm lp_m lp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vlpm lp_m 0 1.65
vibp BP bp_d 0
xbpd bp_d bp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xbpm bp_m bp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vbpm bp_m 0 1.65
vihp HP hp_d 0
xhpd hp_d hp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xhpm hp_m hp_d 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vhpm hp_m 0 1.65
