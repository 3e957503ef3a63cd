# khn_biquad HP rejection statistics

Written by `make statistics` (model/rejection.py) on commit c2ba460, 2026-12-25, at tt. The mirror ratios' sigma come from 30 fixed-seed mismatch samples of the block benches on the schematics (split_dc, ota3_ac, ota5_ac); the model draws 1000 sets of them (seed 20261225) on its nominal blocks (the model bench at tt, khn_core extracted); the transistor column is the ac bench on the same 30 samples, khn_core extracted.

| Ratio | Block figure | sigma (%) |
|---|---|---|
| a2 | split_dc split_mismatch_pct | 0.0536 |
| y23 | ota3_ac b23_b21_pct | 0.1968 |
| y14 | ota5_ac b14_b11_pct | 0.4347 |

| HP(5k) | Model, 1000 draws | Transistors, 30 samples |
|---|---|---|
| worst | -43.39 dB | -46.54 dB |
| 99th percentile | -45.67 dB | -46.64 dB |
| share above -40 dB | 0.0 % | 0.0 % |
| share above -50 dB | 12.1 % | 6.7 % |
| rms HP leakage | 0.00202 | 0.00212 |

As one normal error of sigma 0.204 % (a2/a1 and b23/b21 together; b14/b11 reaches HP only at the BP level, 46 dB lower), the leakage would exceed -40 dB in 0.00 % and -50 dB in 12.1 % of parts.
