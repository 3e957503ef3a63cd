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

- **A positive-feedback loop read as a 246° margin.** Symptom: with the sign of the second
  stage of tests/cases/stb_loop.sp reversed, the stb bench printed split_pm_deg = 246, which meets
  the 60° row. Cause: the margin was 180° plus the phase at the crossover, with no check of the
  loop's sign and no wrap. Fix: no margin (−999) unless the loop gain is positive at 1 kHz, and the
  margin is wrapped into (−180°, 180°]; the reversed case is a test.
- **A branch that never turned on passed the wake bench.** Symptom: with the OTA3 tail of
  tests/cases/wake_steps.sp never switched on, wake_us read 4.01. Cause: a current that stays near
  zero never leaves ±1 % of its final value. Fix: each final value must also lie within ±10 % of
  the same current at the enabled operating point, else wake_us = 999; the dead branch is a test.
- **A slow tail passed the wake bench.** Symptom: with a 3 % tail of I(VDD) with a 200 µs time
  constant in tests/cases/wake_steps.sp, the wake bench of commit b52c16b read wake_us = 1.0, and
  with the BP reading source removed it still printed wake_us = 1.0. Cause: each final value was
  the mean over the last 10 µs before the next edge, which the tail had already reached to within
  0.4 %; a quantity that could not be read left the previous one's result in place. Fix: each
  final value is the quantity's value at the enabled operating point, judged at ±1 % (VREF, a
  voltage, likewise); a missing quantity or a run that stops before 170 µs prints no wake figure
  and exits with an error. The tail, an exponential of known settling time, both orders of the
  two wakes, a dead branch, a short run and a missing quantity are tests. On the circuit the
  figures did not move (9.74, 11.47 and 8.44 µs at tt, slow and fast; `signoff sim
  signoff/khn_biquad.toml wake --corner tt,slow,fast --samples 0` on commit ca35c0f): it has no
  slow tail.
- **THD measured off f0.** Symptom: the thd bench drove 494 kHz at every corner. At slow, where f0
  is 445.71 kHz, the BP fundamental read 0.884 µA and THD −39.90 dB; at slow's own f0 they read
  0.966 µA and −38.62 dB (ngspice on the slow run's deck of commit ca35c0f with the tone set to 494 kHz, and `signoff
  sim signoff/khn_biquad.toml thd --corner tt,slow,fast --samples 0` on commit ca35c0f). Cause: a
  fixed tone frequency. Fix: an .ac run finds the BP peak first, and the tone and the Fourier sums
  use that f0, with the time step a 400th of its period; the bench prints thd_f0_khz, and the
  test's stand-in gives its known harmonics only at its own f0 (380 and 620 kHz).
- **A run-length check passed on a vector of another plot.** Symptom: while the thd bench was
  written, its check that the transient reached its stop time passed a run of the stand-in.
  Cause: the stop time was a vector of the .ac plot; ngspice's `if` on an expression that names a
  vector missing from the current plot prints an error and takes the false branch. Fix: every
  vector that a check reads is made in the plot that it checks, and each read vector starts as a
  two-point placeholder, so that a missing one is seen by its length; the tests stop the run
  inside the Fourier window.
- **A figure promised and never printed.** Symptom: the noise bench's header named bp_gain_f0_db,
  which no line printed. Fix: an .ac run prints the gain from Isig to the noise output at
  500 kHz (0.30, −0.84 and −0.15 dB at tt, slow and fast; `signoff sim signoff/khn_biquad.toml
  noise --corner tt,slow,fast --samples 0` on commit ca35c0f); its test reads a known gain
  through one pole.
- **The supply-rejection test expected the wrong sweep points.** Symptom: the psrr test put the
  worst of a 300 kHz band-pass at 295.12 kHz where the bench read 295.65 kHz. Cause: ngspice 45
  spreads a decade sweep's points evenly on log f from end to end (331 points from 1 kHz to
  2 MHz, both ends included), not at the start times powers of 10^(1/100). Fix: the test uses the
  same spread.

- **The crossings record lost the model's agreement figures.** Symptom: doc/crossings.md's
  model table stopped at noise_vn2_na, without f0_err_pct and the other differences (a
  `make crossings` run on commit 01187dd). Cause: tools/crossings.py read the figures from
  signoff's one-line summary of each run, which shortens a long list ('and 12 more'). Fix: it
  reads every 'name = number' line of the run's own log.

- **A loop name compared as a vector.** Symptom: the stb bench with both loops stopped with
  "vector split is not available". Cause: ngspice's `if $loop eq 'split'` compares vectors, not
  words. Fix: the loops' ports and sources are indexed lists, taken by the loop's number.
- **Device names cut to 21 characters.** Symptom: the first saturation scan found 210 devices
  in a circuit of about 600; inner devices shared one name. Cause: ngspice's `show` prints each
  device name in a fixed column. Fix: tools/margins.py builds each device's full name from the
  netlist's hierarchy and reads vds, vdss, vgs and ids one device at a time.
- **The start-up ramp stopped at slow.** Symptom: startup gave no figure at slow, "timestep too
  small" 476 µs into the 1 ms supply ramp (1.43 V), with the new khn_hpsum and khn_split as loads.
  Fix: the ramp case steps at most 20 ns (0.1 µs before); the case takes about 7 minutes at slow.
- **A planted slip that left the layout unbuilt.** Symptom: the fault with C1's plate on VSS
  passed unnoticed; the layout script had stopped on the C1B spine, which nothing reached, and
  the run used the GDS already there. Fix: a port that nothing inside reaches is a stub at the top
  edge, and `make layout` deletes the GDS first and fails when Magic writes none.

## Model

- **The core's block run read gm 16 % low.** Symptom: gm1 8.36 µS and gm2 9.56 µS in the model's
  core run at tt, against 9.90 and 11.33 µS later; the model's f0 came out near 405 kHz against
  the transistors' 497 kHz. Cause: the deck tied TRIM2..0 to VSS, trim code 000, where the bias
  is about 16 % lower than at the untrimmed code 100. Fix: the block decks drive code 100 as the
  fixture does.
- **0.02 dB and 0.1 % of error on the ideal loop.** Symptom: the model's test of the unit-gain
  KHN read HP(5k) −79.984 dB for −80 dB, and f0 0.12 % low with C2 doubled. Cause: the responses
  were interpolated linearly in log f, which bends the g + jωC of a node between samples. Fix:
  linear in f between samples (exact for g + jωC); the model's f0 at tt moved from 496.40 to
  496.64 kHz against the transistors' 496.95 kHz.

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

- **VREF outside its contract over the crossings.** Symptom: VREF 1.350 to 1.725 V over the
  crossings against the 1.4 to 1.7 V that the blocks take (review runs). Cause: VREF was a diode
  level of the bias core, so it carried the transistors' process and temperature spread. Fix: VREF
  is a 31/66 rppd divider of VDD with a 1 pF filter: 1.409 to 1.691 V at every crossing.
- **Bias core in its zero state at ff, 85 °C, 3.0 V.** Symptom: every bias current near zero at
  the operating point with the divider VREF. Cause: ngspice's transient operating point ramps the
  sources over too short a time for the start-up circuit's kick. Fix: the configuration's
  `optran 1 1 1 100n 60u 20u` ramps the supplies over 20 µs and runs 60 µs.

- **The operating point only through the transient fallback.** Symptom: with khn_core from its
  schematic, `signoff sim signoff/khn_biquad.toml ac --corner tt --samples 30 --schematic -j 2`
  on commit b52c16b reached the operating point of all 31 runs only by ngspice's transient
  fallback (dynamic gmin, true gmin and source stepping failed), and in 14 of the 30 samples the
  .ac analysis's own operating point then failed ("Transient op failed, timestep too small",
  every node of khn_bias at -nan); sample 7 printed an f0 of 2874 kHz. Cause: gmin stepping puts a
  conductance on every node and lowers it step by step, and the divider VREF (0.8 MΩ, 66 units in
  a chain) stayed far below its level while the bias core and the OTAs were already biased. With
  30 nS on every node (`.option gshunt=3e-8` on the nominal run's deck) VREF read 0.30 V, NG 0.98 V, X1
  0.29 V and X2 2.65 V. Below about 0.6 V of VREF the KHN loop has a second, latched state
  (khn_ota5 cut off, X2 floating high, khn_ota3 pulling X1 low): a DC sweep of an ideal VREF from
  0 V up gives X1 = 0.65 V at VREF = 0.2 V, from 1.6 V down 0.20 V. The stepping follows the
  latched state and fails where it ends. With an ideal VREF source, or with khn_ota5's INN on an
  ideal source, dynamic gmin stepping converged; a divider of two long resistors still failed,
  and so did a VREF fed from the bias but drawn as 59 short rppd units (at 100 nS a node, VREF
  0.81 V, X1 0.55 V, X2 2.35 V). Fix: VREF from a copy of the bias current into a Vgs multiplier,
  each of its three resistors one long rppd, so that VREF rises with the bias currents under the
  stepping (1.71 V at 100 nS a node). The same command on the cells of b52c16b with khn_bias of
  commit cc4d728 reaches both operating points of all 31 runs by dynamic gmin stepping, from the
  schematic and, after `make layout`, from the layout (1 min 38 s against 10 min 9 s); without the
  configuration's `optran` line the 31 runs and ac, supply, wake, ping and startup at tt, slow and
  fast converge the same way, with the same figures.
- **The zero-current state was an operating point.** Symptom: khn_bias alone with diode loads at
  fs, −40 °C, 3.6 V (a characterisation deck with the configuration's options): gmin and source
  stepping failed, and the transient fallback, with its 20 µs supply ramp, ended with every copy
  of the bias current near zero. Cause: the start-up node ST has no DC path while the
  core is off (it is lifted only through CS), so the zero state is a DC solution. Fix: a static
  pull-up MSU with its gate on VREF under two PMOS diodes: 0.2 to 59 nA while VREF is at VSS,
  against pA of leakage, and about 1 nA at most once VREF is up, so that MS2A/MS2B, which then
  hold ST low, stay under the margins bench's 10 nA.
- **VREF spread over the crossings.** Symptom: a diode plus I·R, with any of 20 NMOS diode sizes
  from 0.5u/2u to 8u/20u and the resistor set for 1.55 V at tt, spans 1.48 to 1.66 V at the
  corners but at best 1.34 to 1.84 V over the crossings (characterisation decks of khn_bias at each
  corner). Cause: I·R goes as 1/(K·R); in this kit ss raises Vth and lowers K, so both terms rise
  together, and bcs passives raise I·R further; only temperature moves them apart. Between ss with
  bcs passives and ff with wcs passives at 85 °C each term moves by about ±9 to 10 %, against the ±9.7 %
  that 1.4 to 1.7 V allows. Fix: a Vgs multiplier (1.8 Vgs of a 2u/2u NMOS at 0.5 µA) plus I·R =
  0.33 V, the best mix found (a search over the multiplier's ratio, its current and the I·R term):
  1.398 to 1.699 V over the corners and crossings. The crossing ff, wcs, 85 °C, 3.0 V stays
  1.7 mV under 1.4 V (bias_dc, the runs of doc/blocks.md).
- **BP noise with a 1 pF VREF capacitor.** Symptom: 4.29 nA at tt with CV at 1 pF, against 3.74 nA
  with the divider (noise bench). Cause: the copy carries the bias core's current noise, and VREF
  moves by about 0.4 V per unit of relative current change, so the core's noise reaches both
  OTAs' INN. Above VREF's pole the noise goes as 1/(ωC) whatever VREF's impedance, so more current
  does not help: a 4 µA copy with the resistors quartered read 4.60 nA with 3 pF. Fix: CV 3.49 pF:
  3.65, 2.99 and 4.38 nA at tt, slow and fast against 3.74, 3.07 and 4.48 nA with the divider
  (`signoff sim signoff/khn_biquad.toml noise --corner tt,slow,fast --samples 0` on the cells of
  b52c16b, with and without khn_bias of cc4d728).
- **VREF 17 µs late after EN at slow.** Symptom: with CV at 3 pF, VREF came within 1 % of its
  level about 17 µs after EN at slow (bias_dc's deck with VREF sampled). Cause: only the 1 µA copy
  charged CV, and the multiplier's resistors took part of it. Fix: MSV precharges VREF from the
  start-up kick to about ST − Vth within 0.1 µs, and CS doubled to 0.30 pF lifts ST to 2.7 to
  2.9 V: 2.38, 8.36 and 3.51 µs at tt, slow and fast (bias_dc); the wake bench reads 8.43, 10.44
  and 7.99 µs on the same cells.
- **Mirror devices 77 mV into saturation at slow.** Symptom: MP1, MP2 and every PMOS copy 77 mV,
  the MN2 units 92 mV, at slow (operating point of a characterisation deck). Cause: the cascode
  biases left about 0.4 V across the mirror devices, too little at ss and −40 °C. Fix: MP7 1u/25u
  (PC at VDD − 1.59 V) and MN5 1u/48u (NC at 1.33 V): least margin 155, 130 and 121 mV at tt,
  slow and fast (MN2A, MP2, MN3) and 197 mV at ss, 85 °C, 3.0 V (bias_dc).
- **bias_dc read VREF before it had settled.** Symptom: vref_v 1.343 V at slow, where VREF ends at
  1.580 V. Cause: the figure was the mean over 10 to 12 µs after a 1 µs EN edge. Fix: every final
  value comes from the enabled operating point, and settling is judged against it over 30 µs.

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

- **Mirror pole 1.1 MHz against matching.** Symptom: each copy read 0.93 to 0.96 at 500 kHz,
  the whole IP's HP gain at 2 MHz was −4.2 to −5.7 dB (first full sign-off run) and σ(a2 − a1)
  was 0.17 % (split_dc, 30 samples). Cause: in the kit's mismatch model the width mismatch of
  the 1.4 µm units was the largest term, and the threshold term sets σ² ∝ (gm/ID) × pole / current:
  a plain mirror with a 4 MHz pole would need about 33 µA a branch. Fix: each mirror unit is an
  8u/2u PMOS over its own 200 kΩ rppd (1 µm wide; 0.5 µm doubled σ), 7 µA a branch, so the
  resistors set the ratio: pole 5.5 MHz, σ(a2 − a1) 0.062 % (split_dc, 30 samples). The cell
  now takes 24 µA, against 14 µA in the architecture's budget.
- **Mirror units in triode after the change.** Symptom: a1 = 0.78 at 500 kHz. Cause: the old
  cascode bias left 57 mV across each unit. Fix: the cascode bias is one resistor unit plus a
  1u/75u diode, about 0.4 V across each unit.
- **V(IN) moved with the bias current.** Symptom: 105 mV at slow, 378 mV at fast (limit 0.3 V),
  and an X2 offset of 27.6 mV at fast (first full run). Cause: the set point was Vgs(NMOS) −
  Vsg(PMOS follower), which moves with the bias current. Fix: IN and a 0.2 V set point (bias
  current into an 800 kΩ rppd) are each shifted by matched PMOS followers and compared by an
  NMOS pair: 199, 164 and 244 mV at tt, slow and fast (stb bench).
- **Phase margin 55° after that change.** Cause: the new pair's gate and its mirror load added
  poles near 5 MHz. Fix: pair 0.5u/16u, loads 1u/5u: 71 to 73° (stb, three corners).
- **59 nA (122 nA at fast) while disabled.** Cause: the unbiased follower outputs floated to
  0.89 V and held the comparing pair on. Fix: both follower outputs are pulled to VSS on PD;
  0.44 nA at fast (split_dc).

- **Copy cascodes out of headroom at 3.0 V and 85 °C.** Symptom: HP(5k) −57.2 dB at ss, typical
  passives, 85 °C, 3.0 V (−76.4 dB at 3.1 V); the copy cascodes MAC/MBC kept 0.10 V. Cause: 2.39 µA
  of bias there dropped 0.85 V across each 200 kΩ unit, and VREF was 1.725 V; split_dc fixed IB at
  2 µA and the outputs at 1.5 V, so it could not see this. Fix: 4 µA a branch over 0.4 V of
  degeneration and wide-swing cascodes held at least 110 mV into saturation; split_dc sweeps IB
  1.4 to 2.9 µA and the outputs 1.3 to 1.85 V.

The notes below are from the revision for supply rejection and headroom. "split_dc" and the
whole-circuit benches are `signoff sim signoff/khn_biquad.toml BENCH --corner tt,slow,fast
--samples 0` (and `signoff sim signoff/crossings.toml split_dc --corner ss_typical_hot`) on
commit e246924, with build/netlists/khn_hpsum.spice replaced by the rough transistor stand-in of
the new khn_hpsum; "without X" is ngspice on that run's tt deck with one element changed. The
figures before the revision are the psrr deck at tt of the same command on commit 31f4780, with
reads added.

- **VDD ripple on IN through the set point.** Symptom: V(IN) 0.12 V/V at 1 MHz and 0.13 V/V at
  2 MHz; the splitter put 3.5 µA/V into X1 at 2 MHz, and HP read 3.2 µA/V there. Cause: the
  followers' n-wells sat on VDD, so the body effect put 0.33 V/V on LS and LSR; the set-point
  follower's gate capacitance carried LSR's ripple back onto VR, an 800 kΩ node (0.16 V/V at
  2 MHz), and the loop made IN follow VR. Fix: each follower in its own n-well on its source, and
  a 1.2 pF cap_cmim on VR. With the wells on VDD again, V(IN) reads 20.7 mV/V at 235 kHz and
  OUT1 0.11 µA/V at 2 MHz; without the capacitor 23 mV/V and 0.37 µA/V.
- **No headroom for the NMOS pair.** Symptom: with the followers' wells on their sources, LS sits
  at V(IN) + 0.6 V, about 0.8 V, below the NMOS pair's Vgs of 1.02 V at tt. Fix: a PMOS pair with
  its n-well on the tail, on an NMOS mirror; LBA's loads are then NMOS, whose junctions sit on VSS.
- **PG reached IN through the common gate.** Symptom: with VR held still (an ideal 10 nF on VR in
  the deck of commit 31f4780), V(IN) still read 32 mV/V at 2 MHz. Cause: PG follows VDD, and MNCG's drain conductance and Cgd sat on it. Fix:
  a cascode MNCC on MNCG's drain, its gate on two NMOS diodes from VSS. Without it OUT1 reads
  0.41 µA/V and V(IN) 10 mV/V at 2 MHz.
- **The mirror's own ripple on OUT1.** Symptom: with IN quiet, OUT1 still carried VDD ripple
  that rose with frequency. Cause: the cascode gate VCPF was filtered to VSS, so PA stood still while PG
  followed VDD, and the copy units' Cgd carried PG − PA onto OUT1 (it reaches OUT1 twice: once
  directly and once through the input diode that supplies it); and the unit sources lagged VDD
  through the substrate capacitance of their 1.2u × 936u rppd. Fix: VCP follows VDD, decoupled to
  it by a PMOS gate (MCP), with narrow, short cascodes (8u/0.5u) whose Cgd and drain junction on
  X1 are small; 100 kΩ units 0.5u × 195u. OUT1 reads 0.048, 0.049 and 0.053 µA/V at tt, slow and
  fast (split_dc), at most 0.061 µA/V over the 13 crossings; without MCP 0.11 µA/V, with
  1.2u × 468u units 0.094 µA/V at 2 MHz.
- **Input sinks under 100 mV of Vds − Vdsat.** Symptom: MNS 71, 62 and 90 mV at tt, slow and fast
  and 88 mV at ss, 85 °C, 3.0 V (split_dc on this revision's table with its bias units at 16u/8u
  and RVR at 1540u: `python3 tools/schgen/khn_split.py wn=16u ln=8u lvr=1540u`). Cause: the sinks sit at V(IN), 0.16 to 0.24 V, and a weak-inversion Vdsat is about
  5 kT/q (126 mV at 27 °C for a 16u/8u unit at 0.5 µA). Fix: every NMOS bias unit 32u/4u (W/L 8,
  109 mV at 27 °C) and the set point 12 % higher (RVR 1720u): V(IN) 0.19, 0.23, 0.28 and 0.27 V,
  least margin 108 mV (MNS at slow); V(IN) 0.19 to 0.29 V over the crossings. The set point, an
  I·R of the constant-gm bias, rises with temperature as Vdsat does. Over 30 mismatch samples at
  tt (`--samples 30`) the least margin spans 99 to 137 mV, V(IN) has a sigma of 10 mV (the bias
  current's and the PB branch's mismatch) and OUT1's DC residue one of 28 nA.
- **Mirror cascodes in triode at fast.** Symptom: with the narrow cascodes, MP1C fell into
  triode at fast while the units kept ample margin. Cause: a long VCP diode in strong inversion
  gains Vsg from slow to fast (hot, low mobility) while the weakly inverted units lose it. Fix: the
  VCP diode is a replica of the cascodes at their current density (1u/0.5u at 0.5 µA) over a
  1 MΩ RVC, so that P1 and PA sit near SVC: the units keep 139 to 185 mV and MP1C 205 to 527 mV
  at tt, slow and fast.
- **HP at 2 MHz near its limit.** Symptom: without RZ, hp_2m_db 1.97 dB at fast (limit 2 dB) and
  a1 at 2 MHz 1.13 times a1 at 5 kHz. Cause: the input current peaks at 2 MHz, where the input is
  inductive against the sensor's 2 pF; the old mirror's roll-off had hidden it. A pole in the
  mirror instead, on PG to VDD or on CG to VSS, raised OUT1's ripple: the first takes VDD ripple
  into the mirror's input, the second upsets the cancellation of IB's ripple between MNS and MO1.
  Fix: a zero in the regulation loop (RZ, about 230 kΩ in series with CL), so that the loop gain
  flattens near 1 above 1.5 MHz and the input stays resistive: a1 at 2 MHz 1.06 times a1 at
  5 kHz, hp_2m_db 1.13, 0.60 and 1.38 dB at tt, slow and fast; the loop's phase margin 109, 108
  and 107 degrees (stb), gain margin about 18 dB at tt (the loop gain of that run's tt deck).
- **The IP's supply rejection is set outside the splitter.** Symptom: psrr reads 1.40, 1.86 and
  1.59 µA/V on BP and 3.56, 4.59 and 4.16 µA/V on HP at tt, slow and fast, against 1.17, 2.22 and
  1.30 and 3.24, 5.03 and 3.58 µA/V before; HP's worst moved from 2 MHz to f0 at tt and fast. Cause: the
  splitter now puts at most 0.058 µA/V into X1 (0.039 at 500 kHz), against 3.5 and 0.53 µA/V
  before, whose phase had partly cancelled the other paths. With VREF held still (an ideal source
  in the tt deck) BP still reads 1.38 µA/V at 2 MHz and HP 0.84 µA/V at 500 kHz: khn_ota5's BP
  output and the X1 ripple of the other blocks; at slow the stand-in khn_hpsum's weak loop leaves
  X1 at 0.23 V/V. Fix: none in this cell; the rows need VREF referenced to VSS, and the core's and
  khn_hpsum's own rejection.

## khn_hpsum

The sense stage under C1 (a regulated PMOS common gate on C1B). Figures in these notes come
from development runs outside the project (scratch decks of the cell with khn_bias at tt) unless
they name a run of hpsum_dc.

- **0.96 µA/V of HP current per volt of VDD ripple at 2 MHz.** Symptom: the first cut read
  0.21 µA/V at 500 kHz and 0.96 µA/V at 2 MHz, rising with frequency, against 0.2 µA/V for the
  whole circuit. Cause: the DC source's gate PBIAS lagged VDD by a few mV per volt. PBIAS is a
  diode-connected node, and VSS-side capacitance on it (the sink cascode's drain, the tail's and
  the ready copy's gate-drain capacitance, a few fF) draws s·C·v through the diode's 1/gm. The
  16:1 ratio of the DC source to its diode multiplies that current. Fix: the tail, the cascode
  bias and the ready copy moved to a second diode branch (PTAIL, PCASC), the sink cascode to
  0.5u/0.5u, and the DC source's gate behind a 0.5 MHz low-pass (RF, CF to VDD): 0.021 µA/V at
  tt, slow and fast (hpsum_dc; doc/blocks.md, khn_hpsum on its bench).
- **A filter that made the ripple worse.** Symptom: 3.4 µA/V at 500 kHz with the low-pass in
  place. Cause: its resistor was a long PMOS with the gate on VSS, and that gate capacitance
  (about 0.25 pF) tied the filtered node to VSS. Fix: an rppd resistor with its body on an n-well
  at VDD, and the MIM plate of CF on VDD.
- **The ripple path through PDB.** Symptom: 25 nA/V at 2 MHz with khn_bias on the bench's
  separate supply, 18 nA/V with PDB riding on the cell's VDD. Cause: the PMOS power-down switches
  couple their gate (PDB) into the bias nodes; on a quiet bench supply PDB stood still while VDD
  moved. In the chip PDB is an inverter output on VDD. Fix: the bench drives PDB as khn_bias's
  level plus the ripple of the cell's VDD (EPDB).
- **Hold released before the DC source was up.** Symptom: C1B rose to 1.94 V, 0.4 V above VREF,
  after a release 0.8 µs after EN at tt, and the common gate carried no current until then.
  Cause: the ready copy hung on the tail's diode, which needs only IB, while the PBIAS branch's
  sink cascode sits on VREF, which was still at 0.78 V. Fix: the ready copy on PBIAS, so that the
  release waits for IB, VREF and the DC source. C1B now rises after the release without
  overshoot (hpsum_dc; doc/blocks.md, khn_hpsum on its bench).
- **Cascode of the DC source near triode.** Symptom: MPSC kept 76 mV of Vds − Vdsat at slow with
  IB 2.9 µA and VREF 1.7 V, while MPS kept 720 mV. Cause: the stacked diode that sets PCASC
  (1u/1u) dropped too much. Fix: MPCS 4u/0.5u: MPS and MPSC each keep over 200 mV over that sweep.
- **100 kHz noise of 83 to 92 nV/√Hz.** Symptom: with a 1u/1u mirror load the input-referred
  noise rose at 100 kHz (53 nV/√Hz at 1 MHz). Cause: flicker noise of the small mirror. Fix: the
  mirror at 1u/2u: 57 nV/√Hz at 100 kHz and 47 at 1 MHz at tt with VREF held quiet; the
  compensation capacitor grew from 12 to 14 µm to keep the margin above 63° at fast with 0.5 pF
  on C1B. The reference is not in these figures: khn_bias's divider VREF (about 116 nV/√Hz below
  its 190 kHz pole) appears on C1B one to one, so the VREF that replaces it must be quieter.
- **A 2f0 figure that took in the burst.** Symptom: the 1 MHz component of C1B and the C1
  current read 18 % high. Cause: ten periods of 500 kHz are 20 µs, and the window from 30 µs ran
  into the 5 µA burst at 40 µs. Fix: five periods, 26 to 36 µs, inside the 2.2 µA tone.
- **A noise figure that read -1.** Symptom: vn_nv = -1 in the whole bench, correct in a deck with
  the noise run alone. Cause: ngspice numbers plots across the run (noise4 here), so
  `setplot noise1` failed silently and the interpolation found no frequencies. Fix: `setplot
  previous` after the noise run, and the Tian plots named from `$curplot`.
- **A stand-in device that ignored its selection.** Symptom: the least-margin test's worst-last
  case read 496 mV where its selected device sat at 0.23 V. Cause: in an ngspice B-source,
  `sat_device == 15` did not compare as written. Fix: `abs(sat_device - 15) < 0.5`.
- **A bench title that failed every test.** Symptom: each hpsum_dc test failed though every
  figure matched. Cause: the title named the "2f0 error", and ngspice echoes the title, which the
  tests read as an error. Fix: the title says "C1B at 2f0".

### The XHP summing stage (replaced)

The notes below describe the stage that held XHP at VREF by a replica-biased common gate, before
HP was taken from C1's own current.

- **XHP 109 mV above VREF.** Cause: the replica sink was in triode (body effect raises the PMOS
  threshold to ≈ 1.1 V). Fix: replica sink 4u/8u; offset 10 mV (hpsum_dc, tt).
- **3.3 µA drawn while disabled.** Symptom: idd_off 3330 nA at tt (supply bench). Cause: the
  clamp's gate node B floated high in power-down, so the clamp fed the XHP pull-down switch.
  Fix: B is pulled to VSS on PD; idd_off 2.0 nA at tt and 2.9 nA at fast (supply bench).

- **Replica sink in triode at ff, −40 °C, 3.6 V.** Symptom: MNR at 0.02 V of margin, XHP 98 mV
  above VREF (review runs). Cause: the strongly inverted replica needed more Vds than the cold,
  fast corner left. Fix: a weak-inversion replica and the HP DC at 3.4 µA: XHP within ±30 mV of
  VREF over hpsum_dc's sweep.

## khn_ota5 and khn_ota3

- **O_INT output resistance 200 MΩ (target ≥ 400 MΩ).** Cause: short 0.5u/1u cascodes. Fix:
  1.5u/3u cascodes on O_INT only; 717 MΩ, at +0.85° of phase lag.
- **khn_ota3 DC residue σ 136 nA over 30 samples.** Cause: the DC added to the mirror diodes came
  from two separately mirrored sources whose errors don't cancel. Fix: one device carries the DC
  from the PMOS diode node to the NMOS diode node; σ 89 nA and 4 µA less supply.
- **Q 2.07 at tt with b11 = 1.35.** Cause: the loop's excess phase (≈ 9.6° from the two OTAs'
  lags at 500 kHz) needs b11 = 1 + Q·φ ≈ 1.38. Fix: O_FB and O_HP of khn_ota5 at 28 units of 20
  (b11 = b14 = 1.40); Q 1.97 (ac, tt).

- **BP noise 8.32 nA (limit 6 nA).** Symptom: noise bench, tt. Cause, from a per-device
  breakdown of the .noise run: the bias core's noise reached BP mostly through VREF (a 1 µA NMOS
  diode) into both OTAs' INN, and khn_ota5's NMOS mirror diodes were fed at a quarter current and
  copied ×4. Balancing O_BP with a separate noiseless DC source, tried in an edited copy, raised
  the noise to 8.78 nA, so the unbalanced O_BP was not the main path. Fix: a 3 pF cap_cmim on
  VREF (gates only; pole near 200 kHz; wake 11.1 → 11.9 µs) and khn_ota5's NMOS diodes fed 1:1 at
  2 µA: 4.58 nA (noise bench, tt), +2.6 µA of supply.
- **Q 1.80 after that change.** Cause: the 1:1 NMOS diodes raised the N-path pole, so the excess
  phase that b11 cancels got smaller. Fix: O_FB and O_HP of khn_ota5 at 26 units of 20
  (b11 = b14 = 1.30): Q 1.98 at tt (ac).
- **A filter on the bias core's PG node stopped the start-up.** Symptom: every current near zero,
  wake 60 µs. Cause: the filter capacitor, still at VDD after the start-up kick, fed charge back
  into PG and returned the core to its zero state. Fix: no filter on PG; the VREF capacitor does
  the job.

The notes below are from the redesign of both OTAs for matching. Figures are `signoff sim` runs
of ota5_ac, ota3_ac and ac at tt unless they name other corners; σ figures are 30 fixed-seed
samples unless they say 100.

- **Q spread under mismatch.** Symptom: bp_q 1.805 to 2.172 over 30 samples at tt (σ 4.7 %) and
  an O_FB DC residue of σ 210 nA. Cause: OTA5's mirrors were 0.5u/1u units at 0.1 µA, in weak
  inversion, and every m-copy of one instance shares one width draw (3 nm on 0.5 µm), so σ(b11)
  was 3.9 %. Fix: every mirror a multi-finger device of identical fingers at 2 µA a diode, written
  with ng as it is drawn (0.5u/2.5u PMOS, 0.5u/8u for N(A), 0.5u/3u for N(B)): σ(b11) 0.81 %,
  σ(Q) 2.0 %, O_FB residue σ 77 nA.
- **Q moved by the larger mirrors' lag.** Symptom: with 0.5u/3u and 0.5u/6u fingers everywhere,
  O_INT's lag at 500 kHz rose from 2.3° to 6.0° and Q ran from −6 % at slow to +9 % at fast around
  tt. Cause: a lag φ in the integrator loop moves Q by about Q·φ, 3.5 % a degree, and the lag grows
  with f0, which the MIM corner moves by ±20 %. Fix: only the nodes of the integrator loop (both P
  diodes and N(B)) are short; N(A) drives only the damping and HP outputs, where a lag shifts f0
  slightly and Q hardly, so its fingers are long for b11's match.
- **Every mirror at the edge of saturation after the change.** Symptom: 20 to 40 mV of margin, the
  O_INT mirrors in triode (gm 7.4 µS, Rout 92 MΩ). Cause: the cascode biases were set for the old
  units, and the long O_INT cascodes had a higher Vgs. Fix: VCP and VCN diodes for 0.4 V across the
  mirrors, O_INT cascodes at the W/L of the others: gm 11.3 µS, Rout 1.9 GΩ.
- **OTA5's O_BP copy out of headroom when hot.** Symptom: 3 mV of margin at ff, 85 °C, IB 2.4 µA.
  Cause: the BP load diode holds O_BP near 0.8 V, too low for a cascode under N(B). Fix: no cascode
  on that copy; the load's 50 kΩ makes its Rout moot. Least margin in ota5_ac 52 to 85 mV over the
  corners and IB 1.5 to 2.4 µA.
- **OTA3's A-side diode cascode in triode (MPAC, 46 mV against 153 mV).** Cause: one VCP served the
  A-side mirrors and the B-side array, whose devices have Vsg 0.3 V apart. Fix: a cascode bias for
  each side, VCPA and VCPB; least margin in ota3_ac 65 to 148 mV at tt, slow and fast.
- **OTA3's MX replica sink in triode at 3.0 V and 85 °C.** Cause: the replica stack (a DB unit and
  a copy of MX, both strongly inverted) needed about 2.7 V. Fix: MX at 12u/4u and its replicas at
  a lower Vsg: least margin 32 mV at ss, 85 °C, 3.0 V, IB 2.4 µA. MX feeds both diodes the same
  current, so an error in it moves their pole, not the outputs' DC.
- **b23/b21 set by the N array.** Symptom: σ(b23/b21) 0.22 % with 1u/16u N units. Cause, from runs
  with the kit's mismatch switched off on one array at a time (100 samples): 0.069 % with the N
  array ideal, 0.185 % with the P array ideal. MX takes part of DB's signal into NA, so the N path
  carries about 65 % of the output signal, and NMOS has the larger threshold coefficient (7 against
  4.5 mV·µm). Fix: N units 2u/16u (the width draw halved) and P units 3u/5u: 0.184 % (100 samples),
  at a cost of about 3° of lag on O_FB, which b11 absorbs.

The notes below are from the change to HP from C1's own current. Figures are `signoff sim` runs
of the margins bench on the schematics at tt, slow, fast and ss, typical passives, 85 °C, 3.0 V
(`signoff/crossings.toml`, corner ss_typical_hot), on the commits 755014d (headroom) and 96c3540
(Q), and of core_ac on the extracted core on 96c3540.

- **OTA tails in triode at ss, 85 °C, 3.0 V.** Symptom: both tails at −14 mV of Vds − Vdsat
  (margins bench; the review's runs read 27 mV). Cause: the tail, two fingers of the 2u/5u IB
  diode, needed 0.34 V of Vdsat, while VREF less the pair's Vgs left it 0.33 V. Fix: the IB
  diode, the tails and the IB-fed sinks four times wider (8u/5u): every OTA device keeps at least
  100 mV at all four corners.
- **OTA5's N(A) mirror at 60 mV of margin.** Symptom: MNFB 62 mV at ss, 85 °C, 3.0 V and MNA
  92 mV at tt; after a longer VCN diode, the N(B) diode cascode MNBC fell to 49 mV at fast.
  Cause: one VCN sets both the mirrors' Vds and their cascodes' Vds, and the 17-finger O_FB copy
  ran its 2-finger cascode at 1.7 times the diode cascode's density. Fix: VCN kept, the N(A) diode
  cascode 3 fingers and O_FB's cascode scaled with the copy (5), the N(B) cascodes one finger (a
  higher Vgs leaves more of NB's level to MNBC); VCP's diode 0.5u/7u and OTA3's VCPB diode
  0.5u/12u for the PMOS diode cascodes at fast.
- **Q 1.80 after O_HP and OUT2 left.** Symptom: core_ac read Q 1.80 at all three corners with
  b11 = 1.65. Cause: without the O_HP copies the NA and NB gate nets carry half the capacitance,
  so the loop's excess phase that b11 cancels fell. Fix: OTA5's feedback mirrors 15 P and 16 N
  fingers (b11 = 1.55): Q 1.96, 1.94 and 1.96 on the core alone at tt, slow and fast.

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
- **A figure named for DC that was read at 1 kHz.** Symptom: the test of the stb measurement on a
  known two-pole loop (tests/test_bench_measures.py) read 99.50 where the loop's DC gain was 100.
  Cause: the figure was |T| at the sweep's first point, 1 kHz, beside a 10 kHz pole. Fix: the
  figure is named split_t_1k, and the test expects |T(1 kHz)|.
- **f0 and BP(5k) at the edges of the crossings.** Symptom: f0 625.3 kHz at ff, bcs, −40 °C, 3.6 V
  and BP(5k) −44.04 dB at ss, wcs, 85 °C, 3.0 V (the review's runs). Cause: R·C spans 1.56 across
  the crossings while BP(5k) allows gm2/C2 only a ratio of 1.585; a series rhigh part to cancel
  rppd's +170 ppm/K would bring ±25 % of process spread with it. Fix: C1 and C2 each half cap_cmim
  and half sg13_hv NMOS gate capacitance, in the same 4:1 ratio, so Q stays set by a capacitor
  ratio; the MOS oxide moves 4 % against the MIM's 10 % in the corners' pairings. With OTA5's gm at
  0.88 of OTA3's (f0 down 6 %, gm2/C2 unchanged), f0 spans 406 to 569 kHz and BP(5k) −44.42 to
  −47.30 dB over the crossings (the crossing runs in doc/crossings.md name theirs).

- **BP THD 1.6 dB worse with the MOS halves of C1 and C2.** Symptom: BP THD −39.90 dB at slow
  and −41.60 dB at tt (full run on commit b4f62bf), where the all-MIM capacitors of commit ac41af1
  gave −41.53 dB at slow (thd at slow, same benches). Cause: the NMOS gate capacitance changes with
  the signal swing at X1 and X2, about 0.4 V above the NMOS threshold at slow. Fix: none yet; the
  MOS halves are what holds f0 and BP(5k) inside the crossings. The typical-corner stretch row is
  met; the own every-corner stretch row is listed unmet in signoff/pending.
- **Supply rejection 15 to 54 times the 0.2 µA/V target.** Symptom: the psrr bench reads
  3.47, 2.94 and 4.17 µA/V on BP (at 502, 448 and 551 kHz) and 9.08, 7.66 and 10.89 µA/V on HP
  (at 480, 427 and 538 kHz) at tt, slow and fast; at tt, 1 kHz gives 0.035 µA/V on BP and
  0.057 µA/V on HP, 2 MHz 0.44 and 3.63 µA/V (`signoff sim` of the psrr bench at tt, slow and
  fast on commit ca35c0f, with the bench added to a copy of the configuration; the figures at
  single frequencies and VREF's ripple from the tt deck with reads added). Cause: VREF is
  31/66 of VDD, 0.47 V per volt of ripple up to about 100 kHz (0.39 at 100 kHz, 0.06 at 1 MHz
  behind its decoupling); the loop carries VREF's ripple onto X1, and C1's charging current
  reaches BP and HP, largest near f0. Fix: none yet in this circuit; it needs VREF referenced
  to VSS and the gates of the PMOS cascodes on X1 decoupled to VSS.

The notes below are from the change to HP from C1's own current, with khn_core extracted; psrr
figures are `signoff sim signoff/khn_biquad.toml psrr --corner tt,slow,fast`, the fixed figures
from the full run on 5b27252 (the core's fix landed in dca8904), the others from scratch copies of
those runs' decks with wiring capacitors or devices taken out (outside the project).

- **HP and BP carried VDD ripple through the core's wiring.** Symptom: with the reworked splitter
  and the VREF referred to VSS, the psrr bench read HP 0.65 to 0.76 µA/V and BP 0.37 µA/V at
  2 MHz on the extracted core, against 0.21 and 0.12 from the schematics. Cause, from runs with
  the extracted wiring capacitors removed group by group (all of them: HP 0.09, BP 0.10 µA/V):
  the signal spines ran over the n-well, which is VDD (X1 to VDD 10.4 fF); OTA3's VGX, the gate
  of MX, had wiring to VSS-referred nets, so MX's Vsg carried the ripple into both of its
  diodes, which cancel at O_FB only at low frequency; OTA5's IB5 ran beside DA (5.5 fF), so the
  tail carried the ripple as a common-mode current that O_BP does not cancel; the VCN nodes ran
  beside the PMOS cascode biases (0.17 V/V at 2 MHz). Fix: the n-well stops short of the spines,
  VGX is held to VDD by a PMOS gate (0.35 pF), both VCN nodes are held to VSS by NMOS gates
  (0.9 pF), and IB5 and IB3 are quiet nets whose tracks lie at the channel's foot, a pitch from
  the others: BP 0.135 to 0.194 µA/V (met), HP 0.33 to 0.39 µA/V at tt, slow and fast.
- **HP's supply rejection near f0 still 0.33 to 0.39 µA/V.** Symptom: the psrr_hp row (at most
  0.2 µA/V) missed after the three attempts above (the splitter, VREF, the core's wiring).
  Cause, from the same kind of runs at 500 kHz, tt: VREF's 0.43 % of ripple reaches C1 through
  C1B, which khn_hpsum holds at VREF (an ideal VREF: 0.32 to 0.21 µA/V); the P diode nodes DA and
  DB of each OTA have unequal wiring to VSS-referred nets, so the ripple they take in is not
  common to the outputs (about 0.1 µA/V); the splitter's IN carries 6 mV/V into the sensor's
  2 pF (about 0.08 µA/V). A spine order that gave DA and DB alike neighbours made it worse (0.45
  µA/V), because the tracks in the rows dominate. Not fixed: the row stays on the pending list.
- **BP's THD at slow −38.1 dB.** Symptom: thd at each corner's own f0 (−40.5 dB at tt, where the
  specification's stretch row is met); the second harmonic dominates (11.4 nA against 946 nA at
  slow). Cause, from scratch copies of the slow thd deck (outside the project) with each block's
  output current read through 0 V sources and each block driven alone at the loop's own swing:
  khn_ota5's O_BP, which takes 1.6 times P(A) less 0.4 times N(B), carries the common-mode second
  harmonic of the mirror diodes' node currents that O_INT cancels (5.1 nA at BP); khn_ota3's
  O_FB, whose N(A) path crosses two nodes, one of them about 0.9 pF (6.4 nA); the BP load diode
  on the BP node (2.2 nA); the rest 0.6 to 1.9 nA each. A trial (O_BP as P(A) plus N(B) with the
  load's DC from a PMOS mirror of IB, khn_ota3's B side without MX, b11 at 13 and 14 fingers)
  reached −46.1, −42.8 and −49.6 dB at tt, slow and fast, but BP's supply ripple rose to 0.23 to
  0.29 µA/V: the DC mirror's gate, held to VDD by 2 pF, carried the ripple of about 25 fF of
  wiring to VSS-referred nets. It was not taken, because the psrr_bp row is met without it; a
  quiet VDD-referred gate for that mirror (an rppd low-pass over an n-well at VDD, or a bias line
  from khn_bias) would allow it. The own every-corner stretch row stays on the pending list.
- **Operating points in power-down by the transient fallback.** Symptom: signoff notes that the
  supply, ping and startup benches, which start with EN low, reach their first operating point
  only by ngspice's transient fallback at some corners and seeds. Cause: in power-down the nodes
  between two off devices (the splitter's common-gate cascode node, khn_hpsum's source cascode
  node) are defined only by junction leakage, and with gmin at 1e-15 S gmin and source stepping
  fail. The benches run 20 µs or more before they read a figure, and the enabled operating
  point of every seed converges by gmin stepping. Not changed.

## khn_core layout

Figures are from `signoff run signoff/khn_core.toml` (DRC, LVS) and the ac bench on the whole
circuit with the core extracted.

- **Gate contacts off their devices.** Cause: Tcl's expr divides integers as integers, so a width
  written as 5 gave a half-width of 2. Fix: every width is taken as a double before the geometry.
- **Metal4 end caps at Via3 (M4.c1).** Fix: each Metal4 spine runs 0.2 µm past its end vias;
  the 0.3 µm spines leave 0.05 µm at the vias' sides, which only the end cap rule forbids.
- **ThickGateOx narrower than 0.86 µm at the rings (TGO.f).** Fix: ring diffusion 0.4 µm, so the
  oxide around it is 0.94 µm wide.
- **Metal5 and TopMetal spacing in the capacitor row (M5.f, TM1.b, TM2.a).** Fix: bottom plates
  0.6 µm apart, TopMetal1 pads 1.64 µm from the top plates, TopMetal2 straps 2.0 µm wide.
- **Q rising on the extracted core.** Symptom: Q 2.16 at tt and 2.27 at fast with the core
  extracted (1.96 at tt on the schematic). Cause: the extracted wiring on OTA3's NA and DA nets and
  OTA5's mirror nets adds lag in the integrator loop. Fix: OTA5's feedback and HP mirrors 16 P and
  17 N fingers (b11 centred again): Q 1.956 at tt, 1.870 at slow, 2.055 at fast (ac on the
  extracted core).
- **VDD shorted to X1 after the supply cuts were doubled.** Symptom: LVS "the ports VDD and X1
  are shorted". Cause: the Metal3 pad of the 2 × 2 Via3 cuts, drawn just above each rail, reached
  the last track of the row above, which is X1's. Fix: the pad lies just below the rail, between
  it and its own row's devices.
