* Test circuit for the psrr bench's measurement: ripple paths from VDD into the BP and HP reading
* sources, each the sum of a capacitor (its current rises as 2*pi*f*C), a conductance through a
* pole (flat, then falling above the pole) and a band-pass of Q = 1 (largest at its centre).
* Parameters, given by the test, for each output (bp, hp): c (F), g (S, below the pole), fp (Hz, the
* pole), k (S, at the centre), fc (Hz, the centre).
vibp nbp 0 0
cbp VDD nbp {c_bp}
xgbp VDD nbp pole_path g={g_bp} fp={fp_bp}
xkbp VDD nbp band_path k={k_bp} fc={fc_bp}
vihp nhp 0 0
chp VDD nhp {c_hp}
xghp VDD nhp pole_path g={g_hp} fp={fp_hp}
xkhp VDD nhp band_path k={k_hp} fc={fc_hp}
* g*V(VDD)/(1 + jf/fp) into out
.subckt pole_path VDD out g=0 fp=1k
gin 0 n VDD 0 1m
gload n 0 n 0 1m
cn n 0 {1m / (2 * 3.141592653589793 * fp)}
gout 0 out n 0 {g}
.ends
* k*V(VDD)*H(f), H a band-pass of Q = 1 with unit gain at fc, into out
.subckt band_path VDD out k=0 fc=1meg
gin 0 n VDD 0 1m
gload n 0 n 0 1m
cn n 0 {1 / (2 * 3.141592653589793 * fc * 1k)}
ln n 0 {1k / (2 * 3.141592653589793 * fc)}
gout 0 out n 0 {k}
.ends
