# khn_biquad — review table

One row for each finding of the design review of the architecture (R1–R10), with the test or run
that shows it closed and its result. Runs: the sign-off run named in the README (commit ea363c7) unless a row names a block bench; block-bench figures are from `signoff sim` of that bench at the corners named.

| # | Finding | Test or run | Result |
|---|---|---|---|
| R1 | The stability rows could not be measured | khn_split has loop-break ports LBA/LBB, joined by the wire LB in khn_biquad; the stb bench breaks the loop there with Tian's double injection (two .ac runs) and prints split_pm_deg; row stab_split at tt, slow and fast | met: 70.7 to 73.0° |
| R2 | Sensor DC through 1 MΩ enters the loop | IN held near 0.2 V by a PMOS-sensing regulation whose set point tracks the bias; stb prints the IN level; ac prints x2_offset_mv, held by the project's row x2_offset (±20 mV) at every corner; row bp_5k | met: V(IN) 164 to 244 mV (stb, three corners); X2 offset 13.4 to 15.0 mV; BP(5k) −47.55 to −44.33 dB |
| R3 | The AP output had no real sink | O_AP goes to XAP, which khn_hpsum gives its own DC source and common gate into a dummy diode; VREF drives gates only; rows bp_q and bp_f0 at three corners | met: Q 1.89 to 2.12, f0 419 to 604 kHz. The note of VREF's AC level at f0 is not written yet |
| R4 | Excess phase cannot be absorbed in C1/C2 | khn_ota5's O_FB and O_HP at b11 = b14 = 1.30 (26 units of 20), O_BP b13 = 1, C1 = 8 units, C2 = 2 units; ac prints bp_q and bp_peak_db; row hp_5k | met at tt: Q 1.98, f0 498.8 kHz, BP peak +0.36 dB (ac, tt); HP(5k) −82.5 to −76.6 dB |
| R5 | The excess-phase budget was inconsistent | rows ring and bp_q at three corners | met: ring −86.2 to −68.2 dB; Q 1.89 to 2.12 (within ±7 % of 2 at slow; +5.7 % at fast) |
| R6 | Splitter input target infeasible | Rin ≤ 15 kΩ at 500 kHz: split_dc prints rin_kohm; rows stab_split and func_tt | met: Rin 6.2 to 6.4 kΩ (split_dc, three corners, IB from an ideal 2 µA source); func_tt +0.25 dB |
| R7 | Mismatch allocation was not worst-of-30 | the four matched devices are common-centroid unit arrays with dummies, each unit its own instance; row hp_5k_mismatch, 30 seeds at tt; split_dc and ota3_ac print σ(a2 − a1) and σ(b23 − b21) with 30 samples | met: worst −45.6 dB; σ(a2 − a1) 0.062 % (split_dc), σ(b23 − b21) 0.168 % (ota3_ac). The −50 dB stretch row is missed (5 of 30 runs) |
| R8 | BP(5k) window vs the BP zero and the crossings | Rout at X2 from ota5_ac (gm2·Rout); row bp_5k at three corners; crossings | gm2·Rout ≈ 8200 at tt, ≈ 9700 at fast (ota5_ac of the first cut, IB ideal; Rout at tt unchanged after the later change, fast not rerun); bp_5k met; the crossings are not run yet (pending: crossings) |
| R9 | Bias currents fall to ≈ 0.55× at slow | khn_bias outputs at slow (startup, bias_dc); rows func, ring and startup at slow | met: bias outputs 1.53 µA at slow (0.77×); func −1.94 dB and ring −68.2 dB at slow; the load DC at slow in the whole circuit is not printed by a bench yet |
| R10 | Wake started from an undefined state | X1, X2 and XHP pulled to VSS on PD by khn_ota3, khn_ota5 and khn_hpsum; the wake bench starts from power-up (all nodes at 0 V, VDD ramp) and takes the worse of the first wake and a wake after an EN high-low history, watching the bias outputs, the splitter branch and the OTA tails too; row wake at three corners | met: 10.2 to 15.1 µs |
