# khn_biquad HP rejection statistics

Written by `make statistics` (model/rejection.py) on commit ea86552, 2026-12-25, at tt. The block gains' relative sigma come from 30 fixed-seed mismatch samples of the block benches on the schematics (hpsum_dc, ota5_ac, ota3_ac); the model draws 1000 sets of them (seed 20261225) on its nominal blocks (the model bench at tt, khn_core extracted); the transistor column is the ac bench on the same 30 samples, khn_core extracted.

| Gain | Block figure | relative sigma (%) |
|---|---|---|
| khp | hpsum_dc gain_5k | 0.0011 |
| y21 | ota5_ac gm_int_us | 2.4430 |
| y12 | ota3_ac gm_fb_us | 1.8558 |

| HP(5k) | Model, 1000 draws | Transistors, 30 samples |
|---|---|---|
| worst | -78.85 dB | -78.82 dB |
| 99th percentile | -79.00 dB | -78.90 dB |
| share above -40 dB | 0.0 % | 0.0 % |
| share above -50 dB | 0.0 % | 0.0 % |
| rms HP at 5 kHz | 0.000104 | 0.000105 |
