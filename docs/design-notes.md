# khn_biquad — design notes

One note per design failure met: symptom, cause, fix. Figures name the run that made them.

## Bench measurements

- **THD floor of −57 dB on an ideal circuit.** Symptom: the thd bench read −57 dB on ideal
  stand-in blocks (a development run outside the project). Cause: the Fourier window was not a
  whole number of periods on the 5 ns sample grid, so the 2.4 µA quiescent current leaked into the
  harmonic bins. Fix: the time step is a 400th of the period, the window is 10 whole periods on
  that grid, and the window's mean is removed first; the ideal floor is then −71 dB, and
  tests/test_bench_measures.py holds a known −40 dB third harmonic to 0.1 dB.
- **An X2 offset figure that vanished.** Symptom: the ac bench stopped with "no such variable"
  for x2_offset_mv. Cause: a vector made in the operating-point plot is not visible once `ac`
  makes a new plot. Fix: the figure is printed right after `op`.

## khn_bias

- **Core stuck at zero current.** Symptom: IB = 0 at every corner, NG ≈ 1.0 V, NC = 0. Cause: each
  cascode-bias branch ran through a cascode gated by the other's bias, so NC and PC held each
  other at zero. Fix: the NC and PC branches have no cascode (NC from a PG copy, PC from an NG copy).
- **Start-up failed at slow.** Symptom: IB = 0, NC = 0, the start-up node discharged. Cause: the
  kick only fed PG → NG; NG rose and ended the kick before the NC/PG loop conducted. Fix: kick both
  pairs (PG → NC and PC → NG) and end the kick only when both NG and NC are up.
- **DC path while disabled.** Cause: the start-up node was reset to VDD while EN = 0, leaving its
  kick device on against the power-down switches. Fix: hold it at VSS while disabled and lift it
  through a 0.15 pF cap_cmim from PDB's rise (this also covers a VDD ramp with EN high).
- **Trim step 4.4 % instead of 5 %.** Cause: each switch's on-resistance (≈ 330 Ω) subtracts from
  every step. Fix: switches four times wider (16u, 8u, 4u, binary-weighted); step 4.9 %, unit
  resistor re-centred to l = 6.68 µm for 2.00 µA.

## khn_split

- **Regulation loop latched off at the first operating point.** Cause: the PMOS level shift has
  its body on VDD, so its Vsg is ≈ 1.3 V, not 0.6 V, and the gain stage was far too strong. Fix:
  gain device 0.5u/32u (Vgs ≈ 1.45 V at 0.5 µA).
- **A second all-off state.** Cause: with less amplifier current the balance point fell below
  0 V. Fix: 0.5 µA in the gain stage, balance point V(IN) ≈ 0.2 V.
- **Phase margin 30°.** Cause: the first gain device's gate (≈ 0.22 pF) on the follower output
  made a second pole next to the input pole. Fix: a quarter of the area; margin 63° (stb, tt).
- **Mirror gain 0.65 at 500 kHz.** Cause: the cascode bias left the mirror input in triode. Fix:
  a longer cascode-bias diode (1u/80u), ≈ 0.7 V across each unit.
- **Output sinks in triode.** Cause: cascode bias too low. Fix: a 1u/40u diode puts the sinks'
  drains at ≈ V(IN), matching the input sink.

## khn_hpsum

- **XHP 109 mV above VREF.** Cause: the replica sink was in triode (body effect raises the PMOS
  threshold to ≈ 1.1 V). Fix: replica sink 4u/8u; offset 10 mV (hpsum_dc, tt).
- **3.3 µA drawn while disabled.** Symptom: idd_off 3330 nA at tt (supply bench). Cause: the
  clamp's gate node B floated high in power-down, so the clamp fed the XHP pull-down switch.
  Fix: B is pulled to VSS on PD; idd_off 2.0 nA at tt and 2.9 nA at fast (supply bench).

## khn_ota5 and khn_ota3

- **O_INT output resistance 200 MΩ (target ≥ 400 MΩ).** Cause: short 0.5u/1u cascodes. Fix:
  1.5u/3u cascodes on O_INT only; 717 MΩ, at +0.85° of phase lag.
- **khn_ota3 DC residue σ 136 nA over 30 samples.** Cause: the DC added to the mirror diodes came
  from two separately mirrored sources whose errors don't cancel. Fix: one device carries the DC
  from the PMOS diode node to the NMOS diode node; σ 89 nA and 4 µA less supply.
- **Q 2.07 at tt with b11 = 1.35.** Cause: the loop's excess phase (≈ 9.6° from the two OTAs'
  lags at 500 kHz) needs b11 = 1 + Q·φ ≈ 1.38. Fix: O_FB and O_HP of khn_ota5 at 28 units of 20
  (b11 = b14 = 1.40); Q 1.97 (ac, tt).

## Whole circuit

- **f0 467 kHz and BP(5k) −45.38 dB at first integration.** Cause: the cap_cmim units
  (25 µm) plus the nodes' device and wire capacitance. Fix: units of 24.3 µm; f0 493 kHz,
  BP(5k) −45.86 dB (ac, tt).
- **Supply bench stopped with 'timestep too small'** in the bias core after EN at tt. Fix: a
  50 ns maximum step.
- **Disabled operating point by the transient fallback, and gmin read as leakage.** Symptom: the
  supply, thd and ping benches (EN low at the operating point) converged only by ngspice's
  transient fallback, and idd_off read 2.0 nA at tt. Cause: ngspice's default gmin (1e-12 S on
  every junction) at 3.3 V is itself about 2 nA, and with nearly every device off it dominates the
  disabled circuit. Fix: gmin = 1e-15 S in the configuration's options; the operating point
  converges directly and idd_off reads 0.06 nA at tt, 2.9 nA at fast (supply bench).
